import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from datasheet import (END, MARGINS_END, MARGINS_START, NOISE_END, NOISE_START, PITCH_END, PITCH_START,  # noqa: E402
                       README_END, README_PITCH_END, README_PITCH_START, README_START, START, by_corner, corner_cell,
                       dimensions, limit_text, markdown, noise_by_source, noise_rst, noise_shares, pitch_markdown,
                       replace, rst, table, values, worst)

CASES = ROOT / "tests" / "cases"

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


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), float("-inf")])
@pytest.mark.parametrize("row", [CEILING, FLOOR, WINDOW])
@pytest.mark.parametrize("order", [1, -1])
def test_a_figure_that_is_not_finite_fails_in_either_order(order, row, bad):
    found = [("tt", 1.0), ("ss_cold", bad)][::order]
    with pytest.raises(ValueError, match="not a finite number"):
        worst(row, found)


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


# Dynamic range label
def _model_run(tmp_path):
    lines = ["model_agreement,tt,0.176,%,schematic", "dynamic_range,tt,60.6,dB,schematic"]
    run = _run(tmp_path, lines)
    (run / "report.json").write_text(json.dumps({"checks": {"spec": {"items": [], "notes": []}}}))
    return run


def test_the_dynamic_range_names_the_schematic_noise_floor(tmp_path):
    lines = {entry["row"]: entry for entry in table("signoff/readout.toml", _model_run(tmp_path), [], "a run", "schematic")}
    assert lines["dynamic_range"]["source"] == "model; noise floor from schematic cells"
    assert lines["dynamic_range"]["extracted"] == "60.6 dB (model; noise floor from schematic cells)"
    assert lines["model_agreement"]["source"] == "model"
    assert lines["model_agreement"]["extracted"] == "0.176 % (model against the extracted core)"
    readme = markdown(list(lines.values()), "a run")
    assert "| 60.6 dB | tt | model; noise floor from schematic cells |" in readme
    assert "extracted core" not in [line for line in readme.splitlines() if "(dynamic_range" in line][0]
    assert "60.6 dB (tt, model; noise floor from schematic cells)" in rst(list(lines.values()), "a run")


# Noise by source
def _noise_run(tmp_path, case, run_log="Circuit: noise\nNo. of Data Rows : 201\n"):
    shutil.copy(CASES / case, tmp_path / "post.log")
    (tmp_path / "run.log").write_text(run_log)
    return tmp_path


def test_noise_sources_are_read_with_their_known_shares(tmp_path):
    figures = noise_by_source(_noise_run(tmp_path, "noise_by_source.log"))
    assert figures["amplifier_electrons"] == 650
    assert figures["integrator_electrons"] == 440
    assert figures["electrons"] == 1000
    assert noise_shares(figures) == pytest.approx(
        {"amplifier": 42.25, "mirror": 30.25, "column": 0.64, "bias": 1.96, "integrator": 19.36, "clamp": 5.29, "output": 0.25},
        rel=1e-9)


def test_noise_table_gives_each_source_its_row(tmp_path):
    text = noise_rst(noise_by_source(_noise_run(tmp_path, "noise_by_source.log")), "a run", "schematic")
    assert text.startswith(NOISE_START) and text.endswith(NOISE_END)
    assert "   * - integrator\n     - 440\n     - 19.4 %" in text
    assert "   * - column\n     - 80\n     - 0.6 %" in text
    assert "   * - total\n     - 1000\n     - 100 %" in text
    assert "Noise at tt from a run, schematic," in text


def test_a_noise_log_without_a_source_fails(tmp_path):
    with pytest.raises(ValueError, match="clamp_electrons was printed 0 times"):
        noise_by_source(_noise_run(tmp_path, "noise_by_source_no_clamp.log"))


def test_a_noise_source_printed_twice_fails(tmp_path):
    run = _noise_run(tmp_path, "noise_by_source.log")
    with (run / "post.log").open("a") as log:
        log.write("mirror_electrons = 550\n")
    with pytest.raises(ValueError, match="mirror_electrons was printed 2 times"):
        noise_by_source(run)


