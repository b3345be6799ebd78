#!/usr/bin/env python3
"""Datasheet curves"""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

PUMP_CLOCK_SHARE = 0.9
RESAMPLE_STEP = 0.5e-9
TONE_PROMINENCE = 10 ** (20 / 20)
TONE_REACH = 12
ERROR_ROWS = [("untrimmed_error", "Before trim"), ("trimmed_error", "After trim")]
ERROR_CORNERS = ["tt", "ss_cold", "ff_hot"]
WIDTH_IN, HEIGHT_IN, DPI = 6.0, 3.5, 100
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}


class CurveError(Exception):
    """An input that is missing, garbled or holds no usable data."""


# Readers

def find_input(path, name):
    """The file itself, or the one file called name below a run folder."""
    path = Path(path)
    if path.is_file():
        return path
    if not path.is_dir():
        raise CurveError(f"{path} does not exist")
    found = sorted(path.rglob(name))
    if not found:
        raise CurveError(f"no {name} below {path}")
    if len(found) > 1:
        raise CurveError(f"{len(found)} files called {name} below {path}: {', '.join(map(str, found))}")
    return found[0]


def read_raw(path):
    """{vector: array} and {vector: type} from an ngspice ASCII raw file of real data."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if index == len(lines) or "No. Variables" not in header or "No. Points" not in header:
        raise CurveError(f"{path}: not an ngspice ASCII raw file")
    if "complex" in header.get("Flags", ""):
        raise CurveError(f"{path}: complex data, only real vectors are read")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except ValueError as error:
        raise CurveError(f"{path}: garbled header ({error})") from None

    # Take the variable names and types
    names, kinds = [], []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise CurveError(f"{path}: garbled variable line '{line}'")
        names.append(fields[1])
        kinds.append(fields[2])
    values_at = index + 1 + count
    if len(names) != count or values_at >= len(lines) or not lines[values_at].startswith("Values:"):
        raise CurveError(f"{path}: variable list does not match its count of {count}")

    # Take the values, point by point, each led by its index
    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise CurveError(f"{path}: {len(tokens)} numbers for {points} points of {count} vectors")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise CurveError(f"{path}: garbled value ({error})") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise CurveError(f"{path}: point indices out of order")
    if points < 2:
        raise CurveError(f"{path}: only {points} point")
    vectors = {name: table[:, column + 1] for column, name in enumerate(names)}
    return vectors, dict(zip(names, kinds))


def vector(vectors, name, path):
    """One vector by its node name, as v(name) or bare."""
    for key in (name, f"v({name})"):
        if key in vectors:
            return vectors[key]
    raise CurveError(f"{path}: no vector {name}")


def read_noise(path):
    """(frequency in Hz, density in V/rtHz) from a .noise raw file or a CSV of the two.

    A raw file gives vout_density, the noise testbench's corrected density, or else the
    simulator's onoise_spectrum, squared or not as its type says.
    """
    path = Path(path)
    if path.suffix == ".csv":
        frequency, density = read_noise_csv(path)
    else:
        vectors, kinds = read_raw(path)
        name = "vout_density" if "vout_density" in vectors else "onoise_spectrum"
        if "frequency" not in vectors or name not in vectors:
            raise CurveError(f"{path}: needs the vectors frequency and vout_density or onoise_spectrum")
        frequency = vectors["frequency"]
        density = vectors[name]
        kind = kinds[name]
        if kind == "voltage^2-density":
            density = np.sqrt(np.clip(density, 0, None))
        elif kind != "voltage-density":
            raise CurveError(f"{path}: onoise_spectrum is {kind}, not a voltage density")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise CurveError(f"{path}: frequencies are not positive and rising")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise CurveError(f"{path}: density holds a negative or non-finite value")
    return frequency, density


def read_noise_csv(path):
    """Columns frequency_hz and density_v_per_rthz."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"frequency_hz", "density_v_per_rthz"} <= set(rows[0]):
        raise CurveError(f"{path}: needs columns frequency_hz and density_v_per_rthz")
    try:
        frequency = np.array([float(row["frequency_hz"]) for row in rows])
        density = np.array([float(row["density_v_per_rthz"]) for row in rows])
    except (TypeError, ValueError) as error:
        raise CurveError(f"{path}: garbled number ({error})") from None
    if len(frequency) < 2:
        raise CurveError(f"{path}: fewer than two frequencies")
    return frequency, density


