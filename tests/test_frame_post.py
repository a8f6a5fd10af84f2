import pytest

from readout.frame_post import figures

# The core bench's order: 5, 50, 20 and 35 nA
CURRENTS = [5e-9, 50e-9, 20e-9, 35e-9]


def line(current, full_scale=0.45, dark=0.9):
    return dark - full_scale * current / 50e-9


def write_log(path, currents, readings, extra=()):
    lines = ["Circuit: core", "start_error_mv = 12.5", *extra]
    lines += [f"current{k} = {value:.6e}" for k, value in enumerate(currents)]
    lines += [f"reading{k} = {value:.6e}" for k, value in enumerate(readings)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_four_readings_on_a_line_give_their_full_scale(tmp_path):
    log = write_log(tmp_path / "run.log", CURRENTS, [line(current, 0.4) for current in CURRENTS])
    full_scale, inl = figures(log, 4)
    assert full_scale == pytest.approx(0.4, rel=1e-6)
    assert inl == pytest.approx(0, abs=1e-4)


def test_one_bent_reading_gives_the_least_squares_residual(tmp_path):
    # A 3 mV drop at 20 nA: the least-squares line through the four points leaves 2.1 mV there
    readings = [line(current) for current in CURRENTS]
    readings[2] -= 3e-3
    full_scale, inl = figures(write_log(tmp_path / "run.log", CURRENTS, readings), 4)
    assert full_scale == pytest.approx(0.449, rel=1e-6)
    assert inl == pytest.approx(100 * 2.1e-3 / 0.449, rel=1e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_the_larger_of_two_unequal_bends_wins_in_either_order(tmp_path, order):
    readings = [line(current) for current in CURRENTS]
    readings[0] += 1e-3 * order
    readings[3] -= 4e-3 * order
    _, inl = figures(write_log(tmp_path / "a.log", CURRENTS, readings), 4)
    _, reversed_inl = figures(write_log(tmp_path / "b.log", CURRENTS[::-1], readings[::-1]), 4)
    assert inl == pytest.approx(reversed_inl, rel=1e-9)
    assert 100 * 2e-3 / 0.45 < inl < 100 * 4e-3 / 0.45


def test_sixteen_readings_are_read_too(tmp_path):
    currents = [(5 + 3 * k) * 1e-9 for k in range(16)]
    log = write_log(tmp_path / "run.log", currents, [line(current, 0.47) for current in currents])
    assert figures(log, 16)[0] == pytest.approx(0.47, rel=1e-6)


def test_a_missing_reading_fails(tmp_path):
    readings = [line(current) for current in CURRENTS]
    log = write_log(tmp_path / "run.log", CURRENTS, readings[:3])
    with pytest.raises(ValueError, match="reading3"):
        figures(log, 4)


def test_a_last_pair_missing_fails(tmp_path):
    readings = [line(current) for current in CURRENTS]
    log = write_log(tmp_path / "run.log", CURRENTS[:3], readings[:3])
    with pytest.raises(ValueError, match="current3"):
        figures(log, 4)


def test_a_pair_beyond_the_count_fails(tmp_path):
    readings = [line(current) for current in CURRENTS]
    log = write_log(tmp_path / "run.log", CURRENTS, readings)
    with pytest.raises(ValueError, match="beyond"):
        figures(log, 3)


def test_a_gap_in_the_numbering_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("current0 = 5e-9\nreading0 = 0.85\ncurrent1 = 5e-8\nreading1 = 0.4\n"
                   "current3 = 3.5e-8\nreading3 = 0.55\n")
    with pytest.raises(ValueError, match="current2"):
        figures(log, 4)


def test_a_garbled_reading_fails(tmp_path):
    log = write_log(tmp_path / "run.log", CURRENTS, [line(current) for current in CURRENTS])
    log.write_text(log.read_text().replace("reading2 = ", "reading2 = nan"))
    with pytest.raises(ValueError, match="reading2"):
        figures(log, 4)


def test_a_reading_printed_twice_fails(tmp_path):
    log = write_log(tmp_path / "run.log", CURRENTS, [line(current) for current in CURRENTS], ["reading1 = 0.5"])
    with pytest.raises(ValueError, match="reading1"):
        figures(log, 4)


def test_two_readings_are_too_few(tmp_path):
    log = write_log(tmp_path / "run.log", CURRENTS[:2], [line(current) for current in CURRENTS[:2]])
    with pytest.raises(ValueError, match="three"):
        figures(log, 2)


def test_a_log_without_readings_gives_no_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("start_error_mv = 95.1\nA DET is not settled near VCOM before the first integration\n")
    assert figures(log, 4) is None


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        figures(tmp_path / "run.log", 4)