def test_a_noise_line_in_both_logs_counts_twice(tmp_path):
    run = _noise_run(tmp_path, "noise_by_source.log", run_log="electrons = 1000\n")
    with pytest.raises(ValueError, match="electrons was printed 2 times"):
        noise_by_source(run)


@pytest.mark.parametrize("text", ["nan", "inf", "-30", "abc"])
def test_a_garbled_noise_figure_fails(tmp_path, text):
    run = _noise_run(tmp_path, "noise_by_source.log")
    (run / "post.log").write_text((run / "post.log").read_text().replace("bias_electrons = 140", f"bias_electrons = {text}"))
    with pytest.raises(ValueError, match="bias_electrons"):
        noise_by_source(run)


@pytest.mark.parametrize("line, wrong", [("output_electrons = 50", "output_electrons = 100"),
                                         ("electrons = 1000", "electrons = 2000")])
def test_sources_that_do_not_add_up_to_the_total_fail(tmp_path, line, wrong):
    run = _noise_run(tmp_path, "noise_by_source.log")
    text = (run / "post.log").read_text().replace(f"\n{line}\n", f"\n{wrong}\n")
    (run / "post.log").write_text(text)
    with pytest.raises(ValueError, match="add up"):
        noise_by_source(run)


def test_a_noise_run_without_logs_fails(tmp_path):
    with pytest.raises(ValueError, match="no run.log"):
        noise_by_source(tmp_path)


# Generated sections
@pytest.mark.parametrize("path, start, end", [("doc/datasheet.rst", START, END),
                                              ("doc/datasheet.rst", MARGINS_START, MARGINS_END),
                                              ("doc/datasheet.rst", NOISE_START, NOISE_END),
                                              ("doc/datasheet.rst", PITCH_START, PITCH_END),
                                              ("README.md", README_START, README_END),
                                              ("README.md", README_PITCH_START, README_PITCH_END)])
def test_each_generated_section_has_one_pair_of_markers(path, start, end):
    text = (ROOT / path).read_text()
    assert replace(text, start, end, start + "written here" + end, path).count("written here") == 1


def test_a_missing_marker_fails():
    with pytest.raises(ValueError, match="exactly one"):
        replace("text without markers", NOISE_START, NOISE_END, "", "a file")


# Drawn dimensions
def draw_cells(folder, array=True):
    """A column of known size: a 30 um pixel whose ring implant reaches 0.125 um past its edges."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    metal, implant = layout.layer(68, 20), layout.layer(94, 20)
    sizes = {"pixel": (30, 30), "column_half": (60, 34.5), "integrator": (60, 97.32)}
    cells = {}
    for name, (width, height) in sizes.items():
        cells[name] = layout.create_cell(name)
        cells[name].shapes(metal).insert(db.DBox(0, 0, width, height))
        cells[name].shapes(implant).insert(db.DBox(-0.125, -0.125, width + 0.125, height + 0.125))
    column = layout.create_cell("column_core")
    column.insert(db.DCellInstArray(cells["integrator"].cell_index(), db.DTrans(0, 0)))
    column.insert(db.DCellInstArray(cells["column_half"].cell_index(), db.DTrans(0, 97.32)))
    for k in range(16):
        column.insert(db.DCellInstArray(cells["pixel"].cell_index(), db.DTrans(0, 131.82 + 30 * k)))
    layout.write(str(folder / "column_core.gds"))
    if array:
        layout.rename_cell(column.cell_index(), "column_array")
        layout.write(str(folder / "column_array.gds"))
    return folder / "column_core.gds"


def test_dimensions_leave_the_implants_out(tmp_path):
    found = dimensions(draw_cells(tmp_path))
    assert found["pixel"] == (30, 30)
    assert found["column_core"] == (60, 611.82)
    assert "| column circuits: column half and integrator | 60 um | 131.82 um |" in pitch_markdown(found, "a run")


def test_dimensions_without_the_check_cell_fail(tmp_path):
    with pytest.raises(Exception):
        dimensions(draw_cells(tmp_path, array=False))
