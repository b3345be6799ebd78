# Tests of the loop and calibration model

import json
import math
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import characterise  # noqa: E402
from characterise import REQUIRED, BenchError, parse  # noqa: E402
from oriva_model import (  # noqa: E402
    BIT_WAIT, SEARCH_RTL, START_WAIT, Comparator, Controller, Dac, Divider, Filter, Oriva, Pump, Vco,
    output_resistance, pump_gain, search_waits, step_response)

CASES = ROOT / "tests" / "cases"


def paper_example():
    """The example system of Table I of Aaltonen and Halonen, 'On-Chip Charge-Pump with
    Continuous Frequency Regulation for Precision High-Voltage Generation', section II.A.

    I = 200 uA, R1 = 7 MOhm, R2 = 1 MOhm, R_L infinite, C_L = 2 nF, K_vco = 3e8 Hz/V,
    K_ctrl = 1, N = 7, V_ref = 1.25 V, C_pump = 10 pF, V_dd = 3 V, V_d = 0.65 V, C_p = 5 pF.
    The controller is written as 1 uA/V into a VCO of 3e14 Hz/A, and an offset current puts
    the settled output at V_ref (1 + R1/R2) = 10 V, as the paper assumes.
    """
    stages, capacitance = 7, 10e-12
    open_circuit = (stages + 1) * (3.0 - 0.65)
    pump = Pump((1e6, 1e9), (open_circuit, open_circuit), (capacitance, capacitance), stages=stages)

    # C_L at the pump output, so the filter resistor is made negligible
    filter = Filter(reservoir=2e-9, resistor=1.0, output=1e-15, conductance=1 / 8e6, fixed_load=200e-6)

    beta, pole = 1 / 8, 1 / (7e6 * 1e6 / 8e6 * 5e-12)
    frequencies = tuple(10 ** (2 + k / 4) for k in range(25))
    transfers = tuple((h.real, h.imag) for h in (beta / (1 + 2j * math.pi * f / pole) for f in frequencies))
    divider = Divider(beta, frequencies, transfers)

    kvco = 3e14
    clock = 201.25e-6 * stages / (capacitance * (open_circuit - 10.0))
    controller = Controller(gm=1e-6, offset=0.0, highest=1.0, lowest=-1.0)
    dac = Dac(offset=clock / kvco, bits=(0.0,) * 5, round=0.0, vref_slope=0.0, reset_current=clock / kvco)
    vco = Vco((0.0, 1e-6), (0.0, kvco * 1e-6), input_conductance=1.0, input_capacitance=1e-15)
    return Oriva(pump, filter, divider, controller, dac, vco, Comparator(0.0), vref=1.25, target=10.0)


def test_paper_example_known_answers():
    print("model: Table I example of the reference paper")
    model = paper_example()
    point = model.settle(0, False)
    loop = model.loop(point)

    # Hand values from equations (1) to (9) of the paper with Table I:
    # I_L = 10 V / 8 MOhm + 200 uA = 201.25 uA, dV_tot = 8 x 2.35 - 10 = 8.8 V,
    # f_clk = I_L N / (C dV) = 16.009 MHz, R_o = N / (f C) = 43.73 kOhm,
    # K_pump = I_L N / (f^2 C) = 0.5497 V/MHz, K_L = 3e8 x 0.5497e-6 / 8 = 20.61,
    # w_o = 1 / (R_o C_L) = 11.44 krad/s (1.820 kHz), w_p = 1 / (875 kOhm x 5 pF) = 228.6 krad/s,
    # DC gain 8 x 20.61 / 21.61 = 7.630, and on the two poles |T| = 1 at 183.4 krad/s
    # (29.2 kHz) with 180 - 86.4 - 38.7 = 54.8 deg of margin.
    assert point.vout == pytest.approx(10.0, abs=1e-3)
    assert point.clock == pytest.approx(16.009e6, rel=0.01)
    assert loop.pump_resistance == pytest.approx(43.73e3, rel=0.01)
    assert loop.pump_gain == pytest.approx(0.5497e-6, rel=0.01)
    assert loop.gain == pytest.approx(20.61, rel=0.03)
    assert loop.dominant_pole == pytest.approx(1.820e3, rel=0.03)
    assert loop.reference_gain == pytest.approx(7.630, rel=0.02)
    assert loop.crossover == pytest.approx(29.2e3, rel=0.03)
    assert loop.phase_margin == pytest.approx(54.8, abs=2.0)


