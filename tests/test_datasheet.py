import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

from datasheet import by_corner, corner_cell, limit_text, values, worst  # noqa: E402

CEILING = {"name": "settling", "max": 2, "unit": "mV"}
FLOOR = {"name": "loop_stability", "min": 45, "unit": "deg"}
WINDOW = {"name": "bias_spread", "min": -40, "max": 40, "unit": "mV"}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_under_a_ceiling_is_the_largest_in_either_order(order):
    found = [("tt", 0.5), ("ss_cold", 1.5)][::order]
    assert worst(CEILING, found) == (1.5, "ss_cold", pytest.approx(0.5))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_a_floor_is_the_smallest_in_either_order(order):
    found = [("tt", 53.0), ("ss_cold", 45.8)][::order]
    assert worst(FLOOR, found) == (45.8, "ss_cold", pytest.approx(0.8))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_a_window_is_the_nearer_edge_in_either_order(order):
    found = [("tt", -6.3), ("tt", 10.4)][::order]
    assert worst(WINDOW, found) == (10.4, "tt", pytest.approx(29.6))


def test_a_missed_limit_has_a_negative_margin():
    assert worst(CEILING, [("tt", 3.0)])[2] == pytest.approx(-1.0)


def test_a_row_without_figures_fails():
    with pytest.raises(ValueError):
        worst(CEILING, [])


def test_limits_read_as_words():
    assert limit_text(WINDOW) == "at least -40 and at most 40 mV"


def test_values_are_read_per_row(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\ninl,tt,0.28,%,schematic\ninl,ss_cold,0.37,%,schematic\n")
    assert values(tmp_path) == {"inl": [("tt", 0.28), ("ss_cold", 0.37)]}


def test_a_garbled_value_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ninl,tt,abc,%,schematic\n")
    with pytest.raises(ValueError):
        values(tmp_path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        values(tmp_path)


def _run(tmp_path, lines):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return tmp_path


@pytest.mark.parametrize("order", [1, -1])
def test_each_corner_shows_its_own_worst_in_either_order(tmp_path, order):
    lines = ["loop_stability,ss_cold vcom=0.7,52.0,deg,schematic", "loop_stability,ss_cold vcom=1.0,47.5,deg,schematic",
             "loop_stability,tt vcom=1.0,55.0,deg,schematic", "loop_stability,ff_hot vcom=0.7,58.0,deg,schematic"]
    found = dict((row["name"], cells) for row, cells in by_corner("signoff/readout.toml", _run(tmp_path, lines[::order])))
    assert found["loop_stability"]["ss_cold"] == (47.5, "ss_cold vcom=1.0")
    assert found["loop_stability"]["tt"] == (55.0, "tt vcom=1.0")
    assert found["loop_stability"]["ff_hot"] == (58.0, "ff_hot vcom=0.7")


def test_a_corner_that_was_not_run_says_so(tmp_path):
    lines = ["loop_stability,tt vcom=1.0,55.0,deg,schematic"]
    found = dict((row["name"], cells) for row, cells in by_corner("signoff/readout.toml", _run(tmp_path, lines)))
    assert found["loop_stability"]["ss_cold"] is None
    assert corner_cell(FLOOR, None) == "not run"


def test_a_corner_cell_keeps_its_condition():
    assert corner_cell(FLOOR, (47.5, "ss_cold vcom=1.0")) == "47.5 deg (vcom=1.0)"
    assert corner_cell(CEILING, (0.04, "tt")) == "0.04 mV"


def test_a_corner_outside_the_rows_own_is_not_called_missing(tmp_path):
    lines = ["loop_mismatch,ss_cold vcom=1.0 sample 1,53.0,deg,schematic"]
    found = dict((row["name"], cells) for row, cells in by_corner("signoff/readout.toml", _run(tmp_path, lines)))
    assert found["loop_mismatch"]["ss_cold"] == (53.0, "ss_cold vcom=1.0 sample 1")
    assert corner_cell(FLOOR, found["loop_mismatch"]["tt"]) == "not a corner of the row"
