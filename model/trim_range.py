#!/usr/bin/env python3
# Trim range at the slow crossings

import argparse
import json
import subprocess
import textwrap
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from crossings import table  # noqa: E402

from oriva_model import Oriva

CONFIG = Path("benches/crossings/crossings.toml")
OUT = Path("build/trim_range")
DOC = Path("doc/trim_range.rst")

# Slow and cold with the MIM both ways and typical, from the crossings and the sign-off corners
CORNERS = [
    ("ss_rc_low", "ss, 3.0 V, -20 C, low resistors and capacitors (low MIM)"),
    ("ss_cold_typ_rc", "ss, 3.0 V, -20 C, typical resistors and capacitors"),
    ("ss_cold", "ss, 3.0 V, -20 C, high resistors and capacitors (high MIM)"),
]
VCO_SPEEDS = (0.8, 1.0, 1.2)
GM_FACTORS = (0.7, 1.0, 1.3)
LOWEST, HIGHEST = 2, 29


def simulate(corner, samples, cores, reuse=False):
    """Run the model bench at one corner; return the parameter files of its runs."""
    out = OUT / f"{corner}_{samples}"
    expected = max(samples, 1)
    files = sorted((out / "spec" / "model").glob("*/parameters.json"))
    if reuse and len(files) == expected:
        print(f"trim range: reusing the {expected} runs in {out}", flush=True)
        return files
    command = ["signoff", "sim", str(CONFIG), "model", "--corner", corner, "--samples", str(samples),
               "-j", str(cores), "--out", str(out)]
    print("trim range: " + " ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout.strip(), flush=True)
    # A missed row still leaves every run's parameters, and only a run that failed leaves none
    files = sorted((out / "spec" / "model").glob("*/parameters.json"))
    if len(files) != expected:
        raise SystemExit(f"trim range: {corner} gave {len(files)} of {expected} runs (exit {done.returncode})")
    return files


def varied(parameters, speed, gm):
    """The model with the VCO's frequencies scaled by speed and the controller's Gm by gm."""
    model = Oriva.from_parameters(parameters)
    model.vco = replace(model.vco, frequencies=tuple(f * speed for f in model.vco.frequencies))
    model.controller = replace(model.controller, gm=model.controller.gm * gm)
    return model


def code_needed(model):
    """Code, on a DAC extended past 31 with its mean step, whose output is exactly the target."""
    dac = model.dac
    vout = model.target
    current = model.required(vout) - model.controller.current(model.divider.ratio * vout, model.vref)
    unit = sum(dac.bits) / 31
    return (current - dac.offset) / unit


def sweep(files):
    """Final code, code needed, trimmed and untrimmed error of every run at every knob setting."""
    results = {}
    for speed in VCO_SPEEDS:
        for gm in GM_FACTORS:
            rows = []
            for path in files:
                model = varied(json.loads(path.read_text())["model"], speed, gm)
                calibration = model.calibrate()
                rows.append((calibration.final_code, (calibration.settled.vout - 8.0) * 1e3,
                             (calibration.untrimmed.vout - 8.0) * 1e3, code_needed(model),
                             calibration.settled.clock / 1e6))
            results[(speed, gm)] = rows
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=2, help="cores for signoff sim")
    parser.add_argument("--samples", type=int, default=20, help="mismatch seeds at the low-MIM crossing")
    parser.add_argument("--reuse", action="store_true", help="take complete runs already in build/trim_range")
    args = parser.parse_args()

    nominal = {corner: sweep(simulate(corner, 0, args.j, args.reuse)) for corner, _ in CORNERS}
    seeded = sweep(simulate("ss_rc_low", args.samples, args.j, args.reuse))

    lines, worst = [], []
    for corner, _ in CORNERS:
        for (speed, gm), rows in nominal[corner].items():
            code, error, untrimmed, needed, clock = rows[0]
            inside = LOWEST <= code <= HIGHEST
            worst.append(inside)
            lines.append([corner, f"{speed:.1f}", f"{gm:.1f}", str(code), f"{needed:.1f}", f"{error:+.1f}",
                          f"{untrimmed:+.1f}", f"{clock:.1f}", "yes" if inside else "no"])
    seed_lines = []
    for (speed, gm), rows in seeded.items():
        codes = [row[0] for row in rows]
        errors = [abs(row[1]) for row in rows]
        needed = [row[3] for row in rows]
        inside = all(LOWEST <= code <= HIGHEST for code in codes)
        worst.append(inside)
        seed_lines.append([f"{speed:.1f}", f"{gm:.1f}", f"{min(codes)} to {max(codes)}",
                           f"{min(needed):.1f} to {max(needed):.1f}", f"{max(errors):.1f}",
                           f"{sum(LOWEST <= code <= HIGHEST for code in codes)} of {len(codes)}"])

    corner_rows = [[name, words] for name, words in CORNERS]
    if all(worst):
        verdict = "Every case ends between codes 2 and 29."
    else:
        outside = [(rows[0][3], corner, speed, gm) for corner, _ in CORNERS
                   for (speed, gm), rows in nominal[corner].items() if not LOWEST <= rows[0][0] <= HIGHEST]
        needed, corner, speed, gm = max(outside, key=lambda case: (round(case[0], 1), -case[3]))
        seeds_needed = max(row[3] for rows in seeded.values() for row in rows)
        seeds_error = max(abs(row[1]) for rows in seeded.values() for row in rows)
        verdict = (f"The trim range runs out. Without mismatch {len(outside)} of {len(lines)} cases end outside "
                   f"codes 2 to 29, the worst at {corner} with the VCO at {speed:.1f} and Gm at {gm:.1f}, "
                   f"which would need code {needed:.1f} for 8.00 V. With {args.samples} mismatch seeds at "
                   f"ss_rc_low a code up to {seeds_needed:.1f} would be needed, and the trimmed error "
                   f"reaches {seeds_error:.1f} mV.")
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
        *textwrap.wrap(verdict, 100),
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
    ]
    DOC.write_text("\n".join(parts))
    print(f"trim range: wrote {DOC}; {verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
