#!/usr/bin/env python3
"""Load sweep of the regulation loop, written to doc/load_sweep.rst."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from crossings import table

CONFIG = "benches/loadsweep/loadsweep.toml"
BENCH = "loadsweep"
CORNERS = ["tt", "ss_cold", "ff_hot"]
LOADS_UA = [10, 9, 8, 7, 6, 4, 2, 0]
OUT = Path("build/load_sweep")
DOC = Path("doc/load_sweep.rst")

# A load of zero is a resistor too large to matter
OPEN_OHM = 1e15

LINE = re.compile(rf"^{BENCH} (\w+) load_ohm=([^:]+): (.*)$")
PAIR = re.compile(r"(\w+)=([-+0-9.eE]+|nan|inf)(?:,|$)")
COLUMNS = ["load_ua", "vout_v", "vout_error_mv", "drift_mv", "fclk_mhz", "period_spread_pct", "regulated"]


def load_ohm(load_ua):
    """Resistor that draws load_ua at 8.00 V."""
    return OPEN_OHM if load_ua == 0 else 8.0 / (load_ua * 1e-6)


def nominal_load(ohm):
    """The swept load in uA that a resistor value stands for."""
    for load_ua in LOADS_UA:
        if abs(load_ohm(load_ua) - ohm) <= 1e-3 * load_ohm(load_ua):
            return load_ua
    raise ValueError(f"load_ohm={ohm} is not one of the swept loads")


def parse(text):
    """{corner: {load_ua: figures or the reason for none}} from signoff's output."""
    results = {}
    for line in text.splitlines():
        found = LINE.match(line.strip())
        if not found:
            continue
        corner, ohm, rest = found.group(1), float(found.group(2)), found.group(3)
        figures = {name: float(value) for name, value in PAIR.findall(rest)}
        if "regulated" in figures:
            if figures["regulated"] not in (0.0, 1.0):
                raise ValueError(f"garbled regulated flag in: {line}")
            entry = figures
        else:
            entry = rest.strip() or "no figures"
        results.setdefault(corner, {})[nominal_load(ohm)] = entry
    return results


def lowest_regulated(points):
    """Lowest load reached from the heaviest one without a miss, or None.

    points maps each load in uA to its figures, or to a string when the run gave none.
    """
    if not points:
        raise ValueError("no load points")
    lowest = None
    for load_ua in sorted(points, reverse=True):
        entry = points[load_ua]
        if not isinstance(entry, dict) or entry.get("regulated") != 1.0:
            break
        lowest = load_ua
    return lowest


def band_edge(points, band_mv=100.0):
    """Load at which VOUT crosses the band between the lowest regulated load and the next, or None.

    The crossing is interpolated linearly in the VOUT error, so it is an estimate between two runs.
    """
    lowest = lowest_regulated(points)
    lighter = [load for load in points if lowest is not None and load < lowest]
    if not lighter:
        return None
    inside, outside = points[lowest], points[max(lighter)]
    if not isinstance(outside, dict) or abs(outside["vout_error_mv"]) <= band_mv:
        return None
    edge = band_mv if outside["vout_error_mv"] > 0 else -band_mv
    share = (edge - inside["vout_error_mv"]) / (outside["vout_error_mv"] - inside["vout_error_mv"])
    return lowest + share * (max(lighter) - lowest)


def run(cores):
    """Run every corner and load through signoff, streaming its output; return exit code and text."""
    values = ",".join(f"{load_ohm(load_ua):.6g}" for load_ua in LOADS_UA)
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(CORNERS), "--at", f"load_ohm={values}",
               "-j", str(cores), "--out", str(OUT)]
    print("load-sweep: " + " ".join(command), flush=True)
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        print("load-sweep: " + line.rstrip(), flush=True)
        lines.append(line)
    process.wait()
    text = "".join(lines)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "signoff.log").write_text(f"command: {' '.join(command)}\n" + text)
    return process.returncode, text, " ".join(command)


def cell(value, digits):
    return f"{value:.{digits}f}"


