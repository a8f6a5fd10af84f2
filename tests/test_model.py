import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from readout import model_bench
from readout.model import (Model, agreement, alternating, fit_chain, fit_integration, fit_lag, fit_mirror,
                           fit_previous_row, linearity, readings_in_order, row_charge)
from test_noise_post import write_bench

CASES = Path(__file__).parent / "cases"
FIT_CURRENTS = np.array([3, 7, 13, 22, 36, 55]) * 1e-9


def ideal(**changes):
    """Gain of ten into 2 pF and a chain of gain one: 50 nA takes 1 pC and reads 0.5 V under the dark level."""
    terms = dict(mirror_gain=10.0, mirror_slope=0.0, shunt_current=0.0, capacitance=2e-12, capacitance_coefficient=0.0,
                 row_charge={"schematic": 0.0, "drawn": 0.0}, follower_lag=0.0, dark_level=0.72,
                 chain=(1.0, 0.0, 0.0), clamp_step=0.0, previous_share=0.0)
    return Model(**(terms | changes))


def realistic():
    return ideal(mirror_gain=9.976, mirror_slope=-0.0004, shunt_current=0.24e-9, capacitance=2.12e-12,
                 capacitance_coefficient=0.017, row_charge={"schematic": 1.7e-15, "drawn": 4.3e-15}, follower_lag=8e-9, dark_level=0.724,
                 chain=(0.955, 0.009, -0.014), clamp_step=-1.4e-3, previous_share=1.5e-4)


# Known answers. Charges are compared in fC and capacitances in pF, since approx's absolute tolerance of 1e-12
# would swamp them in C and F.

def test_an_ideal_column_reads_its_full_scale():
    model = ideal()
    assert model.reading(50e-9) == pytest.approx(0.22, abs=1e-12)
    assert model.reading(5e-9) == pytest.approx(0.67, abs=1e-12)
    assert 1e15 * model.column_charge(50e-9) == pytest.approx(1000)
    assert 1e15 * model.column_charge(5e-9) == pytest.approx(100)


def test_each_term_moves_the_reading_its_own_way():
    base = ideal().reading(50e-9)
    # 2 fC more on 2 pF is 1 mV lower, on the schematic pixel alone, and 3 fC on a drawn one 1.5 mV
    assert ideal(row_charge={"schematic": 2e-15, "drawn": 0.0}).reading(50e-9) == pytest.approx(base - 1e-3)
    assert ideal(row_charge={"schematic": 2e-15, "drawn": 0.0}).reading(50e-9, "drawn") == pytest.approx(base)
    assert ideal(row_charge={"schematic": 0.0, "drawn": 3e-15}).reading(50e-9, "drawn") == pytest.approx(base - 1.5e-3)
    assert ideal(row_charge={"schematic": 0.0, "drawn": 3e-15}).reading(50e-9) == pytest.approx(base)
    # INT falls at 0.25 V/us at 50 nA, so a 10 ns lag adds 2.5 mV of signal
    assert ideal(follower_lag=10e-9).reading(50e-9) == pytest.approx(base - 2.5e-3)
    assert ideal(chain=(0.9, 0.0, 0.0)).reading(50e-9) == pytest.approx(0.72 - 0.45)
    # A slope of 0.01 per e-fold lowers the gain at 5 nA by 2.3%, and 0.5 nA lost in the shunt by 10%
    assert ideal(mirror_slope=0.01).gain(5e-9) == pytest.approx(10 * (1 + 0.01 * np.log(0.1)))
    assert ideal(shunt_current=0.5e-9).gain(5e-9) == pytest.approx(9.0)
    assert ideal(shunt_current=0.5e-9).gain(50e-9) == pytest.approx(9.9)
    # 1 pC on 2 pF is 0.5 V at a constant capacitance, and 0.4881 V where it grows by 10% a volt
    assert ideal(capacitance_coefficient=0.1).int_step(50e-9) == pytest.approx(2 * 0.5 / (1 + np.sqrt(1.1)))
    assert ideal(chain=(1.0, 0.1, 0.0)).transfer(0.5) == pytest.approx(0.525)


def test_a_thousand_to_one_is_sixty_decibels():
    full_scale = 50e-9 * 2e-6 / 1.602176634e-19
    assert ideal(noise_electrons=full_scale / 1000).dynamic_range_db() == pytest.approx(60, abs=1e-9)
    with pytest.raises(ValueError, match="noise floor"):
        ideal().dynamic_range_db()


