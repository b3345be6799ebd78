"""Tests of the device stress measure"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import stress  # noqa: E402

CASES = ROOT / "tests" / "cases"
CELL = CASES / "stress_cell.spice"
STACK = CASES / "stress_stack.spice"
STACK_EXTRACTED = CASES / "stress_stack_extracted.spice"
MODELS = CASES / "stress_models.spice"


def simulate(tmp_path, top, planned, simulated, nodes, sources):
    """Plan from one netlist, simulate another for 4 us, and return the text of stress.txt."""
    plan_file = tmp_path / "plan.inc"
    command = ["plan", "--top", top, "--instance", "xdut", "--settled", "1u", "--out", str(plan_file), *map(str, planned)]
    assert stress.main(command) == 0
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([
        "stress test deck",
        *(f".include {path}" for path in simulated),
        *sources,
        f"xdut {nodes} {top}",
        ".control",
        "set num_threads=1",
        "tran 10n 4u",
        plan_file.read_text(),
        ".endc",
        ".end",
    ]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return (tmp_path / "stress.txt").read_text()


def run_cell(tmp_path, sources):
    """Drive the test cell's nodes with sources and judge its stress."""
    text = simulate(tmp_path, "stress_cell", [CELL], [CELL], "a b c d", sources)
    return stress.worst(stress.read_results(text))


def test_gate_source_peak_is_found(tmp_path):
    print("stress: gate-source peak of 5 V on a 5.5 V rating")
    found = run_cell(tmp_path, [
        "va a 0 4",
        "vb b 0 pwl(0 4 1u 4 1.5u 3 2u 4)",
        "vc c 0 8",
        "vd d 0 8",
    ])
    assert found.share == pytest.approx(5.0 / 5.5 * 100, abs=0.01)
    assert found.where == ("xdut.xp1", "gs")
    assert found.well == pytest.approx(8.0, abs=1e-3)
    assert found.plates == pytest.approx(1.0, abs=1e-3)
    assert found.forward_startup == pytest.approx(0.0, abs=1e-3)
    assert found.forward_settled == pytest.approx(0.0, abs=1e-3)


def test_source_is_the_terminal_nearer_the_body(tmp_path):
    print("stress: the drain sits at the body, so it counts as the source")
    found = run_cell(tmp_path, [
        "va a 0 6",
        "vb b 0 5.5",
        "vc c 0 1",
        "vd d 0 6",
    ])
    assert found.share == pytest.approx(5.0 / 10.5 * 100, abs=0.01)
    assert found.where == ("xdut.xp1", "ds")


def test_forward_bias_is_reported_not_rated(tmp_path):
    print("stress: a source 0.3 V above its well, all through the run")
    found = run_cell(tmp_path, [
        "va a 0 0",
        "vb b 0 0",
        "vc c 0 2.3",
        "vd d 0 2.0",
    ])
    assert found.forward_startup == pytest.approx(0.3, abs=1e-3)
    assert found.forward_settled == pytest.approx(0.3, abs=1e-3)
    assert found.where == ("xdut.xp1", "gs")
    assert found.share == pytest.approx(2.3 / 5.5 * 100, abs=0.01)


def test_forward_bias_splits_startup_from_settled(tmp_path):
    print("stress: 0.6 V forward at 1 us, 0.15 V in the last microsecond")
    found = run_cell(tmp_path, [
        "va a 0 0",
        "vb b 0 0",
        "vc c 0 pwl(0 2.0 0.5u 2.0 1u 2.6 1.5u 2.0 3.2u 2.0 3.5u 2.15 4u 2.15)",
        "vd d 0 2.0",
    ])
    assert found.forward_startup == pytest.approx(0.6, abs=2e-3)
    assert found.forward_settled == pytest.approx(0.15, abs=2e-3)
    assert found.forward_startup_device == found.forward_settled_device == "xdut.xp1"


def test_forward_bias_on_the_drain_counts(tmp_path):
    print("stress: the drain, not the source, forward-biased by 0.25 V at the end")
    found = run_cell(tmp_path, [
        "va a 0 pwl(0 2.0 3.2u 2.0 3.5u 2.25 4u 2.25)",
        "vb b 0 0",
        "vc c 0 1.0",
        "vd d 0 2.0",
    ])
    assert found.forward_settled == pytest.approx(0.25, abs=2e-3)
    assert found.forward_startup == pytest.approx(0.0, abs=2e-3)


def test_missing_node_fails(tmp_path):
    print("stress: a plan from the schematic on the extracted stack must fail")
    text = simulate(tmp_path, "stress_stack", [STACK, MODELS], [STACK_EXTRACTED, MODELS], "top bottom gate well",
                    ["vtop top 0 6", "vbottom bottom 0 1", "vgate gate 0 3", "vwell well 0 6"])
    with pytest.raises(stress.StressError):
        stress.worst(stress.read_results(text))


def test_plan_from_the_simulated_netlist_passes(tmp_path):
    print("stress: a plan from the extracted stack reads the extracted stack")
    text = simulate(tmp_path, "stress_stack", [STACK_EXTRACTED, MODELS], [STACK_EXTRACTED, MODELS], "top bottom gate well",
                    ["vtop top 0 6", "vbottom bottom 0 1", "vgate gate 0 3", "vwell well 0 6"])
    results = stress.read_results(text)
    found = stress.worst(results)
    assert found.share == pytest.approx(3.0 / 5.5 * 100, abs=0.01)
    assert found.where == ("xdut.x0", "gs")

    # Read the renamed middle net, 3.5 V between the two equal stand-ins
    lower = dict((path, fields) for path, kind, fields in results)["xdut.x1"]
    assert lower["gs"] == pytest.approx(0.5, abs=1e-3)
    assert lower["ds"] == pytest.approx(2.5, abs=1e-3)


