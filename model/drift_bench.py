#!/usr/bin/env python3
# ORIVA drift after one calibration

import os
import re
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from characterise import BenchError, characterise, environment
from model_bench import cpu_seconds

# Ends of the temperature range
COLD = -20.0
HOT = 85.0

TEMP_LINE = re.compile(r"^\s*\.temp\s+\S+\s*$", re.IGNORECASE | re.MULTILINE)


def header_at(text, temperature):
    """The corner's header with its one .temp line set to another temperature."""
    found = TEMP_LINE.findall(text)
    if len(found) != 1:
        raise BenchError(f"the corner's header has {len(found)} .temp lines, not one")
    return TEMP_LINE.sub(f".temp {temperature:g}", text)


def held(cold, hot):
    """Output errors after calibration at one end with the code frozen at the other, in mV."""
    codes = {"cold": cold.calibrate().final_code, "hot": hot.calibrate().final_code}
    warmed = hot.settle(codes["cold"], True).vout
    cooled = cold.settle(codes["hot"], True).vout
    at_cold = cold.settle(codes["cold"], True).vout
    at_hot = hot.settle(codes["hot"], True).vout
    target = cold.target
    return {
        "drift_error_mv": max(abs(warmed - target), abs(cooled - target)) * 1e3,
        "warmed_error_mv": (warmed - target) * 1e3,
        "cooled_error_mv": (cooled - target) * 1e3,
        "cold_code": codes["cold"],
        "hot_code": codes["hot"],
        "cold_trimmed_error_mv": (at_cold - target) * 1e3,
        "hot_trimmed_error_mv": (at_hot - target) * 1e3,
        "move_at_cold_code_mv": (warmed - at_cold) * 1e3,
        "move_at_hot_code_mv": (at_hot - cooled) * 1e3,
    }


def main():
    try:
        run_dir, header, netlist = environment()

        # Characterise the same part, process, supply and seed at both ends
        models = {}
        for name, temperature in (("cold", COLD), ("hot", HOT)):
            folder = run_dir / name
            folder.mkdir(exist_ok=True)
            end_header = folder / "header.spice"
            end_header.write_text(header_at(header.read_text(), temperature))
            print(f"drift: characterising at {temperature:g} C", flush=True)
            models[name], _ = characterise(folder, end_header, netlist)
    except BenchError as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1

    # Calibrate at one end, then hold the frozen code at the other
    print("drift: calibrating at each end", flush=True)
    report = held(models["cold"], models["hot"])
    report["cpu_s"] = cpu_seconds()
    for name, value in report.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