def test_output_resistance_and_pump_gain_scale_and_sign():
    print("model: R_o and the pump gain against N, f and C")
    base = output_resistance(9, 10e6, 1e-12)
    assert base == pytest.approx(0.9e6)
    assert output_resistance(9, 20e6, 1e-12) == pytest.approx(base / 2)
    assert output_resistance(18, 10e6, 1e-12) == pytest.approx(base * 2)
    assert output_resistance(9, 10e6, 2e-12) == pytest.approx(base / 2)

    gain = pump_gain(12e-6, 9, 10e6, 1e-12)
    assert gain == pytest.approx(12e-6 * 0.9e6 / 10e6)
    assert pump_gain(12e-6, 9, 20e6, 1e-12) == pytest.approx(gain / 4)
    assert pump_gain(24e-6, 9, 10e6, 1e-12) == pytest.approx(gain * 2)

    # The output rises with the clock, and the Thevenin pump's slope matches the formula
    pump = Pump((1e6, 1e9), (18.0, 18.0), (1e-12, 1e-12))
    assert pump.output(20e6, 12e-6) > pump.output(10e6, 12e-6)
    assert pump.gain(10e6, 12e-6) == pytest.approx(gain, rel=1e-6)
    assert pump.gain(10e6, 12e-6) > 0


def test_pump_from_held_outputs_in_both_orders():
    print("model: pump Thevenin source from held outputs")
    # 1 V apart, 1 uA apart at 10 MHz: R_o = 1 MOhm, V_oc = 8.72 + 10 uA x 1 MOhm, C = 0.9 pF
    pump = Pump.from_held_outputs((10e6, 20e6), (10e-6, 20e-6), (11e-6, 22e-6))
    assert pump.resistance(10e6) == pytest.approx(1e6)
    assert pump.open_circuit_voltage(10e6) == pytest.approx(18.72)
    assert pump.stage_capacitance(10e6) == pytest.approx(0.9e-12)
    assert pump.resistance(20e6) == pytest.approx(0.5e6)

    # Three clocks: C and V_oc follow the line of the span that holds the clock
    pump = Pump((10e6, 20e6, 40e6), (18.0, 17.0, 15.0), (1.0e-12, 0.9e-12, 0.7e-12))
    assert pump.stage_capacitance(15e6) == pytest.approx(0.95e-12)
    assert pump.open_circuit_voltage(30e6) == pytest.approx(16.0)
    assert pump.stage_capacitance(50e6) == pytest.approx(0.6e-12)
    assert pump.stage_capacitance(200e6) == pytest.approx(0.5e-12)
    assert pump.stage_capacitance(1e6) == pytest.approx(1.05e-12)

    # A pump that gives less current at the lower output has its held levels swapped
    with pytest.raises(ValueError):
        Pump.from_held_outputs((10e6, 20e6), (11e-6, 22e-6), (10e-6, 20e-6))


def test_vco_points_must_rise():
    print("model: VCO points out of order")
    with pytest.raises(ValueError):
        Vco((4e-6, 9e-6, 16e-6), (6e6, 5e6, 25e6), 1e-5, 1e-13)
    vco = Vco((4e-6, 9e-6), (6e6, 14e6), 1e-5, 1e-13)
    assert vco.current_for(vco.frequency(6e-6)) == pytest.approx(6e-6)