# Fits

def test_the_fits_recover_a_known_model():
    truth = realistic()
    charges = truth.column_charge(FIT_CURRENTS)
    gain, slope, shunt = fit_mirror(FIT_CURRENTS, charges)
    assert (gain, slope, 1e9 * shunt) == pytest.approx((9.976, -0.0004, 0.24), rel=1e-5)

    steps = truth.int_step(FIT_CURRENTS, "schematic")
    capacitance, coefficient, charge = fit_integration(charges, steps)
    assert 1e12 * capacitance == pytest.approx(2.12, rel=1e-9)
    assert coefficient == pytest.approx(0.017, rel=1e-6)
    assert 1e15 * charge == pytest.approx(1.7, rel=1e-6)
    drawn = truth.int_step(FIT_CURRENTS, "drawn")
    assert 1e15 * row_charge(capacitance, coefficient, charges, drawn) == pytest.approx(4.3, rel=1e-6)

    levels = np.linspace(0, 0.6, 8)
    dark, chain = fit_chain(levels, truth.dark_level - truth.transfer(levels))
    assert dark == pytest.approx(0.724, abs=1e-9)
    assert chain == pytest.approx((0.955, 0.009, -0.014), abs=1e-7)

    start = ideal(mirror_gain=gain, mirror_slope=slope, shunt_current=shunt, capacitance=capacitance,
                  capacitance_coefficient=coefficient, row_charge=truth.row_charge, dark_level=dark, chain=chain)
    holds = truth.reading(FIT_CURRENTS)
    assert 1e9 * fit_lag(start, FIT_CURRENTS, steps, holds) == pytest.approx(8, rel=1e-4)


class SyntheticBench:
    """Block runs of a known model, as model_bench.Bench hands them to the fit."""

    def __init__(self, truth):
        self.truth = truth
        self.starts = [(2.0, 0.0)]

    def mirror(self):
        rows = {"currents": FIT_CURRENTS, "charges": self.truth.column_charge(FIT_CURRENTS)}
        for kind in ("schematic", "drawn"):
            rows[f"{kind}_steps"] = self.truth.int_step(FIT_CURRENTS, kind)
            rows[f"{kind}_holds"] = self.truth.reading(FIT_CURRENTS, kind)
        return rows

    def chain(self):
        levels = np.linspace(0, 0.6, 8)
        return levels, self.truth.dark_level - self.truth.transfer(levels), self.truth.clamp_step

    def previous_row(self):
        pixels, kinds = [2, 1, 0, 1], ["drawn"] * 4
        currents = np.array([5, 5, 50, 5]) * 1e-9
        readings = readings_in_order(self.truth, currents, kinds, (27.5e-9, "schematic"))
        return pixels, kinds, currents, readings

    def noise(self, gain, capacitance):
        return 300.0, 500.0, 583.1


def test_the_bench_fit_returns_the_model_that_made_its_runs():
    truth = realistic()
    found, _, noise = model_bench.fit(SyntheticBench(truth))
    currents = np.linspace(5e-9, 50e-9, 10)
    assert np.max(np.abs(found.reading(currents, "drawn") - truth.reading(currents, "drawn"))) < 1e-6
    assert 1e9 * found.follower_lag == pytest.approx(8, rel=1e-3)
    assert found.previous_share == pytest.approx(1.5e-4, rel=1e-3)
    assert found.noise_electrons == noise[2]


# Agreement with the transistors

CURRENTS = np.array([5, 50, 9.5, 45.5, 16.5, 39, 25, 30.5]) * 1e-9
KINDS = ("drawn", "schematic") * 4
LEAD_IN = (27.5e-9, "schematic")


@pytest.mark.parametrize("order", [1, -1])
def test_the_larger_of_two_unequal_misses_wins_in_either_order(order):
    model = ideal()
    readings = model.reading(CURRENTS)
    readings[0] += 2e-3 * order
    readings[5] -= 3e-3 * order
    error, full_scale, differences = agreement(model, CURRENTS, KINDS, readings, LEAD_IN)
    flipped, _, _ = agreement(model, CURRENTS[::-1], KINDS[::-1], readings[::-1], LEAD_IN)
    assert error == pytest.approx(flipped, rel=1e-12)
    assert error == pytest.approx(100 * 3e-3 / full_scale, rel=1e-9)
    assert differences[5] == pytest.approx(3e-3 * order)
    assert 0.49 < full_scale < 0.51


