"""Tests of the load sweep's reading and its lowest regulated load"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import load_sweep  # noqa: E402


def line(corner, load_ua, vout, regulated):
    """One output line of signoff sim for a load sweep run."""
    ohm = load_sweep.load_ohm(load_ua)
    return (f"loadsweep {corner} load_ohm={ohm!r}: load_ua={vout / ohm * 1e6:.5g}, vout_v={vout}, "
            f"vout_error_mv={1000 * (vout - 8):.4g}, drift_mv=0.2, fclk_mhz=9.5, period_spread_pct=1.1, "
            f"regulated={regulated}")


def test_lowest_stops_at_first_miss():
    points = {10: {"regulated": 1.0}, 9: {"regulated": 1.0}, 8: {"regulated": 0.0}, 7: {"regulated": 1.0}}
    assert load_sweep.lowest_regulated(points) == 9


def test_lowest_ignores_order():
    forward = {10: {"regulated": 1.0}, 6: {"regulated": 1.0}, 4: {"regulated": 0.0}}
    backward = dict(reversed(list(forward.items())))
    assert load_sweep.lowest_regulated(forward) == 6
    assert load_sweep.lowest_regulated(backward) == 6


def test_run_without_figures_counts_as_miss():
    points = {10: {"regulated": 1.0}, 9: "ngspice: Error: argument out of range for divide", 8: {"regulated": 1.0}}
    assert load_sweep.lowest_regulated(points) == 10


def test_heaviest_miss_gives_none():
    assert load_sweep.lowest_regulated({10: {"regulated": 0.0}, 9: {"regulated": 1.0}}) is None


def test_no_points_fails():
    with pytest.raises(ValueError):
        load_sweep.lowest_regulated({})


def test_band_edge_interpolates_the_error():
    points = {10: {"regulated": 1.0, "vout_error_mv": 40.0}, 9: {"regulated": 0.0, "vout_error_mv": 160.0}}
    assert load_sweep.band_edge(points) == pytest.approx(9.5)


def test_band_edge_follows_a_low_output():
    points = {10: {"regulated": 1.0, "vout_error_mv": -20.0}, 8: {"regulated": 0.0, "vout_error_mv": -120.0}}
    assert load_sweep.band_edge(points) == pytest.approx(8.4)


def test_band_edge_needs_a_band_miss():
    clock_miss = {10: {"regulated": 1.0, "vout_error_mv": 10.0}, 9: {"regulated": 0.0, "vout_error_mv": 50.0}}
    no_figures = {10: {"regulated": 1.0, "vout_error_mv": 10.0}, 9: "ngspice: Error"}
    assert load_sweep.band_edge(clock_miss) is None
    assert load_sweep.band_edge(no_figures) is None


def test_parse_reads_every_corner_and_load():
    text = "\n".join([
        line("tt", 10, 8.004, 1),
        line("tt", 8, 8.105, 0),
        line("ff_hot", 0, 8.6, 0),
        "loadsweep ss_cold load_ohm=1000000.0: ngspice: Error: argument out of range for divide; see run.log",
        "Not a sign-off.",
    ])
    results = load_sweep.parse(text)
    assert results["tt"][10]["regulated"] == 1.0
    assert results["tt"][8]["vout_error_mv"] == pytest.approx(105)
    assert results["ff_hot"][0]["vout_v"] == pytest.approx(8.6)
    assert isinstance(results["ss_cold"][8], str)


def test_parse_refuses_an_unknown_load():
    with pytest.raises(ValueError):
        load_sweep.parse("loadsweep tt load_ohm=123.0: regulated=1")


def test_parse_refuses_a_garbled_flag():
    with pytest.raises(ValueError):
        load_sweep.parse(line("tt", 10, 8.0, 0.5))