def tt_model():
    """Block figures of signoff sim signoff/oriva.toml model --corner tt --samples 0 (extracted pump)."""
    return Oriva.from_parameters(json.loads((CASES / "model_tt.json").read_text()))


def test_step_response_known_answers():
    """First order 1/(s+1) and second order at zeta 0.3, whose peak is 1 + exp(-zeta pi / sqrt(1 - zeta^2))."""
    times = np.linspace(0, 20, 20001)
    first = step_response(np.array([1.0]), np.array([1.0, 1.0]), times)
    assert np.max(np.abs(first - (1 - np.exp(-times)))) < 1e-9

    zeta = 0.3
    second = step_response(np.array([1.0]), np.array([1.0, 2 * zeta, 1.0]), times)
    peak = 1 + math.exp(-zeta * math.pi / math.sqrt(1 - zeta**2))
    assert second.max() == pytest.approx(peak, rel=1e-4)
    assert second[-1] == pytest.approx(1.0, abs=1e-2)

    # A factor of 2 in the gain or a swapped sign must show
    doubled = step_response(np.array([2.0]), np.array([1.0, 1.0]), times)
    assert doubled[-1] == pytest.approx(2.0, rel=1e-6)
    negative = step_response(np.array([-1.0]), np.array([1.0, 1.0]), times)
    assert negative[-1] == pytest.approx(-1.0, rel=1e-6)


def test_record_settles_to_the_static_point():
    print("model: start-up record against the static solution")
    calibration = tt_model().calibrate()
    assert calibration.vout_after == pytest.approx(calibration.settled.vout, abs=1e-4)
    assert 0 <= calibration.final_code < 32
    # Every kept bit left the output at or below the target
    for bit, code, vfb, above in calibration.decisions:
        assert above == (vfb - 1.2 > tt_model().comparator.offset)


def test_round_cell_centres_the_truncation():
    print("model: comparator offset swept over one LSB in 20 steps")
    model = tt_model()
    lsb = model.step_size(10, False) * model.divider.ratio
    errors = []
    for k in range(20):
        shifted = Oriva.from_parameters(model.parameters())
        shifted.comparator = Comparator(k / 20 * lsb)
        result = shifted.calibrate()
        # The search aims at VREF plus the offset, so take the error against that aim
        aim = (model.vref + shifted.comparator.offset) / model.divider.ratio
        errors.append((result.settled.vout - aim) / (lsb / model.divider.ratio))
    print("model: errors in LSB", np.round(errors, 3))
    assert max(errors) <= 0.55 and min(errors) >= -0.55
    assert max(errors) - min(errors) > 0.5


def test_what_if_changes_of_the_trim_range_study():
    print("model: what-if changes of the trim range study on the tt figures")
    from trim_range import Change, changed, code_needed

    model = tt_model()
    needed = code_needed(model)
    assert changed(tt_model(), Change()).parameters() == model.parameters()

    # Whole offset units move the code needed by exactly as many codes, either way
    assert code_needed(changed(tt_model(), Change(offset_units=3))) == pytest.approx(needed - 3, abs=1e-6)
    assert code_needed(changed(tt_model(), Change(offset_units=-2))) == pytest.approx(needed + 2, abs=1e-6)

    # A unit twice as large doubles every DAC current and keeps its VREF sensitivity
    doubled = changed(tt_model(), Change(unit_scale=2.0))
    for code in (0, 12, 31):
        assert doubled.dac.current(code, True) == pytest.approx(2 * model.dac.current(code, True))
    assert doubled.dac.vref_sensitivity() == pytest.approx(model.dac.vref_sensitivity())
    shifted = changed(tt_model(), Change(offset_units=5, unit_scale=0.5))
    assert shifted.dac.vref_sensitivity() == pytest.approx(model.dac.vref_sensitivity())

    # Gm scales alone, and the search's aim at vfb = VREF leaves the code needed where it was
    for scale in (2.0, 4.0):
        faster = changed(tt_model(), Change(gm_scale=scale))
        assert faster.controller.gm == pytest.approx(scale * model.controller.gm)
        assert faster.controller.offset == model.controller.offset
        assert code_needed(faster) == pytest.approx(needed, abs=0.05)