def test_the_share_is_of_the_transistors_full_scale():
    model = ideal()
    # Transistors with half the model's gain: 50 nA reads 0.25 V under the dark level, not 0.5 V
    readings = 0.72 - 0.5 * (0.72 - model.reading(CURRENTS))
    error, full_scale, _ = agreement(model, CURRENTS, KINDS, readings, LEAD_IN)
    assert full_scale == pytest.approx(0.25)
    assert error == pytest.approx(100 * 0.25 / 0.25)


def test_a_reading_without_its_pixel_kind_fails():
    with pytest.raises(ValueError, match="pixel kind"):
        agreement(ideal(), CURRENTS, KINDS[:-1], ideal().reading(CURRENTS), LEAD_IN)
    with pytest.raises(ValueError, match="pixel kind"):
        agreement(ideal(), CURRENTS, ("drawn", "extracted") * 4, ideal().reading(CURRENTS), LEAD_IN)
    with pytest.raises(ValueError, match="pixel kind"):
        agreement(ideal(), CURRENTS, KINDS, ideal().reading(CURRENTS), (27.5e-9, "extracted"))


def test_a_bent_chain_shows_as_nonlinearity():
    currents = np.linspace(5e-9, 50e-9, 46)
    _, full_scale, inl, _ = linearity(ideal(), currents)
    assert full_scale == pytest.approx(0.5)
    assert inl == pytest.approx(0, abs=1e-9)
    _, _, bent, _ = linearity(ideal(chain=(1.0, 0.1, 0.0)), currents)
    assert 0.5 < bent < 2


# Logs and decks

def test_a_chain_log_gives_its_rows():
    text = (CASES / "model_chain.log").read_text()
    model_bench.check_log(text, "case")
    values = model_bench.read_figures(text, "chain_")
    assert values["chain_hold1"] == [0.642966]
    assert values["chain_start_error_mv"] == [1.8044]


def test_a_failed_measure_fails_the_run():
    with pytest.raises(model_bench.SimulationError, match="out of interval"):
        model_bench.check_log((CASES / "model_failed_measure.log").read_text(), "case")


@pytest.mark.parametrize("line", ["Warning : voltage source vrst has non-increasing PWL time points.",
                                  "Error: no such vector v(xcore.xintegrator_int)",
                                  "doAnalyses: TRAN:  Timestep too small; time = 3e-06"])
def test_any_ngspice_complaint_fails_the_run(line):
    with pytest.raises(model_bench.SimulationError):
        model_bench.check_log(f"Circuit: model\n{line}\nmirror_charge0 = 1e-13\n", "case")


def test_a_garbled_or_missing_figure_fails():
    with pytest.raises(model_bench.SimulationError, match="not a number"):
        model_bench.read_figures("chain_hold0 = 0.7x2\n", "chain_")
    with pytest.raises(model_bench.SimulationError, match="nan"):
        model_bench.read_figures("chain_hold0 = nan\n", "chain_")
    with pytest.raises(model_bench.SimulationError, match="no chain_"):
        model_bench.read_figures("mirror_hold0 = 0.7\n", "chain_")
    values = model_bench.read_figures((CASES / "model_chain.log").read_text(), "chain_")
    del values["chain_hold2"]
    with pytest.raises(ValueError, match="chain_hold2"):
        model_bench.series(values, "chain_hold", 3)


def test_a_deck_field_left_empty_fails(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text('Title\n.include "@HEADER@"\n.include "@NETLIST@"\n')
    with pytest.raises(model_bench.SimulationError, match="NETLIST"):
        model_bench.render(template, {"HEADER": "/x/header.spice"})


def test_the_chain_sources_move_forward_in_time():
    sources = model_bench.chain_sources(model_bench.CHAIN_STEPS)
    for key in ("VRST_PWL", "RESET_PWL", "SAMPLE_PWL"):
        times = [float(value) for value in re.findall(r"(\S+)n \S+", sources[key])]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), key
    assert sources["ROWS"] == len(model_bench.CHAIN_STEPS)


