"""Tests of the datasheet curve measurements"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import curves  # noqa: E402

CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23


def uneven_time(span, step, seed=1):
    """Rising time points a simulator might give, between step/4 and step apart."""
    generator = np.random.default_rng(seed)
    gaps = generator.uniform(step / 4, step, int(4 * span / step))
    time = np.concatenate([[0.0], np.cumsum(gaps)])
    return time[time <= span]


def write_raw(path, vectors):
    """An ngspice ASCII raw file of real transient vectors, time first."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


# Spectrum

def test_sine_on_a_bin_reads_its_amplitude_and_frequency():
    print("curves: 40 uV sine at 10.5 MHz on 8 V with a slow drift, uneven time points")
    span = 32e-6
    time = uneven_time(span, 0.5e-9)
    bin_width = 1 / (len(np.arange(time[0], time[-1], curves.RESAMPLE_STEP)) * curves.RESAMPLE_STEP)
    tone = round(10.5e6 / bin_width) * bin_width
    values = 8.0 + 2e-3 * time / span + 40e-6 * np.sin(2 * math.pi * tone * time)
    frequency, amplitude = curves.spectrum(time, values, curves.RESAMPLE_STEP)
    found_frequency, found = curves.largest_tone(frequency, amplitude, 1e6, 50e6)
    assert abs(found_frequency - tone) <= frequency[1]
    assert found == pytest.approx(40e-6, rel=0.02)


def test_sine_between_bins_stays_within_the_window_loss():
    print("curves: 40 uV sine half a bin off, Hann loss at most 1.5 dB")
    time = uneven_time(20e-6, 0.5e-9, seed=2)
    frequency, amplitude = curves.spectrum(time, 40e-6 * np.sin(2 * math.pi * 3.325e6 * time), curves.RESAMPLE_STEP)
    found_frequency, found = curves.largest_tone(frequency, amplitude, 1e6, 50e6)
    assert abs(found_frequency - 3.325e6) <= frequency[1]
    assert 40e-6 * 10 ** (-1.5 / 20) <= found <= 40e-6 * 1.001


@pytest.mark.parametrize("below, clock", [(3e-6, 30e-6), (30e-6, 3e-6)])
def test_tone_below_the_clock_is_found_whichever_is_larger(below, clock):
    print(f"curves: {below * 1e6:.0f} uV at 5.25 MHz beside {clock * 1e6:.0f} uV at 10.5 MHz")
    time = np.arange(0, 40e-6, 0.5e-9)
    values = below * np.sin(2 * math.pi * 5.25e6 * time) + clock * np.sin(2 * math.pi * 10.5e6 * time)
    frequency, amplitude = curves.spectrum(time, values, curves.RESAMPLE_STEP)
    found_frequency, found = curves.largest_tone(frequency, amplitude, 4 * frequency[1], curves.PUMP_CLOCK_SHARE * 10.5e6)
    assert found_frequency == pytest.approx(5.25e6, abs=frequency[1])
    assert found == pytest.approx(below, rel=0.05)


def settling_record(seed):
    """20 us of VOUT still settling by 1 mV with a 5 us time constant, over 1 uV rms of white noise."""
    time = np.arange(0, 20e-6, 0.5e-9)
    noise = np.random.default_rng(seed).normal(0, 1e-6, len(time))
    return time, 8.0 + 1e-3 * np.exp(-time / 5e-6) + noise


def test_settling_alone_holds_no_tone():
    print("curves: a settling tail over white noise holds no tone above 600 kHz")
    time, values = settling_record(4)
    frequency, amplitude = curves.spectrum(time, values, curves.RESAMPLE_STEP)
    assert curves.tones(frequency, amplitude, frequency[curves.TONE_REACH], 11e6) == []


@pytest.mark.parametrize("first, second", [(0.6e-6, 0.3e-6), (0.3e-6, 0.6e-6)])
def test_tones_in_a_settling_record_are_found_largest_first(first, second):
    print(f"curves: {first * 1e6:.1f} uV at 3 MHz and {second * 1e6:.1f} uV at 6.15 MHz in a settling record")
    time, values = settling_record(5)
    values = values + first * np.sin(2 * math.pi * 3e6 * time) + second * np.sin(2 * math.pi * 6.15e6 * time)
    frequency, amplitude = curves.spectrum(time, values, curves.RESAMPLE_STEP)
    found = curves.tones(frequency, amplitude, frequency[curves.TONE_REACH], 11e6)
    assert len(found) == 2
    larger, smaller = sorted([(3e6, first), (6.15e6, second)], key=lambda tone: -tone[1])
    assert found[0][0] == pytest.approx(larger[0], abs=frequency[1])
    assert found[0][1] == pytest.approx(larger[1], rel=0.2)
    assert found[1][0] == pytest.approx(smaller[0], abs=frequency[1])


