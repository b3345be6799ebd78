#!/usr/bin/env python3
# Trim range at the slow crossings

import argparse
import json
import math
import subprocess
import textwrap
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from crossings import table  # noqa: E402

from oriva_model import Oriva

CONFIG = Path("benches/crossings/crossings.toml")
LIMITS = Path("signoff/oriva.limits.toml")
OUT = Path("build/trim_range")
DOC = Path("doc/trim_range.rst")

# Slow and cold with the MIM both ways and typical, from the crossings and the sign-off corners
CORNERS = [
    ("ss_rc_low", "ss, 3.0 V, -20 C, low resistors and capacitors (low MIM)"),
    ("ss_cold_typ_rc", "ss, 3.0 V, -20 C, typical resistors and capacitors"),
    ("ss_cold", "ss, 3.0 V, -20 C, high resistors and capacitors (high MIM)"),
]

# Every other sign-off corner and crossing, for the changes studied
OTHER_CORNERS = [
    ("tt", "tt, 3.3 V, 27 C, typical resistors and capacitors"),
    ("ss_hot_res_low", "ss, 3.3 V, 85 C, low resistors and capacitors (low MIM)"),
    ("ff_hot_low_vdd", "ff, 3.0 V, 85 C, typical resistors and capacitors"),
    ("ff_hot", "ff, 3.6 V, 85 C, low resistors and capacitors (low MIM)"),
    ("ff_rc_high", "ff, 3.6 V, 85 C, high resistors and capacitors (high MIM)"),
]
SEEDED = ("ss_rc_low", "ff_rc_high")
LOOP_CORNERS = ("tt", "ss_cold", "ff_hot", "ss_rc_low", "ff_rc_high")

VCO_SPEEDS = (0.8, 1.0, 1.2)
GM_FACTORS = (0.7, 1.0, 1.3)
LOWEST, HIGHEST = 2, 29

# Largest trim step of 20 seeds over the sign-off corners and the crossings (trimstep testbench,
# schematic, at ss_cold, in CI; 42.98 mV at the crossings, Crossings document)
STEP_WORST = 43.0
STEP_WORST_WHERE = "ss_cold (trimstep in CI; at most 42.98 mV at the crossings, Crossings document)"
GM_STEPS = (2, 4)

# Offset cells of the DAC, always on
OFFSET_CELLS = 4


@dataclass(frozen=True)
class Change:
    """A what-if on the simulated block figures, applied in the model only.

    unit_scale scales every DAC cell (offset, bits, round cell), as a change of the unit
    current from the bias would. offset_units adds whole offset cells of the scaled unit.
    gm_scale scales the controller's Gm, and leaves its offset current and limits alone.
    """

    offset_units: int = 0
    unit_scale: float = 1.0
    gm_scale: float = 1.0

    def words(self):
        parts = []
        if self.offset_units:
            parts.append(f"offset {self.offset_units:+d} units")
        if self.unit_scale != 1.0:
            parts.append(f"unit x {self.unit_scale:g}")
        if self.gm_scale != 1.0:
            parts.append(f"Gm x {self.gm_scale:g}")
        return ", ".join(parts) or "none"


@dataclass
class Case:
    corner: str
    seed: int
    speed: float
    gm: float
    code: int
    error: float
    untrimmed: float
    needed: float
    clock: float