def test_a_saved_model_round_trips_and_a_missing_term_fails(tmp_path):
    saved = realistic().to_dict()
    again = Model.from_dict(json.loads(json.dumps(saved)))
    assert again.reading(20e-9, "drawn") == pytest.approx(realistic().reading(20e-9, "drawn"))
    del saved["capacitance"]
    with pytest.raises(TypeError):
        Model.from_dict(saved)
    saved = realistic().to_dict() | {"row_charge": {"schematic": 1e-15}}
    with pytest.raises(ValueError, match="row charges"):
        Model.from_dict(saved)


class SpectraBench(model_bench.Bench):
    """The noise run's files written by hand, as the noise post-processing's tests write them."""

    def __init__(self, folder):
        folder.mkdir(exist_ok=True)
        for name in ("header.spice", "cells.spice"):
            (folder / name).write_text("* stand-in\n")
        super().__init__(folder, folder / "header.spice", folder / "cells.spice", log=lambda line: None)

    def run(self, name, extra, prefix, folder=None):
        folder.mkdir()
        write_bench(folder)


def test_the_noise_is_referred_by_the_fitted_gain_and_capacitance(tmp_path):
    bench = SpectraBench(tmp_path / "run")
    pixel, chain, total = bench.noise(9.9, 2.2e-12)
    plain = model_bench.noise_figures(tmp_path / "run" / "model_noise")
    assert pixel == pytest.approx(plain[0] * 10 / 9.9, rel=1e-9)
    assert chain == pytest.approx(plain[1] * 10 / 9.9 * 1.1, rel=1e-6)
    assert total == pytest.approx(np.hypot(pixel, chain))


# The previous row

def test_a_row_carries_its_share_of_the_previous_rows_fall():
    model = ideal(previous_share=0.01)
    # INT falls 0.05 V at 5 nA and 0.5 V at 50 nA, so 1% of the 0.45 V between them is 4.5 mV
    assert model.reading(5e-9, "drawn", 50e-9, "drawn") == pytest.approx(0.67 - 4.5e-3, abs=1e-12)
    assert model.reading(50e-9, "drawn", 5e-9, "schematic") == pytest.approx(0.22 + 4.5e-3, abs=1e-12)
    assert model.reading(5e-9, "drawn", 5e-9, "drawn") == pytest.approx(0.67, abs=1e-12)
    assert model.reading(5e-9, "drawn") == pytest.approx(0.67, abs=1e-12)
    # A previous drawn row falls 1 mV further with 2 fC of row charge, and 1% of it reaches the reading
    drawn = ideal(previous_share=0.01, row_charge={"schematic": 0.0, "drawn": 2e-15})
    assert drawn.reading(5e-9, "schematic", 5e-9, "drawn") == pytest.approx(0.67 - 1e-5, abs=1e-12)
    with pytest.raises(ValueError, match="previous row"):
        model.reading(5e-9, "drawn", 50e-9)


def test_rows_read_in_order_follow_their_own_previous_rows():
    model = ideal(previous_share=0.01)
    currents = np.array([10, 40, 20, 30]) * 1e-9
    # INT falls 0.1, 0.4, 0.2 and 0.3 V, after rows that fell 0.3 (the lead-in), 0.1, 0.4 and 0.2 V
    shifts = 0.01 * np.array([0.3 - 0.1, 0.1 - 0.4, 0.4 - 0.2, 0.2 - 0.3])
    expected = 0.72 - currents * 1e7 - shifts
    found = readings_in_order(model, currents, "drawn", (30e-9, "drawn"))
    assert found == pytest.approx(expected, abs=1e-12)
    _, _, _, cyclic = linearity(model, currents, "drawn", "cyclic")
    _, _, _, steady = linearity(model, currents, "drawn", "steady")
    assert np.max(np.abs(steady)) == pytest.approx(0, abs=1e-9)
    assert np.max(np.abs(cyclic)) > 0.1
    with pytest.raises(ValueError, match="order"):
        linearity(model, currents, "drawn", "reverse")


def test_alternating_order_is_low_high_in_turn():
    assert alternating([5, 6, 7, 8]).tolist() == [5, 8, 6, 7]
    assert alternating([9, 5, 7, 6, 8]).tolist() == [5, 9, 6, 8, 7]