def log_text():
    return (CASES / "model_vco.log").read_text()


def test_parse_reads_every_figure():
    print("model: figures of a VCO log")
    figures = parse(log_text(), REQUIRED["vco"])
    assert figures["f9_mhz"] == pytest.approx(14.37641)


def test_missing_figure_fails():
    print("model: a missing figure")
    text = "\n".join(line for line in log_text().splitlines() if not line.startswith("f16_mhz"))
    with pytest.raises(BenchError, match="missing"):
        parse(text, REQUIRED["vco"])


@pytest.mark.parametrize("value", ["1.2.3e+01", "nan", "inf", "2.5e+01MHz"])
def test_garbled_figure_fails(value):
    print(f"model: a garbled figure {value}")
    text = log_text().replace("f16_mhz = 2.521973e+01", f"f16_mhz = {value}")
    with pytest.raises(BenchError):
        parse(text, REQUIRED["vco"])


def test_repeated_figure_fails():
    print("model: a figure printed twice with different values")
    text = log_text() + "\nf4_mhz = 7.0e+00\n"
    with pytest.raises(BenchError, match="different"):
        parse(text, REQUIRED["vco"])


@pytest.mark.parametrize("f16", [0.0, 5.0])
def test_vco_clock_that_is_zero_or_falls_fails(f16):
    print(f"model: a VCO clock of {f16} MHz at 16 uA")
    figures = parse(log_text(), REQUIRED["vco"])
    characterise.check_vco(figures)
    figures["f16_mhz"] = f16
    with pytest.raises(BenchError, match="do not rise"):
        characterise.check_vco(figures)


def held_pump_runs(shift=0.0):
    """A stand-in for the pump runs, which records each deck and its parameters."""
    calls = []

    def simulate(name, run_dir, header, netlist, params=None, required=None, label=None):
        calls.append((name, label, params))
        megahertz = params["fclk"] / 1e6 + shift
        figures = {"fclk_mhz": megahertz, "near_ua": megahertz, "low_ua": megahertz + 1.0}
        if name == "pump_rail":
            figures.update(up_ua=megahertz + 0.5, drive_step_v=0.05)
        return figures
    return simulate, calls


def test_pump_runs_fill_every_clock(monkeypatch):
    print("model: one pump run per clock, the rail step in the slow run")
    simulate, calls = held_pump_runs()
    monkeypatch.setattr(characterise, "simulate", simulate)
    figures = characterise.characterise_pump("run", "header", "netlist", 3.1)
    assert [(name, label) for name, label, _ in calls] == [
        ("pump_rail", "pump_slow"), ("pump", "pump_middle"), ("pump", "pump_fast")]
    assert all(params["vdrive"] == 3.1 for _, _, params in calls)
    assert figures == {"slow_mhz": 10.0, "slow_near_ua": 10.0, "slow_low_ua": 11.0, "slow_drive_ua": 10.5,
                       "drive_step_v": 0.05, "middle_mhz": 16.0, "middle_near_ua": 16.0, "middle_low_ua": 17.0,
                       "fast_mhz": 25.0, "fast_near_ua": 25.0, "fast_low_ua": 26.0}


def test_pump_run_at_a_wrong_clock_fails(monkeypatch):
    print("model: a pump run that reports another clock")
    simulate, _ = held_pump_runs(shift=0.1)
    monkeypatch.setattr(characterise, "simulate", simulate)
    with pytest.raises(BenchError, match="instead of 10 MHz"):
        characterise.characterise_pump("run", "header", "netlist", 3.1)