def simulate(corner, samples, cores, reuse=False):
    """Run the model bench at one corner; return the parameter files of its runs."""
    out = OUT / f"{corner}_{samples}"
    expected = max(samples, 1)
    # With samples the configuration's nominal rows add a run without mismatch, which is left out
    pattern = "*_sample_*/parameters.json" if samples else "*/parameters.json"
    files = sorted((out / "spec" / "model").glob(pattern))
    if reuse and len(files) == expected:
        print(f"trim range: reusing the {expected} runs in {out}", flush=True)
        return files
    command = ["signoff", "sim", str(CONFIG), "model", "--corner", corner, "--samples", str(samples),
               "-j", str(cores), "--out", str(out)]
    print("trim range: " + " ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout.strip(), flush=True)
    # A missed row still leaves every run's parameters, and only a run that failed leaves none
    files = sorted((out / "spec" / "model").glob(pattern))
    if len(files) != expected:
        raise SystemExit(f"trim range: {corner} gave {len(files)} of {expected} runs (exit {done.returncode})")
    return files


def changed(model, change):
    """The model with a what-if applied to its DAC and controller figures."""
    dac = model.dac
    unit = sum(dac.bits) / 31
    scale = change.unit_scale
    added = change.offset_units * unit * scale

    # Keep the DAC's relative VREF sensitivity, because every cell follows VREF / R_u
    reset = dac.reset_current * scale + added
    model.dac = replace(dac, offset=dac.offset * scale + added, bits=tuple(bit * scale for bit in dac.bits),
                        round=dac.round * scale, vref_slope=dac.vref_slope * reset / dac.reset_current,
                        reset_current=reset)
    model.controller = replace(model.controller, gm=model.controller.gm * change.gm_scale)
    return model


def varied(parameters, speed, gm, change=Change()):
    """The model with the VCO's frequencies scaled by speed and the controller's Gm by gm."""
    model = Oriva.from_parameters(parameters)
    model.vco = replace(model.vco, frequencies=tuple(f * speed for f in model.vco.frequencies))
    model.controller = replace(model.controller, gm=model.controller.gm * gm)
    return changed(model, change)


def code_needed(model):
    """Code, on a DAC extended past 31 with its mean step, whose output is exactly the target."""
    dac = model.dac
    vout = model.target
    current = model.required(vout) - model.controller.current(model.divider.ratio * vout, model.vref)
    unit = sum(dac.bits) / 31
    return (current - dac.offset) / unit


def load(files):
    return [json.loads(path.read_text())["model"] for path in files]


def sweep(runs, change=Change(), corner=""):
    """Final code, code needed, trimmed and untrimmed error of every run at every knob setting."""
    results = {}
    for speed in VCO_SPEEDS:
        for gm in GM_FACTORS:
            rows = []
            for seed, parameters in enumerate(runs):
                model = varied(parameters, speed, gm, change)
                calibration = model.calibrate()
                rows.append(Case(corner, seed, speed, gm, calibration.final_code,
                                 (calibration.settled.vout - 8.0) * 1e3, (calibration.untrimmed.vout - 8.0) * 1e3,
                                 code_needed(model), calibration.settled.clock / 1e6))
            results[(speed, gm)] = rows
    return results


def flatten(results):
    return [case for rows in results.values() for case in rows]


def seeded_name(corner, seeded):
    return f"{corner}, {len(seeded[corner])} seeds"


def study(nominal, seeded, change):
    """Every case of one change: each corner without mismatch, and the seeded corners."""
    print(f"trim range: change {change.words()}", flush=True)
    cases = {corner: flatten(sweep(runs, change, corner)) for corner, runs in nominal.items()}
    cases.update({seeded_name(corner, seeded): flatten(sweep(runs, change, corner))
                  for corner, runs in seeded.items()})
    return cases


def inside(case):
    return LOWEST <= case.code <= HIGHEST


def span(values, digits):
    low, high = min(values), max(values)
    return f"{low:.{digits}f} to {high:.{digits}f}" if digits else f"{low} to {high}"


def summary(change, cases):
    """One table line: codes, codes needed, worst error, cases inside, and the trim step expected."""
    every = [case for rows in cases.values() for case in rows]
    step = STEP_WORST * change.unit_scale / change.gm_scale
    return [change.words(), span([case.code for case in every], 0), span([case.needed for case in every], 1),
            f"{max(abs(case.error) for case in every):.1f}", f"{sum(map(inside, every))} of {len(every)}",
            f"{step:.1f}"]


def extremes(cases):
    """Highest and lowest code needed, with the corner and knobs where each falls."""
    every = [case for rows in cases.values() for case in rows]
    high = max(every, key=lambda case: case.needed)
    low = min(every, key=lambda case: case.needed)
    return high, low


def recentre(nominal, seeded, change, aim):
    """Whole offset units that put the middle of the codes needed on aim, never below no cells at all."""
    every = [code_needed(varied(parameters, speed, gm, change)) for runs in list(nominal.values())
             + list(seeded.values()) for parameters in runs for speed in VCO_SPEEDS for gm in GM_FACTORS]
    return max(round((min(every) + max(every)) / 2 - aim), -OFFSET_CELLS)


def fit_slow_end(seeded, nominal, start):
    """Smallest offset shift from start on that ends every ss_rc_low case at or below the top code."""
    runs = nominal["ss_rc_low"] + seeded["ss_rc_low"]
    shift = start
    while True:
        codes = [case.code for case in flatten(sweep(runs, Change(offset_units=shift)))]
        print(f"trim range: offset {shift:+d} units gives ss_rc_low codes up to {max(codes)}", flush=True)
        if max(codes) <= HIGHEST:
            return shift
        shift += 1


def loop_lines(nominal, attempts):
    """Loop figures at the settled point of each change with the knobs at 1.0, and the worst over the knobs."""
    lines, worst = [], {}
    for name, change in attempts:
        margins, overshoots = [], []
        for corner, runs in nominal.items():
            for speed in VCO_SPEEDS:
                for gm in GM_FACTORS:
                    model = varied(runs[0], speed, gm, change)
                    calibration = model.calibrate()
                    loop = model.loop(calibration.settled)
                    if loop.crossover > 0:
                        margins.append((loop.phase_margin, corner, speed, gm))
                    overshoots.append((loop.overshoot, corner, speed, gm))
                    if speed == 1.0 and gm == 1.0 and corner in LOOP_CORNERS:
                        crossing = f"{loop.crossover / 1e3:.1f}" if loop.crossover > 0 else "none"
                        margin = f"{loop.phase_margin:.1f}" if loop.crossover > 0 else "no crossover"
                        lines.append([corner, name, f"{loop.gain:.2f}", crossing, margin, f"{loop.overshoot:.1f}",
                                      f"{(calibration.untrimmed.vout - 8.0) * 1e3:+.1f}"])
        worst[name] = (min(margins), max(overshoots))
    order = [name for name, _ in attempts]
    lines.sort(key=lambda line: (LOOP_CORNERS.index(line[0]), order.index(line[1])))
    return lines, worst


def offset_words(change):
    if change.offset_units == -OFFSET_CELLS:
        return "no offset cells"
    return f"the offset moved by {change.offset_units:+d} units"


def cells_words(change):
    cells = OFFSET_CELLS + change.offset_units
    if cells == 0:
        return f"the {OFFSET_CELLS} offset cells (xpoff) and their switch (xnoff) left out"
    return f"{cells} offset cells (xpoff) in place of {OFFSET_CELLS}"


def knobs_of(corner, speed, gm):
    return f"{corner} with the VCO at {speed:.1f} and Gm at {gm:.1f}"


def knobs(case):
    return knobs_of(case.corner, case.speed, case.gm)


def limit(name):
    """Upper limit of one row of the locked limits."""
    return next(row["max"] for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == name)


def write_study(nominal, seeded, args):
    """The changes studied, as the last section of the document."""
    step_limit, overshoot_limit = limit("trim_step"), limit("overshoot")
    step_scale = math.floor(100 * step_limit / STEP_WORST) / 100
    base = study(nominal, seeded, Change())
    high, low = extremes(base)
    spread = high.needed - low.needed

    # Shift the offset until ss_rc_low fits
    slow_needed = max(case.needed for case in base[seeded_name("ss_rc_low", seeded)] + base["ss_rc_low"])
    shift = fit_slow_end(seeded, nominal, math.floor(slow_needed - HIGHEST - 1))
    recentred = Change(offset_units=shift)

    # Take the largest unit within the trim step limit, and recentre the offset
    larger = Change(unit_scale=step_scale)
    larger = replace(larger, offset_units=recentre(nominal, seeded, larger, (LOWEST + HIGHEST + 1) / 2))

    # Raise Gm alone
    faster = [Change(gm_scale=factor) for factor in GM_STEPS]

    # Scale Gm and the unit alike, so the trim step stays where it is
    # The unit is the smallest that spans the codes needed, or the one that centres them with no
    # offset cells, whichever is larger, because the offset cannot go below none.
    totals = [case.needed + OFFSET_CELLS for rows in base.values() for case in rows]
    least = (max(totals) - min(totals)) / (HIGHEST + 1 - LOWEST)
    centred = (min(totals) + max(totals)) / (LOWEST + HIGHEST + 1)
    scale = math.ceil(10 * max(least, centred)) / 10
    combined = Change(unit_scale=scale, gm_scale=scale)
    combined = replace(combined, offset_units=recentre(nominal, seeded, combined, (LOWEST + HIGHEST + 1) / 2))

    attempts = [("Present", Change()), ("1, recentred", recentred), ("2, larger step", larger)]
    attempts += [(f"3, Gm x {change.gm_scale:g}", change) for change in faster]
    attempts.append((f"3, Gm and unit x {scale:g}", combined))
    results = {name: (base if change == Change() else study(nominal, seeded, change)) for name, change in attempts}

    summary_lines = [[name] + summary(change, results[name]) for name, change in attempts]
    corner_lines = []
    for corner in base:
        corner_lines.append([corner] + [span([case.code for case in results[name][corner]], 0)
                                        for name, _ in attempts])
    loop_attempts = [attempts[0]] + attempts[3:]
    loops, worst = loop_lines(nominal, loop_attempts)
    names = [name for name, _ in loop_attempts]

    # Figures for the text
    low_after_shift = min(case.code for rows in results["1, recentred"].values() for case in rows)
    fast_low = min((case for rows in results["1, recentred"].values() for case in rows), key=lambda case: case.needed)
    larger_cases = [case for rows in results["2, larger step"].values() for case in rows]
    combined_cases = [case for rows in results[attempts[-1][0]].values() for case in rows]
    gm_codes = {change.gm_scale: [case.code for rows in results[f"3, Gm x {change.gm_scale:g}"].values()
                                  for case in rows] for change in faster}
    base_codes = [case.code for rows in base.values() for case in rows]
    moved = {factor: sum(a != b for a, b in zip(base_codes, codes)) for factor, codes in gm_codes.items()}
    farthest = max(abs(a - b) for codes in gm_codes.values() for a, b in zip(base_codes, codes))
    base_needed = [case.needed for rows in base.values() for case in rows]
    drift = max(abs(a - case.needed) for change in faster
                for a, case in zip(base_needed, [case for rows in results[f"3, Gm x {change.gm_scale:g}"].values()
                                                 for case in rows]))
    combined_step = STEP_WORST * combined.unit_scale / combined.gm_scale

    def loop_at(corner, index):
        return next(line for line in loops if line[0] == corner and line[1] == names[index])

    fits = all(map(inside, combined_cases))
    total = len(combined_cases)

    heading = "Changes studied in the model"
    parts = [
        heading,
        "-" * len(heading),
        "",
        *textwrap.wrap(
            "Each change below is applied to the block figures of the same model runs, in the model only, "
            "and no netlist or model default is changed. A change is given in offset cells of the DAC unit, "
            "as a scale of every DAC cell (offset, bits and round cell, as a change of the unit current "
            "from the bias would give), and as a scale of the controller's Gm that leaves its offset "
            "current and limits alone. Every change covers the eight corners below without mismatch and "
            f"{args.samples} mismatch seeds at ss_rc_low and at ff_rc_high, each with the VCO speed at "
            "0.8, 1.0 and 1.2 and Gm at 0.7, 1.0 and 1.3, so "
            f"{len([case for rows in base.values() for case in rows])} cases in all. You can print the "
            "same figures for a change of your own with ``python3 model/trim_range.py --reuse "
            "--offset-units 2 --unit-scale 1.5 --gm-scale 2``, which leaves this file alone.", 100),
        "",
        table(["Corner", "Conditions"], [[name, words] for name, words in CORNERS + OTHER_CORNERS]),
        *textwrap.wrap(
            "The trim step is the figure of the ``trimstep`` testbench, which holds the control current and "
            "reads the change of vfb, so it is the unit current over Gm beta and does not depend on the "
            f"loop gain. The column below scales its worst transistor figure, {STEP_WORST} mV over "
            f"20 seeds at {STEP_WORST_WHERE}, by the unit scale over the Gm scale, with the "
            "Gm knob at 1.0. The "
            f"specification's limit is {step_limit:g} mV, so the unit alone can grow by at most "
            f"{step_scale:.2f}.", 100),
        "",
        table(["Attempt", "Change", "Final codes", "Codes for 8.00 V", "Worst trimmed error (mV)",
               "Within 2 to 29", "Trim step (mV)"], summary_lines),
        "Final codes at each corner",
        "^" * len("Final codes at each corner"),
        "",
        table(["Corner"] + [name for name, _ in attempts], corner_lines),
        "Recentring",
        "^" * len("Recentring"),
        "",
        *textwrap.wrap(
            f"Without any change the codes needed for 8.00 V run from {low.needed:.1f} at {knobs(low)} "
            f"to {high.needed:.1f} at {knobs(high)}, a spread of {spread:.1f} units against the "
            f"{HIGHEST - LOWEST} steps from code 2 to code 29. The smallest whole shift that ends every "
            f"ss_rc_low case at or below code 29 is {shift:+d} offset units. It moves every other code down "
            f"by as much, so the lowest final code becomes {low_after_shift}, and the lowest code needed is "
            f"{fast_low.needed:.1f}, at {knobs(fast_low)}. "
            + ("No shift of the offset alone can fit both ends." if spread > HIGHEST - LOWEST else ""), 100),
        "",
        "Larger step",
        "^" * len("Larger step"),
        "",
        *textwrap.wrap(
            f"A unit {step_scale:.2f} times larger reaches the trim step limit at the worst crossing and "
            f"gives the DAC {step_scale * (HIGHEST - LOWEST):.1f} of the present units between codes 2 and "
            f"29, still short of the {spread:.1f} needed. With the offset recentred by "
            f"{larger.offset_units:+d} units the final codes run from "
            f"{min(case.code for case in larger_cases)} to {max(case.code for case in larger_cases)}, and "
            f"{sum(not inside(case) for case in larger_cases)} of {len(larger_cases)} cases end outside.",
            100),
        "",
        "Higher loop gain",
        "^" * len("Higher loop gain"),
        "",
        *textwrap.wrap(
            "A higher Gm shrinks the static error before trim, but the search aims at vfb equal to VREF, "
            "where the controller's output is its small offset current whatever its Gm. The DAC must "
            "therefore supply nearly the same current, and the codes move only by the mismatch terms "
            "that Gm multiplies (the comparator offset and the divider's ratio error). Over all cases the "
            f"codes needed for 8.00 V move by at most {drift:.1f}, and the final codes change in "
            f"{moved[GM_STEPS[0]]} cases at Gm x {GM_STEPS[0]} and in {moved[GM_STEPS[1]]} at Gm x "
            f"{GM_STEPS[1]}, by at most {farthest}. What a higher "
            "Gm does buy is a smaller trim step, so the unit can grow with it. The table gives the loop "
            "at the settled point after calibration, with the VCO speed and Gm knobs at 1.0, and the "
            "untrimmed error at the reset code. A loop gain below 1 has no crossover.", 100),
        "",
        table(["Corner", "Attempt", "Loop gain", "Crossover (kHz)", "Phase margin (deg)", "Overshoot (%)",
               "Untrimmed error (mV)"], loops),
        "Over the eight corners and the nine knob settings the worst figures are:",
        "",
        table(["Attempt", "Lowest phase margin (deg)", "At", "Largest overshoot (%)", "At"],
              [[name, f"{worst[name][0][0]:.1f}", knobs_of(*worst[name][0][1:]), f"{worst[name][1][0]:.1f}",
                knobs_of(*worst[name][1][1:])] for name in names]),
        "Conclusion",
        "^" * len("Conclusion"),
        "",
        *textwrap.wrap(
            f"Gm and the DAC unit scaled together by {scale:g}, with {offset_words(combined)}, "
            + (f"end every one of the {total} cases between codes 2 and 29 " if fits else
               f"still leave {sum(not inside(case) for case in combined_cases)} of the {total} cases outside "
               "codes 2 to 29 ")
            + f"(codes {min(case.code for case in combined_cases)} to "
            f"{max(case.code for case in combined_cases)}). The trim step, scaled from the transistor "
            f"figure, stays at {combined_step:.1f} mV, and the worst trimmed error is "
            f"{max(abs(case.error) for case in combined_cases):.1f} mV against the specification's "
            f"{limit('trimmed_error'):g} mV. The offset alone cannot do it, "
            f"because the codes needed spread over {spread:.1f} units, the step alone can grow by only "
            f"{step_scale:.2f} within the limit, and Gm alone leaves the codes where they are.", 100),
        "",
        *textwrap.wrap(
            "The loop pays for the higher Gm at the fast end. At ff_rc_high with the knobs at 1.0 the "
            f"phase margin falls from {loop_at('ff_rc_high', 0)[4]} to {loop_at('ff_rc_high', 3)[4]} deg "
            f"and the overshoot rises from {loop_at('ff_rc_high', 0)[5]} to {loop_at('ff_rc_high', 3)[5]} %. "
            f"At {knobs_of(*worst[names[3]][1][1:])} the model's overshoot reaches "
            f"{worst[names[3]][1][0]:.1f} %, "
            + (f"above the specification's {overshoot_limit:g} %. That setting adds the knobs to a corner "
               "whose blocks already carry their own process spread, so it is pessimistic, but the "
               "``step`` testbench must settle it on transistors. "
               if worst[names[3]][1][0] > overshoot_limit else
               f"within the specification's {overshoot_limit:g} %, and the ``step`` testbench must confirm "
               "it on transistors. ")
            + f"At the same setting Gm x {GM_STEPS[0]} gives {worst[names[1]][1][0]:.1f} %, and Gm x "
            f"{GM_STEPS[1]} gives {worst[names[2]][1][0]:.1f} % with {worst[names[2]][0][0]:.1f} deg of "
            "margin.", 100),
        "",
        *textwrap.wrap(
            f"The larger unit with {offset_words(combined)} also moves the reset code 01100 away from the "
            "typical code, so the output before trim at ff_rc_high changes from "
            f"{loop_at('ff_rc_high', 0)[6]} mV to {loop_at('ff_rc_high', 3)[6]} mV with the knobs "
            "at 1.0, and the start-up peak must be confirmed against the ratings on transistors.", 100),
        "",
        "In the circuit the change would take:",
        "",
        f"- gmctrl: Gm up by {scale:g}. The degeneration resistor (xrdeg, 15 kOhm) sits beside about "
        "10 kOhm of 2/gm, so a shorter resistor alone would leave 2/gm dominant and the step would no "
        "longer be a resistor ratio. The input pair's gm must rise with it, from wider input devices "
        "(xm1, xm2) or more tail current (xmta, xmtb), which also moves the saturation currents and the "
        "supply current;",
        f"- tdac and bias: a unit {scale:g} times larger, from a larger ib_dac sink or from fewer "
        f"reference units in the diode (xpref), and {cells_words(combined)}.",
        "",
        *textwrap.wrap(
            "The transistor testbenches would have to confirm it: ``gmctrl`` for the new Gm and its "
            "linear range, ``trimstep`` and ``daclin`` for the step and the unit matching over 20 seeds, "
            "``step`` and ``ripple`` for the overshoot and ripple at the higher loop gain, ``top`` for the "
            "codes that calibration picks and the ratings during start-up, and the model bench at every "
            "crossing.", 100),
        "",
        *textwrap.wrap(
            "The slow end is set by the pump, which needs a clock near 29 MHz at ss_rc_low. A pump that "
            "holds its load at a lower clock with the MIM low would narrow the spread without touching "
            "the loop. That change was not studied here.", 100),
    ]
    if fits:
        headline = (f"Of the changes studied in the model (last section), Gm and the DAC unit scaled together by "
                    f"{scale:g} with {offset_words(combined)} fit every case.")
    else:
        headline = "None of the changes studied in the model (last section) fits every case."
    return parts, headline


def print_change(nominal, seeded, change):
    """Summary of one change on the runs, without writing the document."""
    cases = study(nominal, seeded, change)
    high, low = extremes(cases)
    line = summary(change, cases)
    print(f"trim range: change {line[0]}: final codes {line[1]}, codes for 8.00 V {line[2]}, "
          f"worst trimmed error {line[3]} mV, {line[4]} within 2 to 29, trim step about {line[5]} mV")
    print(f"trim range: highest code needed at {knobs(high)}, lowest at {knobs(low)}")
    for corner, rows in cases.items():
        print(f"trim range:   {corner}: codes {span([case.code for case in rows], 0)}, "
              f"needed {span([case.needed for case in rows], 1)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=2, help="cores for signoff sim")
    parser.add_argument("--samples", type=int, default=20, help="mismatch seeds at ss_rc_low and ff_rc_high")
    parser.add_argument("--reuse", action="store_true", help="take complete runs already in build/trim_range")
    parser.add_argument("--offset-units", type=int, default=0,
                        help="what-if: offset cells added to the DAC (print only)")
    parser.add_argument("--unit-scale", type=float, default=1.0, help="what-if: every DAC cell scaled (print only)")
    parser.add_argument("--gm-scale", type=float, default=1.0, help="what-if: controller Gm scaled (print only)")
    args = parser.parse_args()

    nominal = {corner: load(simulate(corner, 0, args.j, args.reuse)) for corner, _ in CORNERS + OTHER_CORNERS}
    seeded = {corner: load(simulate(corner, args.samples, args.j, args.reuse)) for corner in SEEDED}
    change = Change(args.offset_units, args.unit_scale, args.gm_scale)
    if change != Change():
        print_change(nominal, seeded, change)
        return 0

    slow = {corner: sweep(nominal[corner], corner=corner) for corner, _ in CORNERS}
    low_mim = sweep(seeded["ss_rc_low"], corner="ss_rc_low")

    lines, worst = [], []
    for corner, _ in CORNERS:
        for (speed, gm), rows in slow[corner].items():
            case = rows[0]
            worst.append(inside(case))
            lines.append([corner, f"{speed:.1f}", f"{gm:.1f}", str(case.code), f"{case.needed:.1f}",
                          f"{case.error:+.1f}", f"{case.untrimmed:+.1f}", f"{case.clock:.1f}",
                          "yes" if inside(case) else "no"])
    seed_lines = []
    for (speed, gm), rows in low_mim.items():
        worst.append(all(map(inside, rows)))
        seed_lines.append([f"{speed:.1f}", f"{gm:.1f}", span([case.code for case in rows], 0),
                           span([case.needed for case in rows], 1), f"{max(abs(case.error) for case in rows):.1f}",
                           f"{sum(map(inside, rows))} of {len(rows)}"])

    corner_rows = [[name, words] for name, words in CORNERS]
    if all(worst):
        verdict = "Every case ends between codes 2 and 29."
    else:
        outside = [(rows[0].needed, corner, speed, gm) for corner, _ in CORNERS
                   for (speed, gm), rows in slow[corner].items() if not inside(rows[0])]
        needed, corner, speed, gm = max(outside, key=lambda case: (round(case[0], 1), -case[3]))
        seeds_needed = max(case.needed for case in flatten(low_mim))
        seeds_error = max(abs(case.error) for case in flatten(low_mim))
        verdict = (f"The trim range runs out. Without mismatch {len(outside)} of {len(lines)} cases end outside "
                   f"codes 2 to 29, the worst at {corner} with the VCO at {speed:.1f} and Gm at {gm:.1f}, "
                   f"which would need code {needed:.1f} for 8.00 V. With {args.samples} mismatch seeds at "
                   f"ss_rc_low a code up to {seeds_needed:.1f} would be needed, and the trimmed error "
                   f"reaches {seeds_error:.1f} mV.")
    study_parts, headline = write_study(nominal, seeded, args)
    parts = [
        "Trim range at the slow crossings",
        "================================",
        "",
        "This file is written by ``model/trim_range.py`` (``make trim-range``) and is committed with it.",
        "",
        "The search must end between codes 2 and 29 at every corner, crossing and mismatch seed. At the",
        "slow, cold corner the loop needs the most control current, so the code is highest there, and a",
        "low MIM capacitance, a slow VCO and a low Kcv push it further up. Each row below is the model",
        "bench (``signoff sim benches/crossings/crossings.toml model``) at one crossing, with the pump",
        "extracted and every other block its schematic, recomputed by the model with the VCO's",
        "frequency scaled at every current and the controller's Gm scaled. Kcv is their product, so",
        "0.8 and 0.7 give Kcv at 0.56 of its simulated value.",
        "",
        *textwrap.wrap(verdict + " " + headline, 100),
        "",
        "Corners",
        "-------",
        "",
        table(["Corner", "Conditions"], corner_rows),
        "Without mismatch",
        "----------------",
        "",
        "Errors are the settled output after calibration and at the reset code 01100, against 8.00 V.",
        "The code for 8.00 V is where a DAC extended past 31 with its mean step would put the output",
        "exactly on 8.00 V, so a figure above 31 says by how much the range runs out. The clock is the",
        "settled clock after calibration. The extracted pump is characterised at 10, 16 and 25 MHz, and",
        "its figures are extrapolated above 25 MHz (Loop and calibration model note).",
        "",
        table(["Corner", "VCO speed", "Gm", "Final code", "Code for 8.00 V", "Trimmed error (mV)",
               "Untrimmed error (mV)", "Clock (MHz)", "Within 2 to 29"], lines),
        f"With {args.samples} mismatch seeds at ss_rc_low",
        "-" * len(f"With {args.samples} mismatch seeds at ss_rc_low"),
        "",
        table(["VCO speed", "Gm", "Final codes", "Codes for 8.00 V", "Worst trimmed error (mV)",
               "Seeds within 2 to 29"], seed_lines),
        *study_parts,
    ]
    DOC.write_text("\n".join(parts) + "\n")
    print(f"trim range: wrote {DOC}; {verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