@pytest.mark.parametrize("share", [3e-4, -3e-4])
def test_the_previous_row_fit_recovers_its_share_in_either_sign(share):
    truth = realistic()
    truth.previous_share = share
    low, high = 5e-9, 50e-9
    readings = [truth.reading(low, "drawn", low, "drawn"), truth.reading(low, "drawn", high, "drawn")]
    start = realistic()
    start.previous_share = 0.0
    found = fit_previous_row(start, low, "drawn", [(low, "drawn"), (high, "drawn")], readings)
    assert found == pytest.approx(share, rel=1e-6)
    assert start.previous_share == 0.0
    # 3e-4 of about 0.43 V of INT is near 0.12 mV at the sampler
    assert abs(readings[1] - readings[0]) == pytest.approx(abs(share) * 0.43 * 0.955, rel=0.1)


def test_the_previous_row_fit_needs_a_dim_then_a_bright_row():
    model = realistic()
    readings = [0.678, 0.6779]
    with pytest.raises(ValueError, match="brighter"):
        fit_previous_row(model, 5e-9, "drawn", [(50e-9, "drawn"), (5e-9, "drawn")], readings)
    with pytest.raises(ValueError, match="two rows"):
        fit_previous_row(model, 5e-9, "drawn", [(50e-9, "drawn")], readings)
    with pytest.raises(ValueError, match="finite"):
        fit_previous_row(model, 5e-9, "drawn", [(5e-9, "drawn"), (50e-9, "drawn")], [0.678, np.nan])


def test_the_agreement_takes_each_readings_previous_row():
    model = realistic()
    readings = readings_in_order(model, CURRENTS, KINDS, LEAD_IN)
    error, _, _ = agreement(model, CURRENTS, KINDS, readings, LEAD_IN)
    assert error == pytest.approx(0, abs=1e-9)
    # Without the term the 50 nA row after 5 nA misses by the share of about 0.39 V of INT
    without, full_scale, differences = agreement(model, CURRENTS, KINDS, readings, None)
    assert differences[1] == pytest.approx(-1.5e-4 * 0.39 * 0.955, rel=0.1)
    assert without == pytest.approx(100 * np.max(np.abs(differences)) / full_scale)


# The bench's runs, read from case logs

class LogBench(model_bench.Bench):
    """The bench with each run's log taken from tests/cases and edited by the test."""

    def __init__(self, folder, old="", new=""):
        folder.mkdir(exist_ok=True)
        for name in ("header.spice", "cells.spice"):
            (folder / name).write_text("* stand-in\n")
        super().__init__(folder, folder / "header.spice", folder / "cells.spice", log=lambda line: None)
        self.old, self.new = old, new

    def run(self, name, extra, prefix, folder=None):
        text = (CASES / f"model_{name}.log").read_text()
        if self.old:
            assert self.old in text
            text = text.replace(self.old, self.new)
        model_bench.check_log(text, name)
        return model_bench.read_figures(text, prefix)


def test_every_pixel_of_the_column_is_drawn():
    assert [model_bench.pixel_kind(index) for index in range(16)] == ["drawn"] * 16
    for index in (16, -1, 2.5):
        with pytest.raises(model_bench.SimulationError, match="no pixel"):
            model_bench.pixel_kind(index)


def test_the_reference_gives_its_kinds_and_lead_in_from_the_pixel_indices(tmp_path):
    currents, kinds, readings, lead_in = LogBench(tmp_path).reference()
    assert 1e9 * currents == pytest.approx(model_bench.REFERENCE_CURRENTS, rel=1e-9)
    assert kinds == ["drawn"] * 8
    assert (1e9 * lead_in[0], lead_in[1]) == (pytest.approx(27.5, rel=1e-9), "drawn")
    assert readings[0] == 0.678332 and readings[7] == 0.449508


@pytest.mark.parametrize("old, new", [("reference_pixel3 = 1", "reference_pixel3 = 16"),
                                      ("reference_selected5 = 1", "reference_selected5 = 0"),
                                      ("reference_current4 = 4.55E-08", "reference_current4 = 45.5"),
                                      ("reference_hold8 = 0.449508", "reference_hold8 = 0.44x"),
                                      ("reference_hold8 = 0.449508", "")])
def test_a_wrong_or_missing_reference_value_fails(tmp_path, old, new):
    with pytest.raises(model_bench.SimulationError):
        LogBench(tmp_path, old, new).reference()


