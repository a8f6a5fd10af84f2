import numpy as np
import pytest

from readout.frame_post import figures
from readout.linearity import fit

CURRENTS = np.arange(5e-9, 51e-9, 3e-9)


def line(currents, full_scale=0.45, offset=0.9):
    return offset - full_scale * currents / 50e-9


def test_straight_line_has_its_full_scale_and_no_nonlinearity():
    full_scale, inl = fit(CURRENTS, line(CURRENTS))
    assert full_scale == pytest.approx(0.45, rel=1e-9)
    assert inl == pytest.approx(0, abs=1e-9)


def test_rising_output_gives_negative_full_scale():
    full_scale, _ = fit(CURRENTS, line(CURRENTS, full_scale=-0.3))
    assert full_scale == pytest.approx(-0.3, rel=1e-9)


def test_one_bump_matches_the_least_squares_residual():
    readings = line(CURRENTS)
    bump, index = 4e-3, 5
    readings[index] += bump
    mean = CURRENTS.mean()
    spread = np.sum((CURRENTS - mean) ** 2)
    leverage = 1 / len(CURRENTS) + (CURRENTS[index] - mean) ** 2 / spread
    slope = -0.45 / 50e-9 + bump * (CURRENTS[index] - mean) / spread
    full_scale, inl = fit(CURRENTS, readings)
    assert full_scale == pytest.approx(-slope * 50e-9, rel=1e-9)
    assert inl == pytest.approx(100 * bump * (1 - leverage) / full_scale, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_residual_is_the_larger_of_two_unequal_bumps_in_either_order(order):
    readings = line(CURRENTS)
    readings[4] += 3e-3 * order
    readings[11] -= 6e-3 * order
    _, inl = fit(CURRENTS, readings)
    _, inl_reversed = fit(CURRENTS[::-1], readings[::-1])
    assert inl == pytest.approx(inl_reversed, rel=1e-12)
    assert 100 * 5e-3 / 0.45 < inl < 100 * 6.5e-3 / 0.45


@pytest.mark.parametrize("currents, readings", [
    ([1e-9, 2e-9], [0.1, 0.2]),
    ([1e-9, 2e-9, 3e-9], [0.1, 0.2]),
    ([1e-9, 2e-9, float("nan")], [0.1, 0.2, 0.3]),
    ([1e-9, 2e-9, 3e-9], [0.5, 0.5, 0.5]),
    ([1e-9, 1e-9, 3e-9], [0.1, 0.2, 0.3]),
])
def test_short_garbled_or_flat_input_fails(currents, readings):
    with pytest.raises(ValueError):
        fit(currents, readings)


def write_log(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def frame_lines(readings):
    return [f"current{k} = {CURRENTS[k]:.6e}" for k in range(16)] + [f"reading{k} = {readings[k]:.6e}" for k in range(16)]


def test_frame_log_gives_full_scale_and_nonlinearity(tmp_path):
    log = write_log(tmp_path / "run.log", ["Circuit: frame", *frame_lines(line(CURRENTS, 0.4)), "power_uw = 80"])
    full_scale, inl = figures(log, 16)
    assert full_scale == pytest.approx(0.4, rel=1e-6)
    assert inl == pytest.approx(0, abs=1e-3)


def test_frame_log_with_a_missing_reading_fails(tmp_path):
    lines = [line for line in frame_lines(line(CURRENTS)) if not line.startswith("reading7 ")]
    with pytest.raises(ValueError, match="reading7"):
        figures(write_log(tmp_path / "run.log", lines), 16)


def test_frame_log_with_a_garbled_reading_fails(tmp_path):
    lines = [line.replace("reading3 = ", "reading3 = x") for line in frame_lines(line(CURRENTS))]
    with pytest.raises(ValueError, match="reading3"):
        figures(write_log(tmp_path / "run.log", lines), 16)


def test_frame_log_with_a_repeated_reading_fails(tmp_path):
    lines = frame_lines(line(CURRENTS)) + ["reading3 = 0.5"]
    with pytest.raises(ValueError, match="reading3"):
        figures(write_log(tmp_path / "run.log", lines), 16)


def test_frame_log_without_any_reading_gives_no_figure(tmp_path):
    log = write_log(tmp_path / "run.log", ["start offset (V): 0.0064", "A DET is more than 3 mV from VCOM"])
    assert figures(log, 16) is None
