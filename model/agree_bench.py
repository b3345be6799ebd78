#!/usr/bin/env python3
# Model against the transistor loop, settled clock

import sys

from characterise import BenchError, characterise, environment, simulate
from model_bench import cpu_seconds

LOOP_FIGURES = ["fclk_early_mhz", "fclk_late_mhz", "vout_late_v", "code"]


def main():
    try:
        run_dir, header, netlist = environment()
        model, _ = characterise(run_dir, header, netlist)
        started = cpu_seconds()
        loop = simulate("loop", run_dir, header, netlist, required=LOOP_FIGURES)
    except BenchError as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    loop_cpu = cpu_seconds() - started

    # Compare at the code that the transistor loop runs, with DONE high as in the fixture
    code = int(round(loop["code"]))
    point = model.settle(code, True)
    transistor = loop["fclk_late_mhz"] * 1e6
    calibrated = model.calibrate().settled
    report = {
        "fclk_error_pct": abs(point.clock - transistor) / transistor * 100,
        "fclk_model_mhz": point.clock / 1e6,
        "fclk_transistor_mhz": transistor / 1e6,
        "fclk_transistor_early_mhz": loop["fclk_early_mhz"],
        "vout_model_v": point.vout,
        "vout_transistor_v": loop["vout_late_v"],
        "code": code,
        "model_code": calibrated.code,
        "fclk_model_calibrated_mhz": calibrated.clock / 1e6,
        "loop_cpu_s": loop_cpu,
        "cpu_s": cpu_seconds(),
    }
    for name, value in report.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