def test_the_previous_row_run_gives_its_rows(tmp_path):
    pixels, kinds, currents, readings = LogBench(tmp_path).previous_row()
    assert pixels == [2, 1, 0, 1] and kinds == ["drawn"] * 4
    assert 1e9 * currents == pytest.approx([5, 5, 50, 5], rel=1e-9)
    assert 1e3 * (readings[3] - readings[1]) == pytest.approx(-0.062, rel=1e-6)
    model = realistic()
    model.previous_share = 0.0
    share = fit_previous_row(model, currents[1], kinds[1], [(currents[0], kinds[0]), (currents[2], kinds[2])],
                             readings[[1, 3]])
    # 0.062 mV at the sampler is about 0.065 mV of INT, against about 0.43 V between the two previous rows
    assert share == pytest.approx(1.5e-4, rel=0.1)


@pytest.mark.parametrize("old, new", [("previous_hold3 = 0.678493", ""),
                                      ("previous_hold1 = 0.678555", "previous_hold1 = 0.67x555"),
                                      ("previous_hold1 = 0.678555", "previous_hold1 = nan"),
                                      ("previous_selected2 = 1", "previous_selected2 = 0"),
                                      ("previous_current2 = 5E-08", "previous_current2 = 5E-09"),
                                      ("previous_current0 = 5E-09", "previous_current0 = 5"),
                                      ("previous_pixel3 = 1", "previous_pixel3 = 2"),
                                      ("previous_pixel2 = 0", "previous_pixel2 = 1"),
                                      ("previous_pixel0 = 2", "previous_pixel0 = 20"),
                                      ("previous_start_drift_mv = 0\n", "")])
def test_a_wrong_garbled_or_missing_previous_row_value_fails(tmp_path, old, new):
    with pytest.raises(model_bench.SimulationError):
        LogBench(tmp_path, old, new).previous_row()


def test_the_mirror_run_must_simulate_the_fit_currents(tmp_path):
    found = LogBench(tmp_path).mirror()
    assert 1e9 * found["currents"] == pytest.approx(model_bench.FIT_CURRENTS, rel=1e-9)
    assert 1e15 * found["charges"][0] == pytest.approx(59.5338, rel=1e-9)
    for old, new in [("mirror_current2 = 1.3E-08", "mirror_current2 = 1.4E-08"),
                     ("mirror_drawn_current5 = 5.5E-08", "mirror_drawn_current5 = 3E-09"),
                     ("mirror_current0 = 3E-09", "mirror_current0 = 3")]:
        with pytest.raises(model_bench.SimulationError, match="simulated"):
            LogBench(tmp_path, old, new).mirror()
    with pytest.raises(ValueError, match="mirror_drawn_current4"):
        LogBench(tmp_path, "mirror_drawn_current4 = 3.6E-08", "").mirror()


# The linearity record's frame rows

def test_the_record_reads_the_frames_rows_from_its_deck(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
    import linearity as record

    currents, kinds = record.frame_rows()
    assert (1e9 * currents).tolist() == pytest.approx([5, 50, 8, 47, 11, 44, 14, 41, 17, 38, 20, 35, 23, 32, 26, 29])
    assert kinds == ["drawn"] * 16
    deck = tmp_path / "frame.sp"
    deck.write_text(record.FRAME_DECK.read_text().replace("Xdet7 DET7 DETCOM detector idet=41n\n", ""))
    with pytest.raises(SystemExit, match="pixels 0 to 15"):
        record.frame_rows(deck)


def test_the_record_takes_the_frames_transistor_inl_from_a_run(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
    import linearity as record

    spec = tmp_path / "spec"
    spec.mkdir()
    rows = ["row,where,value,unit,netlist", "inl,ss_cold,0.41,%,schematic", "inl,tt,0.295,%,schematic",
            "power,tt,100,uW,schematic"]
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    assert record.frame_inl(tmp_path) == 0.295
    (spec / "values.csv").write_text("\n".join(rows[:2] + rows[3:]) + "\n")
    with pytest.raises(SystemExit, match=r"as \[\]"):
        record.frame_inl(tmp_path)
    (spec / "values.csv").write_text("\n".join(rows[:2] + ["inl,tt,nan,%,schematic"]) + "\n")
    with pytest.raises(SystemExit, match="nan"):
        record.frame_inl(tmp_path)
    with pytest.raises(SystemExit, match="no transistor frame run"):
        record.frame_inl(tmp_path / "missing")
