import numpy as np
import pytest

from readout.noise import ELECTRON
from readout.noise_post import figures

FREQ = np.geomspace(1, 1e10, 201)
CAPACITANCE = 2e-12
BOLTZMANN_T = 1.380649e-23 * 300


def lorentzian_kt_over_c(resistance, capacitance):
    return np.sqrt(4 * BOLTZMANN_T * resistance / (1 + (2 * np.pi * FREQ * resistance * capacitance) ** 2))


def write_bench(folder, chain_gain=0.9, clamp_gain=0.95, current_density=1e-27):
    impedance = 1 / (2j * np.pi * FREQ * CAPACITANCE)
    np.savetxt(folder / "pixel_noise.txt", np.column_stack([FREQ, np.sqrt(current_density) * np.abs(impedance)]))
    np.savetxt(folder / "pixel_node.txt", np.column_stack([FREQ, impedance.real, impedance.imag]))
    np.savetxt(folder / "chain_sample.txt", np.column_stack([FREQ, lorentzian_kt_over_c(1e4, 2e-12)]))
    np.savetxt(folder / "chain_clamp.txt", np.column_stack([FREQ, lorentzian_kt_over_c(1e3, 1e-12)]))
    integrator = np.full_like(FREQ, 1e-3) + 0j
    gain = np.column_stack([FREQ, integrator.real, integrator.imag, FREQ, (integrator * chain_gain / clamp_gain).real,
                            np.zeros_like(FREQ), FREQ, (integrator * chain_gain).real, np.zeros_like(FREQ)])
    np.savetxt(folder / "chain_gain.txt", gain)


def expected(chain_gain=0.9, clamp_gain=0.95, current_density=1e-27):
    pixel = np.sqrt(current_density * 2e-6 / 2) / 10 / ELECTRON
    output = BOLTZMANN_T / 2e-12 + clamp_gain ** 2 * BOLTZMANN_T / 1e-12
    chain = np.sqrt(output) / chain_gain * CAPACITANCE / 10 / ELECTRON
    return pixel, chain


def test_known_spectra_give_known_electrons(tmp_path):
    write_bench(tmp_path)
    pixel, chain, total = figures(tmp_path)
    want_pixel, want_chain = expected()
    assert pixel == pytest.approx(want_pixel, rel=0.02)
    assert chain == pytest.approx(want_chain, rel=0.02)
    assert total == pytest.approx(np.hypot(want_pixel, want_chain), rel=0.02)


def test_a_lower_chain_gain_raises_the_chain_noise(tmp_path):
    write_bench(tmp_path, chain_gain=0.45)
    _, chain, _ = figures(tmp_path)
    assert chain == pytest.approx(expected(chain_gain=0.45)[1], rel=0.02)


def test_missing_spectrum_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "chain_clamp.txt").unlink()
    with pytest.raises(ValueError, match="chain_clamp"):
        figures(tmp_path)


def test_garbled_spectrum_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "pixel_noise.txt").write_text("1 2\n3 x\n")
    with pytest.raises(ValueError, match="pixel_noise"):
        figures(tmp_path)


def test_spectrum_with_wrong_columns_fails(tmp_path):
    write_bench(tmp_path)
    np.savetxt(tmp_path / "pixel_node.txt", np.column_stack([FREQ, FREQ]))
    with pytest.raises(ValueError, match="pixel_node"):
        figures(tmp_path)
