#!/usr/bin/env python3
"""Crossing runs: each block's shortest bench at the crossings, written to doc/crossings.rst."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("benches/crossings/crossings.toml")
OUT = Path("build/crossings")
DOC = Path("doc/crossings.rst")

# Bench, block and the figures worth a column
BENCHES = [
    # The margins stand in the rows below the table: the bench prints too many figures for the summary line
    ("drvreg", "drvreg", ["vdrv_v", "vdrv_heavy_v", "vdrv_noload_v", "iq_ua"]),
    ("filterac", "filter", ["plate_max_v", "pole_khz", "vout_v"]),
    ("divratio", "divider", ["ratio", "ratio_7v6", "ratio_8v4"]),
    ("gmctrl", "gmctrl", ["gm_us", "ioffset_ua", "gm_0v6_us", "gm_1v3_us"]),
    ("vcocurve", "vco", ["f2_mhz", "f27_mhz", "duty_pct", "kico_mhz_per_ua"]),
    ("bias", "bias", ["startup_us", "phase_margin_deg", "ready_rise_v", "idac_ua", "ictl_ua"]),
    ("daclin", "tdac", ["i_unit_ua", "max_step_ua", "min_step_ua", "code_vdd18_off"]),
    ("compoffset", "comp", ["offset_mv", "hysteresis_mv", "kickback_mv", "idle_ua", "device_max_v"]),
    ("trimstep", "tdac with the loop gain", ["step_mv"]),
    ("pumpchar", "pump", ["i_near_ua", "ro_mohm", "voc_v", "f_settle_mhz", "fwd_max_v", "mos_max_v", "mim_max_v", "top_node_peak_v"]),
]

FIGURES = re.compile(r"^(\w+) (\w+)( mismatch)?: (.*)$")
ROW = re.compile(r"^row (\w+), (.*)$")


def corners(config):
    """Names of the crossing corners, in file order."""
    return [corner["name"] for corner in tomllib.loads(config.read_text())["corner"]]


def run_bench(bench, names, cores):
    """Run one bench at every crossing, a corner at a time; return the worst exit code and the output."""
    worst, text = 0, ""
    for name in names:
        out = OUT / bench / name
        command = ["signoff", "sim", str(CONFIG), bench, "--corner", name, "-j", str(cores), "--out", str(out)]
        print("crossings: " + " ".join(command), flush=True)
        done = subprocess.run(command, capture_output=True, text=True)
        worst = worst or done.returncode
        text += done.stdout + done.stderr
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{bench}.log").write_text(text)
    return worst, text


def parse(bench, text):
    """({corner: {figure: text}}, [row lines]) from one bench's output."""
    values, rows = {}, []
    for line in text.splitlines():
        found = FIGURES.match(line)
        if found and found.group(1) == bench:
            pairs = re.findall(r"(\w+)=([^,]+(?:\([^)]*\))?)", found.group(4))
            values[found.group(2)] = {name: value.strip() for name, value in pairs}
            continue
        found = ROW.match(line)
        if found:
            rows.append(f"{found.group(1)}: {found.group(2)}")
    return values, rows


def table(header, lines):
    """An RST list-table."""
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(text) + "\n"


def write_doc(names, results, command_line):
    config = tomllib.loads(CONFIG.read_text())
    parts = [
        "Crossings",
        "=========",
        "",
        "This file is written by ``scripts/crossings.py`` (``make crossings``) and is committed with it.",
        "",
        "Each block's shortest testbench is run once at the crossings that the specification's ranges allow,",
        "outside CI, with the benches and rows of ``signoff/oriva.toml``, so the pump is its extracted layout and",
        "every other block its schematic. A row that a",
        "bench carries (its limit is the specification's or the configuration's own) is judged by ``signoff sim``",
        "at every crossing, and its verdict is copied below as printed. Rows with mismatch samples run their",
        "samples at each crossing.",
        "",
        f"Run: ``{command_line}``.",
        "",
        "Corners",
        "-------",
        "",
    ]
    corner_lines = []
    for corner in config["corner"]:
        corner_lines.append([corner["name"], corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C",
                             corner.get("res", "typical"), corner.get("cap", "typical")])
    parts.append(table(["Corner", "Process", "VDDA", "Temperature", "Resistors", "Capacitors"], corner_lines))
    failures = []
    for bench, block, keys in BENCHES:
        code, values, rows = results[bench]
        parts += ["", f"{block} (``{bench}``)", "-" * (len(block) + len(bench) + 7), ""]
        lines = []
        for key in keys:
            lines.append([key] + [values.get(name, {}).get(key, "not printed") for name in names])
        parts.append(table(["Figure"] + names, lines))
        if rows:
            parts += ["", "Rows:", ""] + [f"- {row}" for row in rows]
        missing = [name for name in names if name not in values]
        if code != 0 or missing:
            reason = f"exit {code}" + (f", no figures at {', '.join(missing)}" if missing else "")
            failures.append(f"- ``{bench}``: {reason} (log in build/crossings/{bench}.log)")
        failures += [f"- ``{bench}``: row {row}" for row in rows if "missed" in row or "fail" in row.lower()]
    parts += ["", "Failures", "--------", ""]
    parts += failures if failures else ["No bench failed and no row was missed at the crossings in this run."]
    DOC.write_text("\n".join(parts) + "\n")
    print(f"crossings: wrote {DOC} with {len(failures)} failures", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--cores", type=int, default=2)
    parser.add_argument("benches", nargs="*", help="a subset of the benches (default: all)")
    arguments = parser.parse_args(argv)
    names = corners(CONFIG)
    chosen = arguments.benches or [bench for bench, _, _ in BENCHES]
    unknown = set(chosen) - {bench for bench, _, _ in BENCHES}
    if unknown:
        print(f"crossings: error: unknown benches {sorted(unknown)}", file=sys.stderr)
        return 1
    results = {}
    for bench, _, _ in BENCHES:
        if bench in chosen:
            code, text = run_bench(bench, names, arguments.cores)
        else:
            log = OUT / f"{bench}.log"
            code, text = (0, log.read_text()) if log.is_file() else (1, "")
        results[bench] = (code, *parse(bench, text))
    write_doc(names, results, f"python3 scripts/crossings.py -j {arguments.cores}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
