import numpy as np
import pytest

from readout.noise import ELECTRON, electrons, sampled_variance, window_variance

FREQ = np.geomspace(1, 1e10, 201)
WINDOW = 2e-6


def test_white_current_noise_gives_half_the_window():
    density = np.full_like(FREQ, 1e-27)
    assert window_variance(FREQ, density, WINDOW) == pytest.approx(1e-27 * WINDOW / 2, rel=0.01)


@pytest.mark.parametrize("corner", [1e5, 3e6])
def test_band_limited_current_noise_matches_the_closed_form(corner):
    density = 1e-27 / (1 + (FREQ / corner) ** 2)
    tau = 1 / (2 * np.pi * corner)
    expected = 1e-27 / 2 * (WINDOW - tau * (1 - np.exp(-WINDOW / tau)))
    assert window_variance(FREQ, density, WINDOW) == pytest.approx(expected, rel=0.01)


def test_resistor_on_a_capacitor_samples_kt_over_c():
    boltzmann, temperature, resistance, capacitance = 1.380649e-23, 300.0, 1e4, 1e-12
    density = 4 * boltzmann * temperature * resistance / (1 + (2 * np.pi * FREQ * resistance * capacitance) ** 2)
    assert sampled_variance(FREQ, density) == pytest.approx(boltzmann * temperature / capacitance, rel=0.01)


def test_electrons_divide_by_the_gain_and_the_charge():
    assert electrons((1000 * 10 * ELECTRON) ** 2, 10) == pytest.approx(1000, rel=1e-12)
    assert electrons((1000 * 10 * ELECTRON) ** 2, 5) == pytest.approx(2000, rel=1e-12)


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
        sampled_variance(freq, density)


def test_negative_variance_or_gain_fails():
    with pytest.raises(ValueError):
        electrons(-1.0, 10)
    with pytest.raises(ValueError):
        electrons(1e-30, 0)
