import numpy as np
import pytest
from scipy.special import sici

from readout.noise import ELECTRON, cds_variance, electrons, sampled_variance, window_variance

FREQ = np.geomspace(1, 1e10, 201)
WINDOW = 2e-6
INTERVAL = 2.4e-6


def lorentzian(level, corner, freq=FREQ):
    return level / (1 + (freq / corner) ** 2)


def cosine_integral(x):
    return sici(x)[1]


def test_white_current_noise_gives_half_the_window():
    density = np.full_like(FREQ, 1e-27)
    assert window_variance(FREQ, density, WINDOW) == pytest.approx(1e-27 * WINDOW / 2, rel=0.01, abs=0)


@pytest.mark.parametrize("corner", [1e5, 3e6])
def test_band_limited_current_noise_matches_the_closed_form(corner):
    density = lorentzian(1e-27, corner)
    tau = 1 / (2 * np.pi * corner)
    expected = 1e-27 / 2 * (WINDOW - tau * (1 - np.exp(-WINDOW / tau)))
    assert window_variance(FREQ, density, WINDOW) == pytest.approx(expected, rel=0.01, abs=0)


@pytest.mark.parametrize("low, high", [(1, 1e10), (10, 1e6), (1e3, 3e5)])
def test_flicker_current_noise_over_the_window_matches_the_closed_form(low, high):
    # integral of K/f (sin(pi f T) / (pi f))^2 = K / (2 pi^2) integral of (1 - cos(a f)) / f^3, a = 2 pi T
    flicker, slope = 1e-22, 2 * np.pi * WINDOW

    def antiderivative(f):
        return (-np.sin(slope * f / 2) ** 2 / f ** 2 - slope * np.sin(slope * f) / (2 * f)
                + slope ** 2 / 2 * cosine_integral(slope * f))

    freq = np.geomspace(low, high, 201)
    expected = flicker / (2 * np.pi ** 2) * (antiderivative(high) - antiderivative(low))
    # in electrons through the mirror's ten, 29 to 44 e-
    assert electrons(window_variance(freq, flicker / freq, WINDOW), 10) == pytest.approx(
        electrons(expected, 10), rel=0.005, abs=0)


def test_white_voltage_noise_differenced_is_twice_one_sample():
    corner = 2e7
    density = lorentzian(1e-16, corner)
    single = sampled_variance(FREQ, density)
    assert single == pytest.approx(1e-16 * np.pi * corner / 2, rel=0.01, abs=0)
    expected = 2 * 1e-16 * np.pi * corner / 2 * (1 - np.exp(-2 * np.pi * corner * INTERVAL))
    assert cds_variance(FREQ, density, INTERVAL) == pytest.approx(expected, rel=0.01, abs=0)
    assert cds_variance(FREQ, density, INTERVAL) == pytest.approx(2 * single, rel=0.01, abs=0)


def test_two_samples_with_their_own_white_spectra_add():
    held, stored = lorentzian(1e-16, 4e6), lorentzian(1e-16, 16e6)
    expected = 1e-16 * np.pi / 2 * (4e6 + 16e6)
    for first, second in ((held, stored), (stored, held)):
        assert cds_variance(FREQ, first, INTERVAL, second) == pytest.approx(expected, rel=0.01, abs=0)


def test_two_samples_of_one_flicker_cancel_alike_in_both_orders():
    density = 1e-12 / FREQ
    assert cds_variance(FREQ, density, INTERVAL, density) == cds_variance(FREQ, density, INTERVAL)
    louder = 4 * density
    # the mismatch (2 - 1)^2 K/f is sampled whole, the rest is differenced
    expected = sampled_variance(FREQ, density) + cds_variance(FREQ, 2 * density, INTERVAL)
    for first, second in ((density, louder), (louder, density)):
        assert cds_variance(FREQ, first, INTERVAL, second) == pytest.approx(expected, rel=1e-9, abs=0)


def test_two_samples_need_matching_spectra():
    with pytest.raises(ValueError):
        cds_variance(FREQ, np.full_like(FREQ, 1e-16), INTERVAL, np.full(len(FREQ) - 1, 1e-16))


@pytest.mark.parametrize("low, high", [(1, 1e10), (1, 1e6), (100, 1e8)])
@pytest.mark.parametrize("interval", [2e-6, 2.4e-6])
def test_flicker_voltage_noise_differenced_matches_the_closed_form(low, high, interval):
    flicker = 1e-12
    freq = np.geomspace(low, high, 201)
    expected = 2 * flicker * (np.log(high / low) - cosine_integral(2 * np.pi * high * interval)
                              + cosine_integral(2 * np.pi * low * interval))
    assert cds_variance(freq, flicker / freq, interval) == pytest.approx(expected, rel=0.003, abs=0)


def test_flicker_voltage_noise_differenced_grows_with_the_interval():
    density = 1e-12 / FREQ
    assert cds_variance(FREQ, density, 2.4e-6) > 1.01 * cds_variance(FREQ, density, 2e-6)


def test_resistor_on_a_capacitor_samples_kt_over_c():
    boltzmann, temperature, resistance, capacitance = 1.380649e-23, 300.0, 1e4, 1e-12
    density = 4 * boltzmann * temperature * resistance / (1 + (2 * np.pi * FREQ * resistance * capacitance) ** 2)
    assert sampled_variance(FREQ, density) == pytest.approx(boltzmann * temperature / capacitance, rel=0.01, abs=0)


def test_rows_are_weighted_one_by_one():
    rows = [lorentzian(1e-27, 1e5), np.full_like(FREQ, 3e-27)]
    for order in (rows, rows[::-1]):
        assert list(window_variance(FREQ, np.array(order), WINDOW)) == pytest.approx(
            [window_variance(FREQ, row, WINDOW) for row in order], rel=1e-9, abs=0)
        assert list(cds_variance(FREQ, np.array(order), INTERVAL)) == pytest.approx(
            [cds_variance(FREQ, row, INTERVAL) for row in order], rel=1e-9, abs=0)
        assert list(sampled_variance(FREQ, np.array(order))) == pytest.approx(
            [sampled_variance(FREQ, row) for row in order], rel=1e-9, abs=0)


def test_electrons_divide_by_the_gain_and_the_charge():
    assert electrons((1000 * 10 * ELECTRON) ** 2, 10) == pytest.approx(1000, rel=1e-12, abs=0)
    assert electrons((1000 * 10 * ELECTRON) ** 2, 5) == pytest.approx(2000, rel=1e-12, abs=0)


@pytest.mark.parametrize("freq, density", [
    ([1, 2], [1e-27]),
    ([1, 2, 3], [1e-27, float("nan"), 1e-27]),
    ([1, 3, 2], [1e-27, 1e-27, 1e-27]),
    ([0, 1, 2], [1e-27, 1e-27, 1e-27]),
    ([1, 2, 3], [1e-27, -1e-27, 1e-27]),
])
def test_garbled_spectrum_fails(freq, density):
    with pytest.raises(ValueError):
        window_variance(freq, density, WINDOW)
    with pytest.raises(ValueError):
        cds_variance(freq, density, INTERVAL)
    with pytest.raises(ValueError):
        sampled_variance(freq, density)


def test_interval_must_be_positive():
    with pytest.raises(ValueError):
        cds_variance(FREQ, np.full_like(FREQ, 1e-16), 0)
    with pytest.raises(ValueError):
        window_variance(FREQ, np.full_like(FREQ, 1e-27), -WINDOW)


def test_negative_variance_or_gain_fails():
    with pytest.raises(ValueError):
        electrons(-1.0, 10)
    with pytest.raises(ValueError):
        electrons(1e-30, 0)