def read_samples(path, row_name):
    """{corner: [value of each sample]} of one row from a signoff values.csv.

    Rows are named as in the limits (trimmed_error carries model.trimmed_error_mv), and each
    value is placed as "CORNER sample N".
    """
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} does not exist")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CurveError(f"{path}: needs columns row, where and value")
        rows = list(reader)
    samples = {}
    for row in rows:
        if row["row"] != row_name:
            continue
        fields = (row["where"] or "").split()
        if len(fields) != 3 or fields[1] != "sample" or not fields[2].isdigit():
            raise CurveError(f"{path}: {row_name} is placed at '{row['where']}', not at 'CORNER sample N'")
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise CurveError(f"{path}: {row_name} at {row['where']} is '{row['value']}', not a number") from None
        if not math.isfinite(value):
            raise CurveError(f"{path}: {row_name} at {row['where']} is {value}")
        corner_values = samples.setdefault(fields[0], {})
        if int(fields[2]) in corner_values:
            raise CurveError(f"{path}: {row_name} holds {row['where']} twice")
        corner_values[int(fields[2])] = value
    if not samples:
        raise CurveError(f"{path}: no samples of {row_name}")
    return {corner: [values[index] for index in sorted(values)] for corner, values in samples.items()}


def check_samples(samples, row_name, corners, count):
    """Fail unless every corner holds exactly count samples."""
    for corner in corners:
        found = len(samples.get(corner, []))
        if found != count:
            raise CurveError(f"{row_name} has {found} samples at {corner}, not {count}")


# Measurements

def trim_code(bits, threshold):
    """Code from its bit waveforms, MSB first."""
    code = np.zeros(len(bits[0]), dtype=int)
    for bit in bits:
        code = 2 * code + (np.asarray(bit) > threshold)
    return code


def crossings(time, values, level, rising=True):
    """Times at which values cross level, interpolated, in one direction."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, end = values[index], values[index + 1]
    share = (level - start) / (end - start)
    return time[index] + share * (time[index + 1] - time[index])


def clock_frequency(time, clock, level):
    """Mean frequency over the whole rising edges of a clock."""
    edges = crossings(time, clock, level)
    if len(edges) < 3:
        raise CurveError(f"only {len(edges)} clock edges")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def spectrum(time, values, step):
    """One-sided amplitude spectrum of a waveform, resampled at step, in the signal's peak units.

    The trend is removed and a Hann window applied, so a sine reads its amplitude at its bin
    and the loop's slow settling does not leak across the band.
    """
    grid = np.arange(time[0], time[-1], step)
    if len(grid) < 16:
        raise CurveError(f"only {len(grid)} samples to transform")
    samples = np.interp(grid, time, values)
    samples = samples - np.polyval(np.polyfit(grid - grid[0], samples, 1), grid - grid[0])
    window = np.hanning(len(grid))
    amplitude = 2 * np.abs(np.fft.rfft(samples * window)) / window.sum()
    frequency = np.fft.rfftfreq(len(grid), step)
    return frequency, amplitude


def largest_tone(frequency, amplitude, low, high):
    """(frequency, amplitude) of the largest bin between low and high."""
    band = (frequency >= low) & (frequency <= high)
    if not np.any(band):
        raise CurveError(f"no bin between {low:.3g} Hz and {high:.3g} Hz")
    index = np.nonzero(band)[0][np.argmax(amplitude[band])]
    return frequency[index], amplitude[index]


def tones(frequency, amplitude, low, high, prominence=TONE_PROMINENCE, reach=TONE_REACH):
    """[(frequency, amplitude)] of the peaks between low and high that stand prominence times
    over the median of their neighbours, largest first.

    The neighbours lie from 4 to reach bins on either side, past the Hann window's main lobe,
    so a smooth continuum such as the tail of the loop's settling holds no tone.
    """
    found = []
    for index in np.nonzero((frequency >= low) & (frequency <= high))[0]:
        if index < reach or index + reach >= len(amplitude):
            continue
        if amplitude[index] < amplitude[index - 1] or amplitude[index] < amplitude[index + 1]:
            continue
        neighbours = np.concatenate([amplitude[index - reach:index - 3], amplitude[index + 4:index + reach + 1]])
        if amplitude[index] >= prominence * np.median(neighbours):
            found.append((frequency[index], amplitude[index]))
    return sorted(found, key=lambda tone: -tone[1])


def step_edges(time, reference):
    """(up, down) times at which the reference crosses the middle of its step."""
    middle = (reference.min() + reference.max()) / 2
    up = crossings(time, reference, middle, rising=True)
    down = crossings(time, reference, middle, rising=False)
    if len(up) != 1 or len(down) != 1 or down[0] <= up[0]:
        raise CurveError(f"expected one rising and then one falling reference step, found {len(up)} and {len(down)}")
    return up[0], down[0]


def mean_between(time, values, start, end):
    """Time-weighted mean of values between two times."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise CurveError(f"fewer than two points between {start:.3g} s and {end:.3g} s")
    return np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])