def test_tone_under_the_prominence_is_not_counted():
    print("curves: a 3 MHz sine at the white-noise level is no tone")
    time, values = settling_record(6)
    values = values + 0.01e-6 * np.sin(2 * math.pi * 3e6 * time)
    frequency, amplitude = curves.spectrum(time, values, curves.RESAMPLE_STEP)
    assert curves.tones(frequency, amplitude, frequency[curves.TONE_REACH], 11e6) == []


def test_spectrum_of_too_short_a_run_fails():
    print("curves: 4 ns of waveform cannot be transformed")
    time = np.linspace(0, 4e-9, 9)
    with pytest.raises(curves.CurveError):
        curves.spectrum(time, np.zeros_like(time), curves.RESAMPLE_STEP)


def test_empty_band_fails():
    print("curves: no bin between 1 Hz and 2 Hz")
    with pytest.raises(curves.CurveError):
        curves.largest_tone(np.array([0.0, 1e6, 2e6]), np.ones(3), 1, 2)


# Clock, edges and code

def test_clock_frequency_of_a_square_wave():
    print("curves: 10.5 MHz square wave, 0 to 3.3 V")
    time = uneven_time(5e-6, 0.5e-9, seed=3)
    clock = 3.3 * (np.sin(2 * math.pi * 10.5e6 * time) > 0)
    assert curves.clock_frequency(time, clock, 1.65) == pytest.approx(10.5e6, rel=1e-3)


def test_clock_with_too_few_edges_fails():
    print("curves: two edges are not a clock")
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(curves.CurveError):
        curves.clock_frequency(time, np.sin(2 * math.pi * 1.5e6 * time), 0)


def test_step_edges_in_order():
    print("curves: reference up 10 mV at 10 us and down at 35 us")
    time = np.linspace(0, 60e-6, 60001)
    reference = np.interp(time, [0, 10e-6, 10.1e-6, 35e-6, 35.1e-6, 60e-6], [1.2, 1.2, 1.21, 1.21, 1.2, 1.2])
    up, down = curves.step_edges(time, reference)
    assert up == pytest.approx(10.05e-6, abs=2e-9)
    assert down == pytest.approx(35.05e-6, abs=2e-9)


def test_step_edges_swapped_fail():
    print("curves: a reference that steps down first is refused")
    time = np.linspace(0, 60e-6, 601)
    reference = np.interp(time, [0, 10e-6, 10.1e-6, 35e-6, 35.1e-6, 60e-6], [1.21, 1.21, 1.2, 1.2, 1.21, 1.21])
    with pytest.raises(curves.CurveError):
        curves.step_edges(time, reference)


def test_mean_between_weights_by_time():
    print("curves: 1 V for 1 us then 3 V for 3 us averages 2.5 V")
    time = np.array([0, 1e-6, 1e-6, 4e-6])
    assert curves.mean_between(time, np.array([1.0, 1.0, 3.0, 3.0]), 0, 4e-6) == pytest.approx(2.5)


def test_trim_code_msb_first():
    print("curves: bits 0 1 0 1 1 read as code 11, and 1 0 1 0 0 as 20")
    high, low = 1.8, 0.0
    bits = [np.array([low, high]), np.array([high, low]), np.array([low, high]), np.array([high, low]), np.array([high, low])]
    assert list(curves.trim_code(bits, 0.9)) == [11, 20]


# Raw files

