#!/usr/bin/env python3
# ORIVA model testbench

import csv
import json
import os
import resource
import sys
import time

# Keep BLAS on one thread before numpy loads. Its idle workers cost over a second of CPU
# at import in every run, and the model's matrices are tiny.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from characterise import BenchError, characterise, environment
from oriva_model import RESET_CODE


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def write_record(path, calibration):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["time_us", "phase", "code", "done", "vpump_v", "vout_v", "vfb_v", "clock_mhz", "decision"])
        for time_s, phase, code, done, vpump, vout, vfb, clock, decision in calibration.record:
            out.writerow([f"{time_s * 1e6:.3f}", phase, code, done, f"{vpump:.5f}", f"{vout:.5f}", f"{vfb:.6f}",
                          f"{clock / 1e6:.4f}", decision])


def main():
    started = time.time()
    try:
        run_dir, header, netlist = environment()
        model, figures = characterise(run_dir, header, netlist)
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Calibrate from power-up, then take the loop at the frozen code
    print("model: running the start-up and calibration record", flush=True)
    calibration = model.calibrate()
    settled = calibration.settled
    loop = model.loop(settled)
    untrimmed = calibration.untrimmed
    write_record(run_dir / "record.csv", calibration)
    (run_dir / "parameters.json").write_text(json.dumps(
        {"model": model.parameters(), "figures": figures}, indent=2))

    report = {
        "trimmed_error_mv": abs(settled.vout - model.target) * 1e3,
        "untrimmed_error_mv": abs(untrimmed.vout - model.target) * 1e3,
        "final_code": calibration.final_code,
        "vout_settled_v": settled.vout,
        "vout_record_v": calibration.vout_after,
        "vout_reset_code_v": untrimmed.vout,
        "step_at_code_mv": model.step_size(calibration.final_code) * 1e3,
        "fclk_mhz": settled.clock / 1e6,
        "control_current_ua": settled.current * 1e6,
        "ro_mohm": loop.pump_resistance / 1e6,
        "voc_v": model.pump.open_circuit_voltage(settled.clock),
        "pump_gain_v_per_mhz": loop.pump_gain * 1e6,
        "kcv_mhz_per_v": loop.kcv / 1e6,
        "loop_gain": loop.gain,
        "crossover_khz": loop.crossover / 1e3,
        "phase_margin_deg": loop.phase_margin,
        "dominant_pole_khz": loop.dominant_pole / 1e3,
        "filter_pole_khz": loop.filter_pole / 1e3,
        "vco_input_pole_mhz": model.vco.input_pole() / (2e6 * 3.141592653589793),
        "reference_gain": loop.reference_gain,
        "overshoot_pct": loop.overshoot,
        "comparator_offset_mv": model.comparator.offset * 1e3,
        "divider_ratio": model.divider.ratio,
        "reset_code": RESET_CODE,
        "cpu_s": cpu_seconds(),
        "wall_s": time.time() - started,
    }
    for bit, code, vfb, above in calibration.decisions:
        print(f"model: bit {bit} tried at code {code}: vfb {vfb:.5f} V, {'above' if above else 'below'} VREF")
    for name, value in report.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