# Figures

def new_figure(rows=1, columns=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    figure, axes = plt.subplots(rows, columns, figsize=(WIDTH_IN, HEIGHT_IN), **options)
    return figure, axes


def save(figure, out):
    figure.savefig(out, dpi=DPI)
    import matplotlib.pyplot as plt
    plt.close(figure)
    print(f"curves: wrote {out} ({out.stat().st_size} bytes)", flush=True)


def draw_top(path, out, label):
    path = find_input(path, "top_waves.raw")
    print(f"curves: calibration from {path}", flush=True)
    vectors, _ = read_raw(path)
    time = vector(vectors, "time", path)
    vout = vector(vectors, "vout", path)
    done = vector(vectors, "cal_done", path)
    bits = [vector(vectors, f"cal_trim{bit}", path) for bit in range(4, -1, -1)]
    high = done.max()
    if high < 1.0:
        raise CurveError(f"{path}: DONE never rises (highest {high:.3f} V)")
    code = trim_code(bits, high / 2)
    done_at = crossings(time, done, high / 2)
    if len(done_at) != 1:
        raise CurveError(f"{path}: DONE rises {len(done_at)} times")
    print(f"curves: DONE at {done_at[0] * 1e6:.1f} us, final code {code[-1]}, VOUT {vout[-1]:.4f} V", flush=True)

    # Draw VOUT, the code and DONE on one time axis
    figure, axes = new_figure(3, 1, sharex=True, gridspec_kw={"height_ratios": [4, 2, 1]})
    micro = time * 1e6
    # The run starts on the settled loop near 8 V, so VOUT is drawn as its distance from 8.00 V
    axes[0].plot(micro, (vout - 8.0) * 1e3, color="tab:blue", linewidth=0.8)
    axes[0].axhline(0, color="grey", linestyle=":", linewidth=0.8)
    axes[0].set_ylabel("VOUT - 8 V (mV)")
    axes[0].set_title(f"Calibration from the settled reset code, {label}")
    axes[1].step(micro, code, where="post", color="tab:green", linewidth=0.8)
    axes[1].set_ylabel("TRIM code")
    axes[1].set_ylim(-1, 32)
    axes[1].set_yticks([0, 8, 16, 24, 31])
    axes[2].plot(micro, done, color="tab:purple", linewidth=0.8)
    axes[2].set_ylabel("DONE (V)")
    axes[2].set_xlabel("Time (us)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    for axis in axes[1:]:
        axis.axvline(done_at[0] * 1e6, color="grey", linestyle="--", linewidth=0.6)
    axes[1].annotate(f"code {code[-1]}", (micro[-1], code[-1]), textcoords="offset points",
                     xytext=(-40, 6), fontsize=7)
    figure.align_ylabels(axes)
    figure.tight_layout(h_pad=0.3)
    save(figure, out)


def draw_step(runs, out, label):
    figure, axes = new_figure(1, 2, sharey=True)
    for corner, path in runs:
        path = find_input(path, "step_waves.raw")
        print(f"curves: step at {corner} from {path}", flush=True)
        vectors, _ = read_raw(path)
        time = vector(vectors, "time", path)
        vout = vector(vectors, "vout", path)
        up, down = step_edges(time, vector(vectors, "vref", path))
        before = mean_between(time, vout, up - 5e-6, up)
        between = mean_between(time, vout, down - 5e-6, down)
        print(f"curves: {corner} steps at {up * 1e6:.2f} us and {down * 1e6:.2f} us, "
              f"levels {before:.4f} V and {between:.4f} V", flush=True)

        # Show each step from 2 us before it, against the level before it
        colour = CORNER_COLOURS.get(corner)
        for axis, edge, level, end in ((axes[0], up, before, down), (axes[1], down, between, time[-1])):
            shown = (time >= edge - 2e-6) & (time < end)
            axis.plot((time[shown] - edge) * 1e6, (vout[shown] - level) * 1e3, color=colour,
                      linewidth=0.8, label=corner)
    axes[0].set_title("VREF +10 mV")
    axes[1].set_title("VREF back -10 mV")
    axes[0].set_ylabel("VOUT change (mV)")
    for axis in axes:
        axis.set_xlabel("Time from step (us)")
        axis.grid(True, linewidth=0.3)
    axes[0].legend(loc="lower right")
    figure.suptitle(f"Step response, {label}", fontsize=8)
    figure.tight_layout()
    save(figure, out)


def draw_ripple(path, out, label, settle):
    path = find_input(path, "ripple_waves.raw")
    print(f"curves: ripple from {path}", flush=True)
    vectors, _ = read_raw(path)
    time = vector(vectors, "time", path)
    vout = vector(vectors, "vout", path)
    clock = vector(vectors, "xdut.clk", path)
    kept = time >= settle
    if np.count_nonzero(kept) < 16:
        raise CurveError(f"{path}: the run ends before {settle * 1e6:.1f} us")
    time, vout, clock = time[kept], vout[kept], clock[kept]
    fclk = clock_frequency(time, clock, (clock.max() + clock.min()) / 2)
    frequency, amplitude = spectrum(time, vout, RESAMPLE_STEP)
    resolution = frequency[1]
    clock_frequency_bin, clock_tone = largest_tone(frequency, amplitude, 0.95 * fclk, 1.05 * fclk)
    tone_floor = frequency[TONE_REACH]
    below = tones(frequency, amplitude, tone_floor, PUMP_CLOCK_SHARE * fclk)
    print(f"curves: span {(time[-1] - time[0]) * 1e6:.1f} us, bin {resolution / 1e3:.1f} kHz, "
          f"pump clock {fclk / 1e6:.3f} MHz, {clock_tone * 1e6:.3g} uV at {clock_frequency_bin / 1e6:.3f} MHz",
          flush=True)
    print(f"curves: tones from {tone_floor / 1e3:.0f} kHz to {PUMP_CLOCK_SHARE:.0%} of the clock standing 20 dB "
          "over their neighbours: "
          + (", ".join(f"{tone * 1e6:.3g} uV at {where / 1e3:.1f} kHz" for where, tone in below[:5]) or "none"),
          flush=True)
    for low, high in ((2 * resolution, tone_floor), (tone_floor, PUMP_CLOCK_SHARE * fclk)):
        where, largest = largest_tone(frequency, amplitude, low, high)
        print(f"curves: largest bin from {low / 1e3:.0f} kHz to {high / 1e3:.0f} kHz: "
              f"{largest * 1e6:.3g} uV at {where / 1e3:.1f} kHz", flush=True)

    # Draw the spectrum from the first bin to past the fourth clock harmonic
    figure, axis = new_figure()
    shown = (frequency > 0) & (frequency <= 4.5 * fclk)
    axis.loglog(frequency[shown] / 1e6, amplitude[shown] * 1e6, color="tab:blue", linewidth=0.6)
    axis.axvline(fclk / 1e6, color="tab:red", linestyle="--", linewidth=0.8,
                 label=f"pump clock {fclk / 1e6:.2f} MHz, {clock_tone * 1e6:.3g} uV")
    if below:
        axis.plot([where / 1e6 for where, _ in below], [tone * 1e6 for _, tone in below], marker="v",
                  color="tab:green", linestyle="none", label="tones 20 dB over their neighbours")
    else:
        axis.plot([], [], linestyle="none",
                  label=f"no tone from {tone_floor / 1e3:.0f} kHz to the clock stands 20 dB over its neighbours")
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("VOUT amplitude (uV peak)")
    axis.set_title(f"Output spectrum, {label}, Hann window, {resolution / 1e3:.0f} kHz bins")
    axis.grid(True, which="major", linewidth=0.3)
    axis.legend(loc="upper left")
    figure.tight_layout()
    save(figure, out)


def draw_noise(path, out, label):
    path = find_input(path, "noise_waves.raw")
    print(f"curves: noise from {path}", flush=True)
    frequency, density = read_noise(path)
    band = (frequency >= 10) & (frequency <= 10e3)
    if np.count_nonzero(band) < 2:
        raise CurveError(f"{path}: fewer than two frequencies from 10 Hz to 10 kHz")
    total = math.sqrt(np.trapezoid(density[band] ** 2, frequency[band]))
    print(f"curves: {total * 1e6:.1f} uV rms from 10 Hz to 10 kHz by trapezoid", flush=True)

    figure, axis = new_figure()
    axis.loglog(frequency, density * 1e9, color="tab:blue", linewidth=0.8,
                label=f"{total * 1e6:.0f} uV rms from 10 Hz to 10 kHz")
    axis.legend(loc="upper right")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("VOUT noise (nV/rtHz)")
    axis.set_title(f"Output noise density, {label}")
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    save(figure, out)


def draw_errors(path, out, label, seeds):
    path = find_input(path, "values.csv")
    print(f"curves: errors from {path}", flush=True)
    samples = {}
    for row_name, _ in ERROR_ROWS:
        samples[row_name] = read_samples(path, row_name)
        check_samples(samples[row_name], row_name, ERROR_CORNERS, seeds)

    # Draw one histogram a row, the corners overlaid on shared bins
    figure, axes = new_figure(1, 2)
    for axis, (row_name, title) in zip(axes, ERROR_ROWS):
        values = samples[row_name]
        edges = np.histogram_bin_edges(np.concatenate([values[corner] for corner in ERROR_CORNERS]), bins=20)
        for corner in ERROR_CORNERS:
            corner_values = values[corner]
            print(f"curves: {row_name} at {corner}: {len(corner_values)} seeds, "
                  f"{min(corner_values):.1f} to {max(corner_values):.1f} mV", flush=True)
            axis.hist(corner_values, bins=edges, histtype="step", linewidth=1.0,
                      color=CORNER_COLOURS[corner], label=corner)
        axis.set_title(title)
        axis.set_xlabel("|VOUT - 8.00 V| (mV)")
        axis.yaxis.get_major_locator().set_params(integer=True)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel(f"Seeds of {seeds}")
    axes[0].legend(loc="upper center")
    figure.suptitle(f"Output error over mismatch seeds, {label}", fontsize=8)
    figure.tight_layout()
    save(figure, out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="folder for the PNGs")
    parser.add_argument("--top", help="top_waves.raw, or the run folder that holds it")
    parser.add_argument("--step", action="append", default=[], metavar="CORNER=PATH",
                        help="step_waves.raw of one corner, or its run folder")
    parser.add_argument("--ripple", help="ripple_waves.raw, or its run folder")
    parser.add_argument("--ripple-settle", type=float, default=30e-6,
                        help="time before which the ripple run is left out of the spectrum (s)")
    parser.add_argument("--noise", help="noise_waves.raw or a CSV of frequency_hz and density_v_per_rthz")
    parser.add_argument("--model", help="values.csv of a model run with samples, or its run folder")
    parser.add_argument("--model-seeds", type=int, default=20, help="samples expected at each corner")
    parser.add_argument("--label", action="append", default=[], metavar="CURVE=TEXT",
                        help="the run named in a curve's title")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    labels = {name: text for name, _, text in (item.partition("=") for item in args.label)}

    # Draw each curve, and keep going past one that cannot be drawn
    steps = []
    for item in args.step:
        corner, _, path = item.partition("=")
        steps.append((corner, path))
    curves = [
        ("top", args.top, "calibration.png",
         lambda png: draw_top(args.top, png, labels.get("top", "tt"))),
        ("step", steps, "step.png",
         lambda png: draw_step(steps, png, labels.get("step", "extracted pump"))),
        ("ripple", args.ripple, "ripple_spectrum.png",
         lambda png: draw_ripple(args.ripple, png, labels.get("ripple", "tt"), args.ripple_settle)),
        ("noise", args.noise, "noise.png",
         lambda png: draw_noise(args.noise, png, labels.get("noise", "tt"))),
        ("model", args.model, "error_histogram.png",
         lambda png: draw_errors(args.model, png, labels.get("model", "model"), args.model_seeds)),
    ]
    failed = []
    for name, source, png, draw in curves:
        try:
            if not source:
                raise CurveError("no input given")
            draw(out / png)
        except CurveError as error:
            kept = f" ({out / png} is left as it was)" if (out / png).exists() else ""
            print(f"curves: {name}: FAILED, {error}{kept}", flush=True)
            failed.append(name)
    if failed:
        sys.exit(f"curves: not drawn: {', '.join(failed)}")
    print("curves: all drawn")


if __name__ == "__main__":
    main()