LOW = "xdut.xa hvp gs 1.0 gd 1.0 ds 2.0 bs 0.5 fwd 0.1 fwdl 0.05 well 6.0"
HIGH = "xdut.xb mim plates 4.5"
EARLY = "xdut.xc hvn gs 1.0 gd 1.0 ds 2.0 bs 0.5 fwd 0.7 fwdl 0.2"
LATE = "xdut.xd hvn gs 1.0 gd 1.0 ds 2.0 bs 0.5 fwd 0.3 fwdl 0.35"


@pytest.mark.parametrize("order", [[LOW, HIGH], [HIGH, LOW]])
def test_worst_does_not_depend_on_order(order):
    print("stress: the worst of two devices in either order")
    text = "\n".join(["stress", *order, "devices 2"])
    found = stress.worst(stress.read_results(text))
    assert found.share == pytest.approx(90.0)
    assert found.where == ("xdut.xb", "plates")
    assert found.well == 6.0 and found.plates == 4.5
    assert found.forward_startup == pytest.approx(0.1)
    assert found.forward_settled == pytest.approx(0.05)


@pytest.mark.parametrize("order", [[EARLY, LATE], [LATE, EARLY]])
def test_forward_worst_does_not_depend_on_order(order):
    print("stress: the worst start-up and settled forward bias of two devices in either order")
    text = "\n".join(["stress", *order, "devices 2"])
    found = stress.worst(stress.read_results(text))
    assert found.forward_startup == pytest.approx(0.7)
    assert found.forward_startup_device == "xdut.xc"
    assert found.forward_settled == pytest.approx(0.35)
    assert found.forward_settled_device == "xdut.xd"


def test_judge_prints_both_forward_figures(tmp_path, capsys):
    print("stress: the judge prints start-up and settled forward bias in mV")
    results = tmp_path / "stress.txt"
    results.write_text("\n".join(["stress", EARLY, LATE, "devices 2"]) + "\n")
    assert stress.main(["judge", str(results)]) == 0
    printed = capsys.readouterr().out
    assert "forward_startup_mv = 700.0" in printed
    assert "forward_settled_mv = 350.0" in printed


@pytest.mark.parametrize("text", [
    "",
    "stress\nxdut.xa hvp gs 1.0\ndevices 1",
    "stress\nxdut.xa hvp gs 1.0 gd 1.0 ds 2.0 bs 0.5 fwd 0.1 fwdl 0.05 well 6.0",
    "stress\nxdut.xa hvp gs nan gd 1.0 ds 2.0 bs 0.5 fwd 0.1 fwdl 0.05 well 6.0\ndevices 1",
    "stress\nxdut.xa hvp gs 1.0 gd 1.0 ds 2.0 bs 0.5 fwd 0.1 fwdl 0.05 well 6.0\ndevices 2",
    "stress\nxdut.xa zener volts 1.0\ndevices 1",
    "stress\nxdut.xa hvp gs 1.0 gd 1.0 ds 2.0 bs 0.5 fwd 0.1 well 6.0\ndevices 1",
    "stress\nxdut.xa hvp gs 1.0 gd 1.0 ds 2.0 bs 0.5 fwd 0.1 fwdl well 6.0\ndevices 1",
    "stress\nxdut.xa hvp gs 1.0 gd 1.0 ds 2.0 bs 0.5 fwd fwdl well 6.0\ndevices 1",
])
def test_garbled_results_fail(text):
    print("stress: a garbled or cut stress.txt is refused")
    with pytest.raises(stress.StressError):
        stress.read_results(text)


def test_pnp_pairs_are_rated(tmp_path):
    print("stress: a PNP whose collector swings to 2 V with its base at 0 V and emitter at 0.7 V")
    text = simulate(tmp_path, "stress_pnp", [CELL], [CELL], "a b c", [
        "va a 0 pwl(0 0 1u 0 2u 2 3u 0)",
        "vb b 0 0",
        "vc c 0 0.7",
    ])
    found = stress.worst(stress.read_results(text))
    assert found.share == pytest.approx(2.0 / 5.0 * 100, abs=0.01)
    assert found.where == ("xdut.xq1", "cb")
    fields = stress.read_results(text)[0][2]
    assert fields["eb"] == pytest.approx(0.7, abs=1e-3)
    assert fields["ce"] == pytest.approx(1.3, abs=1e-3)


def test_missing_results_fail(tmp_path, capsys):
    print("stress: a missing stress.txt fails")
    assert stress.main(["judge", str(tmp_path / "stress.txt")]) == 1


def test_unknown_device_fails(tmp_path):
    print("stress: a device with no rating stops the plan")
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt top a b\nx1 a b sky130_fd_pr__nokit_device w=1\n.ends\n")
    assert stress.main(["plan", "--top", "top", "--instance", "xdut", "--out", str(tmp_path / "p.inc"), str(cell)]) == 1
