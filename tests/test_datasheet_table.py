"""Tests of the datasheet table's reader and worst-case pick."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet_table  # noqa: E402


def write_values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_worst_seed_of_each_corner_in_both_orders(tmp_path):
    for order in ([3.0, 7.0], [7.0, 3.0]):
        lines = [f"trim_step,ss_cold sample {index},{value},mV,schematic" for index, value in enumerate(order)]
        values = datasheet_table.read_values(write_values(tmp_path, lines))
        assert datasheet_table.worst(values[("trim_step", "ss_cold")], {"max": 50}) == 7.0
        assert datasheet_table.worst(values[("trim_step", "ss_cold")], {"min": 30}) == 3.0


def test_margin_sign():
    assert datasheet_table.margin(40.0, {"max": 50}) == 10.0
    assert datasheet_table.margin(60.0, {"max": 50}) == -10.0
    assert datasheet_table.margin(66.8, {"min": 30}) == pytest.approx(36.8)


def test_tt_is_not_taken_for_another_corner(tmp_path):
    values = datasheet_table.read_values(write_values(tmp_path, ["ripple,ff_hot,0.139,mV,schematic"]))
    assert ("ripple", "ff_hot") in values and ("ripple", "tt") not in values


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet_table.read_values(tmp_path / "absent.csv")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError):
        datasheet_table.read_values(write_values(tmp_path, ["ripple,tt,0.08x,mV,schematic"]))


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(ValueError):
        datasheet_table.read_values(write_values(tmp_path, ["ripple,nokit_corner,0.08,mV,schematic"]))


def test_rows_of_several_configurations_carry_their_names(tmp_path):
    limits = tmp_path / "nokit_limits.toml"
    limits.write_text('[[spec]]\nname = "ratings"\nfigure = "stress.stress_pct"\nmax = 100\nunit = "%"\n')
    configs = []
    for name in ("first", "second"):
        config = tmp_path / f"{name}.toml"
        config.write_text(f'include = "{limits}"\n')
        configs.append((str(config), {("ratings", "tt"): [90.0]}))
    text = datasheet_table.table(configs, "a test run")
    assert "* - first: ratings" in text and "* - second: ratings" in text
    assert "* - ratings" in datasheet_table.table(configs[:1], "a test run")
