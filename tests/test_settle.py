"""Tests of the settling measure at the search's decisions"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import settle  # noqa: E402


def exponential(end, step, tau, times):
    return [end + step * math.exp(-time / tau) for time in times]


def test_first_order_settling_known_answer():
    print("settle: an exponential approach gives its own remaining distance")
    times = (16e-6, 24e-6, 32e-6)
    rising = exponential(8.0, -0.3, 8e-6, times)
    assert settle.distance(*rising) == pytest.approx(0.3 * math.exp(-4), rel=1e-6)

    # The same approach from above reads the same distance
    falling = exponential(8.0, 0.3, 8e-6, times)
    assert settle.distance(*falling) == pytest.approx(0.3 * math.exp(-4), rel=1e-6)

    # A time constant twice as long leaves exp(2) times as far
    slower = exponential(8.0, -0.3, 16e-6, times)
    assert settle.distance(*slower) == pytest.approx(0.3 * math.exp(-2), rel=1e-6)


def test_reversal_is_bounded_by_the_last_move():
    print("settle: ringing about the end value reads the last move")
    assert settle.distance(8.004, 7.999, 8.0025) == pytest.approx(3.5e-3)
    assert settle.distance(8.0, 8.0, 8.0) == 0.0


def test_moves_within_the_wander_read_the_larger_move():
    print("settle: moves within the wander of the averages read the larger one")
    assert settle.distance(8.04279, 8.04294, 8.04315) == pytest.approx(0.21e-3)
    assert settle.distance(8.04315, 8.04294, 8.04279) == pytest.approx(0.21e-3)
    assert settle.distance(8.0, 8.0009, 8.0011) == pytest.approx(0.9e-3)


def test_moves_beyond_the_wander_keep_their_shape():
    print("settle: moves just beyond the wander are extrapolated or fail")
    # 1.4 mV and then 0.7 mV: a ratio of one half leaves 0.7 mV more to go
    assert settle.distance(8.0, 8.0014, 8.0021) == pytest.approx(0.7e-3)
    # The power-up run at ss_cold of 53bf52b: 0.23 mV and then 1.01 mV does not shrink
    with pytest.raises(settle.SettleError):
        settle.distance(7.70674, 7.70697, 7.70798)


@pytest.mark.parametrize("averages", [(7.90, 7.95, 8.00), (7.95, 7.95, 7.96), (8.00, 7.99, 7.97)])
def test_output_that_does_not_settle_fails(averages):
    print("settle: a move that does not shrink fails")
    with pytest.raises(settle.SettleError):
        settle.distance(*averages)


def test_worst_point_in_both_orders(tmp_path, capsys):
    print("settle: the worst of two unequal points, in both orders")
    near = "settle bit4 3.85e-05 7.99 7.995 7.9975"
    far = "settle bit3 7.15e-05 7.90 7.95 7.975"
    for lines in ((near, far), (far, near)):
        path = tmp_path / "settle.txt"
        path.write_text("\n".join(("settle",) + lines) + "\n")
        assert settle.judge(path, "decision_settle_mv", 2) == pytest.approx(25.0)
        assert "decision_settle_mv = 25.0000" in capsys.readouterr().out


@pytest.mark.parametrize("text, count", [
    ("settle\nsettle bit4 3.85e-05 7.99 7.995\n", 1),
    ("settle\nsettle bit4 3.85e-05 7.99 7.995 seven\n", 1),
    ("settle\nstress bit4 3.85e-05 7.99 7.995 7.9975\n", 1),
    ("settle\nsettle bit4 3.85e-05 7.99 7.995 nan\n", 1),
    ("settle bit4 3.85e-05 7.99 7.995 7.9975\n", 1),
    ("settle\n", 1),
    ("", 1),
    ("settle\nsettle bit4 3.85e-05 7.99 7.995 7.9975\n", 5),
])
def test_missing_or_garbled_results_fail(tmp_path, text, count):
    print("settle: a missing, garbled or short result fails")
    path = tmp_path / "settle.txt"
    path.write_text(text)
    assert settle.main([str(path), "--figure", "decision_settle_mv", "--count", str(count)]) == 1


def test_missing_file_fails(tmp_path):
    print("settle: a missing result file fails")
    assert settle.main([str(tmp_path / "none.txt"), "--figure", "start_settle_mv", "--count", "1"]) == 1