def test_ngspice_transient_raw_reads_back(tmp_path):
    print("curves: ngspice writes 40 uV at 10 MHz and a 10 MHz clock, the reader finds both")
    deck = tmp_path / "sine.sp"
    deck.write_text("\n".join([
        "sine into the reader",
        "vout vout 0 sin(8 40u 10meg)",
        "vclk clk 0 pulse(0 3.3 0 1n 1n 49n 100n)",
        "r1 vout 0 1k",
        "r2 clk 0 1k",
        ".control",
        "set num_threads=1",
        "tran 0.5n 4u 0 0.5n",
        "set filetype=ascii",
        "write waves.raw vout clk",
        ".endc",
        ".end",
    ]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    vectors, kinds = curves.read_raw(tmp_path / "waves.raw")
    assert kinds["time"] == "time"
    time = curves.vector(vectors, "time", "waves.raw")
    vout = curves.vector(vectors, "vout", "waves.raw")
    clock = curves.vector(vectors, "clk", "waves.raw")
    assert curves.clock_frequency(time, clock, 1.65) == pytest.approx(10e6, rel=1e-4)
    frequency, amplitude = curves.spectrum(time, vout, curves.RESAMPLE_STEP)
    found_frequency, found = curves.largest_tone(frequency, amplitude, 1e6, 50e6)
    assert found_frequency == pytest.approx(10e6, abs=frequency[1])
    assert found == pytest.approx(40e-6, rel=0.02)


def test_missing_vector_fails(tmp_path):
    print("curves: a raw file without cal_done is refused")
    path = write_raw(tmp_path / "top_waves.raw", {"time": np.array([0.0, 1.0]), "v(vout)": np.array([0.0, 8.0])})
    vectors, _ = curves.read_raw(path)
    with pytest.raises(curves.CurveError):
        curves.vector(vectors, "cal_done", path)


@pytest.mark.parametrize("damage", ["truncate", "points", "garble", "header"])
def test_garbled_raw_fails(tmp_path, damage):
    print(f"curves: raw file with damage '{damage}' is refused")
    path = write_raw(tmp_path / "waves.raw", {"time": np.linspace(0, 1e-6, 5), "v(vout)": np.full(5, 8.0)})
    text = path.read_text()
    if damage == "truncate":
        text = text[:len(text) - 40]
    elif damage == "points":
        text = text.replace("No. Points: 5", "No. Points: 6")
    elif damage == "garble":
        text = text.replace("8.000000000000000e+00", "8.0x", 1)
    else:
        text = text.replace("Variables:", "Vectors:")
    path.write_text(text)
    with pytest.raises(curves.CurveError):
        curves.read_raw(path)


def test_missing_raw_fails(tmp_path):
    print("curves: a raw file that does not exist is refused")
    with pytest.raises(curves.CurveError):
        curves.read_raw(tmp_path / "none.raw")


def test_find_input_needs_exactly_one(tmp_path):
    print("curves: a run folder must hold its raw file once")
    with pytest.raises(curves.CurveError):
        curves.find_input(tmp_path, "step_waves.raw")
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "step_waves.raw").write_text("")
    assert curves.find_input(tmp_path, "step_waves.raw") == tmp_path / "tt" / "step_waves.raw"
    (tmp_path / "ff_hot").mkdir()
    (tmp_path / "ff_hot" / "step_waves.raw").write_text("")
    with pytest.raises(curves.CurveError):
        curves.find_input(tmp_path, "step_waves.raw")
    with pytest.raises(curves.CurveError):
        curves.find_input(tmp_path / "absent", "step_waves.raw")


# Noise

def test_resistor_noise_density(tmp_path):
    print("curves: 10 kOhm into 1 nF reads sqrt(4kTR) below its 15.9 kHz pole and falls past it")
    deck = tmp_path / "noise_resistor.sp"
    deck.write_text((CASES / "noise_resistor.sp").read_text())
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    frequency, density = curves.read_noise(tmp_path / "noise_resistor.raw")
    thermal = math.sqrt(4 * BOLTZMANN * 300.15 * 10e3)
    assert frequency[0] == pytest.approx(10)
    assert density[0] == pytest.approx(thermal, rel=0.005)
    pole = 1 / (2 * math.pi * 10e3 * 1e-9)
    last = frequency[-1]
    assert density[-1] == pytest.approx(thermal / math.sqrt(1 + (last / pole) ** 2), rel=0.01)


def test_noise_csv_reads_and_garbled_csv_fails(tmp_path):
    print("curves: noise CSV with and without its columns")
    good = tmp_path / "noise.csv"
    good.write_text("frequency_hz,density_v_per_rthz\n10,2e-8\n100,1e-8\n")
    frequency, density = curves.read_noise(good)
    assert list(frequency) == [10, 100]
    assert list(density) == [2e-8, 1e-8]
    wrong = tmp_path / "wrong.csv"
    wrong.write_text("hz,density\n10,2e-8\n100,1e-8\n")
    with pytest.raises(curves.CurveError):
        curves.read_noise(wrong)
    falling = tmp_path / "falling.csv"
    falling.write_text("frequency_hz,density_v_per_rthz\n100,2e-8\n10,1e-8\n")
    with pytest.raises(curves.CurveError):
        curves.read_noise(falling)
    text = tmp_path / "text.csv"
    text.write_text("frequency_hz,density_v_per_rthz\n10,nan-ish\n100,1e-8\n")
    with pytest.raises(curves.CurveError):
        curves.read_noise(text)


def test_noise_raw_without_spectrum_fails(tmp_path):
    print("curves: a transient raw file is not a noise density")
    path = write_raw(tmp_path / "noise_waves.raw", {"time": np.array([0.0, 1.0]), "v(vout)": np.array([0.0, 8.0])})
    with pytest.raises(curves.CurveError):
        curves.read_noise(path)


# Samples from values.csv

def test_samples_of_a_signoff_run():
    print("curves: trim_step at tt and ff_hot, two samples each, from a signoff sim values.csv")
    samples = curves.read_samples(CASES / "values_trimstep.csv", "trim_step")
    assert samples == {"tt": [41.2677, 40.8965], "ff_hot": [42.5944, 42.744]}
    curves.check_samples(samples, "trim_step", ["tt", "ff_hot"], 2)
    with pytest.raises(curves.CurveError):
        curves.check_samples(samples, "trim_step", ["tt", "ff_hot"], 20)
    with pytest.raises(curves.CurveError):
        curves.check_samples(samples, "trim_step", ["tt", "ss_cold", "ff_hot"], 2)


def test_samples_of_a_model_run():
    print("curves: trimmed and untrimmed error at tt, two seeds, from a signoff sim values.csv of the model bench")
    trimmed = curves.read_samples(CASES / "values_model.csv", "trimmed_error")
    untrimmed = curves.read_samples(CASES / "values_model.csv", "untrimmed_error")
    assert trimmed == {"tt": [20.2301, 9.50478]}
    assert untrimmed == {"tt": [69.2636, 42.4692]}
    with pytest.raises(curves.CurveError):
        curves.check_samples(trimmed, "trimmed_error", curves.ERROR_CORNERS, 2)


def test_row_that_is_absent_fails():
    print("curves: values.csv of trimstep holds no trimmed_error")
    with pytest.raises(curves.CurveError):
        curves.read_samples(CASES / "values_trimstep.csv", "trimmed_error")


@pytest.mark.parametrize("body", [
    "trimmed_error,tt,12.0,mV,model\n",
    "trimmed_error,tt sample 1,,mV,model\n",
    "trimmed_error,tt sample 1,twelve,mV,model\n",
    "trimmed_error,tt sample 1,12.0,mV,model\ntrimmed_error,tt sample 1,13.0,mV,model\n",
])
def test_garbled_samples_fail(tmp_path, body):
    print(f"curves: values.csv body {body.strip()!r} is refused")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + body)
    with pytest.raises(curves.CurveError):
        curves.read_samples(path, "trimmed_error")


def test_values_without_header_fail(tmp_path):
    print("curves: values.csv without its header is refused")
    path = tmp_path / "values.csv"
    path.write_text("trimmed_error,tt sample 1,12.0,mV,model\n")
    with pytest.raises(curves.CurveError):
        curves.read_samples(path, "trimmed_error")


# Whole script

def test_script_fails_and_names_every_missing_curve(tmp_path):
    print("curves: no inputs at all, every curve is reported and the exit is non-zero")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "curves.py"), "--out", str(tmp_path)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    for name in ("top", "step", "ripple", "noise", "model"):
        assert f"curves: {name}: FAILED" in done.stdout
    assert not list(tmp_path.glob("*.png"))


def test_script_fails_on_missing_files(tmp_path):
    print("curves: named inputs that do not exist fail their curves")
    absent = tmp_path / "absent"
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "curves.py"), "--out", str(tmp_path / "png"),
                           "--top", str(absent), "--step", f"tt={absent}", "--ripple", str(absent),
                           "--noise", str(absent / "noise.csv"), "--model", str(absent)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "not drawn: top, step, ripple, noise, model" in done.stderr