def test_bench_fails_when_a_simulation_fails(tmp_path):
    print("model: the bench with a header that does not exist")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "blocks" / "vco.spice").read_text())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "absent.spice"),
               SIGNOFF_NETLIST=str(netlist))
    done = subprocess.run([sys.executable, str(ROOT / "model" / "model_bench.py")], env=env,
                          capture_output=True, text=True, timeout=300)
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert "trimmed_error_mv" not in done.stdout


@pytest.mark.parametrize("bench, figure", [("model_bench.py", "trimmed_error_mv"), ("drift_bench.py", "drift_error_mv")])
def test_bench_fails_without_signoff(bench, figure):
    print(f"model: {bench} outside signoff")
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "model" / bench)], env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert figure not in done.stdout


def test_search_waits_come_from_the_rtl():
    print("model: search waits read from the RTL's parameters")
    header = "module m #(\n  parameter int START_WAIT = 96,\n  parameter int BIT_WAIT = 24\n) ();"
    assert search_waits(header) == (96, 24)
    swapped = "module m #(\n  parameter int BIT_WAIT = 24,\n  parameter int START_WAIT = 96\n) ();"
    assert search_waits(swapped) == (96, 24)
    assert (START_WAIT, BIT_WAIT) == search_waits(SEARCH_RTL.read_text())


@pytest.mark.parametrize("text", [
    "module m #(parameter int START_WAIT = 96) ();",
    "module m #(parameter int START_WAIT = 96, parameter int BIT_WAIT = 24, parameter int BIT_WAIT = 8) ();",
    "module m #(parameter int START_WAIT = 9x6, parameter int BIT_WAIT = 24) ();",
    "",
])
def test_search_waits_missing_or_garbled_fail(text):
    print("model: a missing or garbled wait fails")
    with pytest.raises(ValueError):
        search_waits(text)


def test_drift_header_sets_the_temperature():
    print("drift: the corner's header at another temperature")
    import drift_bench
    header = "* tt\n.option seed=3\n.temp 27\n.param vdd=3.3\n"
    assert drift_bench.header_at(header, -20.0) == "* tt\n.option seed=3\n.temp -20\n.param vdd=3.3\n"
    assert ".temp 85\n" in drift_bench.header_at(header, 85.0)


@pytest.mark.parametrize("header", ["* tt\n.param vdd=3.3\n", "* tt\n.temp 27\n.temp 85\n", ""])
def test_drift_header_without_one_temperature_fails(header):
    print("drift: a header with no or two .temp lines fails")
    import drift_bench
    with pytest.raises(BenchError):
        drift_bench.header_at(header, 85.0)


def test_drift_held_errors_in_both_orders():
    print("drift: a hot part that runs 1 % more DAC current, calibrated at each end")
    import drift_bench
    cold = paper_example()
    hot = paper_example()
    hot.dac = replace(hot.dac, offset=hot.dac.offset * 1.01, reset_current=hot.dac.reset_current * 1.01)
    warm = drift_bench.held(cold, hot)
    print(warm)
    assert abs(warm["cooled_error_mv"]) < 0.1
    # With no bits the output is the same at every code, so the hot part's own static error
    # is the warmed error; 1 % of current is about 4 mV in this loop
    hot_error = (hot.settle(0, True).vout - hot.target) * 1e3
    assert 2 < hot_error < 8
    assert warm["warmed_error_mv"] == pytest.approx(hot_error)
    assert warm["drift_error_mv"] == pytest.approx(warm["warmed_error_mv"])
    assert warm["move_at_cold_code_mv"] == pytest.approx(warm["warmed_error_mv"] - warm["cold_trimmed_error_mv"])

    # The same parts the other way round
    cool = drift_bench.held(hot, cold)
    assert cool["cooled_error_mv"] == pytest.approx(warm["warmed_error_mv"])
    assert cool["drift_error_mv"] == pytest.approx(warm["drift_error_mv"])
    assert cool["move_at_hot_code_mv"] == pytest.approx(-warm["move_at_cold_code_mv"])
