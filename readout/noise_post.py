"""Noise figure from the noise bench's spectra: electrons rms at the detector, electronics only, after CDS.

The bench leaves, in its run folder:
  pixel_noise.txt    f, noise density at INT (V/sqrt(Hz)) with the row selected and INT held mid-swing
  pixel_node.txt     f, re, im of INT's voltage for a 1 A test current into INT (its impedance)
  chain_sample.txt   f, noise density at the sampler while SAMPLE is on
  chain_clamp.txt    f, noise density at CL while CLAMP is on
  chain_gain.txt     f, re, im of INT, CL and the sampler for a test current into INT
"""

from pathlib import Path

import numpy as np

from .logfile import run_folder
from .noise import electrons, sampled_variance, window_variance

WINDOW = 2e-6
MIRROR_GAIN = 10
GAIN_BAND = (1e4, 1e5)


def _table(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[1] != columns or len(data) < 2:
        raise ValueError(f"{path}: {data.shape[1]} columns and {len(data)} rows, not {columns} columns")
    return data


def _spectrum(path):
    data = _table(path, 2)
    return data[:, 0], data[:, 1] ** 2


def _phasors(path, count):
    data = _table(path, 3 * count)
    return data[:, 0], [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def _in_band(freq, values):
    chosen = (freq >= GAIN_BAND[0]) & (freq <= GAIN_BAND[1])
    if not np.any(chosen):
        raise ValueError("the gain run does not cover 10 to 100 kHz")
    return float(np.median(values[chosen]))


def figures(folder):
    """(pixel, chain, total) in electrons rms."""
    folder = Path(folder)

    freq, density = _spectrum(folder / "pixel_noise.txt")
    node_freq, (impedance,) = _phasors(folder / "pixel_node.txt", 1)
    if not np.array_equal(freq, node_freq):
        raise ValueError("the pixel noise and impedance runs have different frequencies")
    current = density / np.abs(impedance) ** 2
    pixel = electrons(window_variance(freq, current, WINDOW), MIRROR_GAIN)

    capacitance = _in_band(freq, 1 / (2 * np.pi * freq * np.abs(impedance)))
    gain_freq, (integrator, clamp, held) = _phasors(folder / "chain_gain.txt", 3)
    chain_gain = _in_band(gain_freq, np.abs(held / integrator))
    clamp_gain = _in_band(gain_freq, np.abs(held / clamp))
    sample_variance = sampled_variance(*_spectrum(folder / "chain_sample.txt"))
    clamp_variance = sampled_variance(*_spectrum(folder / "chain_clamp.txt"))
    output_variance = sample_variance + clamp_gain ** 2 * clamp_variance
    chain = electrons(output_variance * (capacitance / chain_gain) ** 2, MIRROR_GAIN)

    return pixel, chain, float(np.hypot(pixel, chain))


def main():
    pixel, chain, total = figures(run_folder("noise_post"))
    print("Estimate from .noise: ngspice has no periodic noise analysis.")
    print(f"pixel_electrons = {pixel:.6g}")
    print(f"chain_electrons = {chain:.6g}")
    print(f"electrons = {total:.6g}")


if __name__ == "__main__":
    main()
