"""Tests of the device stress measure."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import stress  # noqa: E402

CELL = ROOT / "tests" / "cases" / "stress_cell.spice"


def run_plan_and_deck(tmp_path, sources):
    """Plan the measures for the test cell, drive its nodes with sources, and judge stress.txt."""
    plan_file = tmp_path / "plan.inc"
    assert stress.main(["plan", "--top", "stress_cell", "--instance", "xdut", "--out", str(plan_file), str(CELL)]) == 0
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([
        "stress test deck",
        f".include {CELL}",
        *sources,
        "xdut a b c d stress_cell",
        ".control",
        "set num_threads=1",
        "tran 10n 4u",
        plan_file.read_text(),
        ".endc",
        ".end",
    ]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return stress.worst(stress.read_results((tmp_path / "stress.txt").read_text()))


def test_gate_source_peak_is_found(tmp_path):
    print("stress: gate-source peak of 5 V on a 5.5 V rating")
    share, where, well, plates, forward = run_plan_and_deck(tmp_path, [
        "va a 0 4",
        "vb b 0 pwl(0 4 1u 4 1.5u 3 2u 4)",
        "vc c 0 8",
        "vd d 0 8",
    ])
    assert share == pytest.approx(5.0 / 5.5 * 100, abs=0.01)
    assert where == ("xdut.xp1", "gs")
    assert well == pytest.approx(8.0, abs=1e-3)
    assert plates == pytest.approx(1.0, abs=1e-3)
    assert forward == pytest.approx(0.0, abs=1e-3)


def test_source_is_the_terminal_nearer_the_body(tmp_path):
    print("stress: the drain sits at the body, so it counts as the source")
    share, where, *_ = run_plan_and_deck(tmp_path, [
        "va a 0 6",
        "vb b 0 5.5",
        "vc c 0 1",
        "vd d 0 6",
    ])
    assert share == pytest.approx(5.0 / 10.5 * 100, abs=0.01)
    assert where == ("xdut.xp1", "ds")


def test_forward_bias_is_reported_not_rated(tmp_path):
    print("stress: a source 0.3 V above its well")
    share, where, well, plates, forward = run_plan_and_deck(tmp_path, [
        "va a 0 0",
        "vb b 0 0",
        "vc c 0 2.3",
        "vd d 0 2.0",
    ])
    assert forward == pytest.approx(0.3, abs=1e-3)
    assert where == ("xdut.xp1", "gs")
    assert share == pytest.approx(2.3 / 5.5 * 100, abs=0.01)


LOW = "xdut.xa hvp gs 1.0 gd 1.0 ds 2.0 bs 0.5 fwd 0.1 well 6.0"
HIGH = "xdut.xb mim plates 4.5"


@pytest.mark.parametrize("order", [[LOW, HIGH], [HIGH, LOW]])
def test_worst_does_not_depend_on_order(order):
    print("stress: the worst of two devices in either order")
    text = "\n".join(["stress", *order, "devices 2"])
    share, where, well, plates, forward = stress.worst(stress.read_results(text))
    assert share == pytest.approx(90.0)
    assert where == ("xdut.xb", "plates")
    assert well == 6.0 and plates == 4.5 and forward == pytest.approx(0.1)


@pytest.mark.parametrize("text", [
    "",
    "stress\nxdut.xa hvp gs 1.0\ndevices 1",
    "stress\nxdut.xa hvp gs 1.0 gd 1.0 ds 2.0 bs 0.5 fwd 0.1 well 6.0",
    "stress\nxdut.xa hvp gs nan gd 1.0 ds 2.0 bs 0.5 fwd 0.1 well 6.0\ndevices 1",
    "stress\nxdut.xa hvp gs 1.0 gd 1.0 ds 2.0 bs 0.5 fwd 0.1 well 6.0\ndevices 2",
    "stress\nxdut.xa zener volts 1.0\ndevices 1",
])
def test_garbled_results_fail(text):
    print("stress: a garbled or cut stress.txt is refused")
    with pytest.raises(stress.StressError):
        stress.read_results(text)


def test_missing_results_fail(tmp_path, capsys):
    print("stress: a missing stress.txt fails")
    assert stress.main(["judge", str(tmp_path / "stress.txt")]) == 1


def test_unknown_device_fails(tmp_path):
    print("stress: a device with no rating stops the plan")
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt top a b\nx1 a b sky130_fd_pr__nokit_device w=1\n.ends\n")
    assert stress.main(["plan", "--top", "top", "--instance", "xdut", "--out", str(tmp_path / "p.inc"), str(cell)]) == 1