def write_doc(results, command_line, code):
    parts = [
        "Load sweep",
        "==========",
        "",
        "This file is written by ``scripts/load_sweep.py`` (``make load-sweep``) and is committed with it.",
        "",
        "The ``loadsweep`` testbench runs the closed loop of the loop fixture for 40 us at a fixed load",
        "resistor on VOUT, from the fixture's start near the settled point at 10 uA, with the extracted pump and",
        "every other block as its schematic. It runs at the code that the fixture takes for the corner's supply",
        "and at a relative tolerance of 1e-3 without device bypass. A load is regulated when the mean VOUT over",
        "the last 5 us is within 8.00 V +/- 100 mV and the pump clock runs evenly, with five rising edges after",
        "30 us and its two halves within 10 % of each other. With the controller at its limit the clock stops,",
        "so a clock with missing or uneven edges is a clock at its floor. The loads are given at 8.00 V and come",
        "on top of the 2.5 uA that the divider and the filter's bias string always draw.",
        "",
        f"Run: ``{command_line}`` (exit {code}).",
        "",
        "Lowest regulated load",
        "---------------------",
        "",
        "The lowest load is the lightest one reached from 10 uA downwards before the first load that is",
        "not regulated. The swept loads are " + ", ".join(f"{load}" for load in LOADS_UA) + " uA. Where the next",
        "lighter load misses the output band, the load at which VOUT leaves the band is interpolated linearly in",
        "the VOUT error between the two runs. It is an estimate and no run was made there.",
        "",
    ]
    summary, failures = [], []
    for corner in CORNERS:
        points = results.get(corner, {})
        missing = [load for load in LOADS_UA if load not in points]
        failures += [f"- {corner}, {load} uA: no result in the output" for load in missing]
        lowest = lowest_regulated(points) if points else None
        edge = band_edge(points) if points else None
        summary.append([corner, "none" if lowest is None else f"{lowest} uA",
                        "not found" if edge is None else f"{edge:.1f} uA"])
    parts.append(table(["Corner", "Lowest regulated load", "VOUT leaves the band, interpolated"], summary))

    for corner in CORNERS:
        points = results.get(corner, {})
        parts += ["", corner, "-" * len(corner), ""]
        lines = []
        for load in LOADS_UA:
            entry = points.get(load)
            if isinstance(entry, dict):
                lines.append([f"{load}", cell(entry["load_ua"], 3), cell(entry["vout_v"], 4),
                              cell(entry["vout_error_mv"], 1), cell(entry["drift_mv"], 2), cell(entry["fclk_mhz"], 3),
                              cell(entry["period_spread_pct"], 2), "yes" if entry["regulated"] == 1.0 else "no"])
                if entry["regulated"] != 1.0:
                    failures.append(f"- {corner}, {load} uA: VOUT error {entry['vout_error_mv']:.1f} mV, clock "
                                    f"{entry['fclk_mhz']:.3f} MHz, period spread {entry['period_spread_pct']:.1f} %")
            else:
                reason = "not run" if entry is None else entry
                lines.append([f"{load}"] + ["no figure"] * 6 + ["no"])
                if entry is not None:
                    failures.append(f"- {corner}, {load} uA: no figures ({reason})")
        parts.append(table(["Load (uA)", "Measured load (uA)", "VOUT (V)", "Error (mV)", "Drift (mV)",
                            "Clock (MHz)", "Period spread (%)", "Regulated"], lines))

    parts += ["", "Failures", "--------", ""]
    parts += failures if failures else ["Every swept load was regulated at every corner."]
    DOC.write_text("\n".join(parts) + "\n")
    print(f"load-sweep: wrote {DOC} with {len(failures)} failures", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--cores", type=int, default=2)
    parser.add_argument("--from-log", type=Path, help="write the document from an earlier run's output")
    arguments = parser.parse_args(argv)
    if arguments.from_log:
        text = arguments.from_log.read_text()
        first = text.splitlines()[0] if text else ""
        if not first.startswith("command: "):
            print(f"load-sweep: error: {arguments.from_log} does not start with the command line", file=sys.stderr)
            return 1
        code, command_line = 0, first[len("command: "):]
    else:
        code, text, command_line = run(arguments.cores)
    results = parse(text)
    if not results:
        print("load-sweep: error: no result in the output", file=sys.stderr)
        return 1
    write_doc(results, command_line, code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
