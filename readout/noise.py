"""Noise of a reset integrator and its sampled readout chain, from .noise spectra.

A current noise of one-sided density S_i(f) integrated on a capacitor over a window T leaves a charge whose
variance is the integral of S_i(f) (sin(pi f T) / (pi f))^2. A sampled voltage keeps the whole integral of its
density. Both are input-referred as electrons at the detector by the mirror gain.
"""

import numpy as np

ELECTRON = 1.602176634e-19


def _checked(freq, density):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 2:
        raise ValueError("a spectrum needs matching frequency and density lists of two points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ValueError("a spectrum holds a value that is not a finite number")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    return freq, density


def sampled_variance(freq, density):
    """Integral of a one-sided power density (V^2/Hz) over the spectrum's span."""
    freq, density = _checked(freq, density)
    return float(np.trapezoid(density, freq))


def window_variance(freq, density, window):
    """Variance of the charge that a current noise (A^2/Hz, one-sided) leaves over an integration window (s).

    The density is interpolated on log axes onto a fine grid, since the window's response has its nulls every
    1/window; above 20/window the response is averaged (sin^2 = 1/2).
    """
    freq, density = _checked(freq, density)
    if window <= 0:
        raise ValueError("the integration window must be positive")
    edge = min(20 / window, freq[-1])
    grid = np.union1d(np.geomspace(freq[0], freq[-1], 4000), np.linspace(freq[0], edge, 20000))
    floor = np.max(density) * 1e-30 + 1e-300
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(density + floor)))
    response = np.where(grid <= edge, (np.sin(np.pi * grid * window) / (np.pi * grid)) ** 2, 0.5 / (np.pi * grid) ** 2)
    return float(np.trapezoid(values * response, grid))


def electrons(charge_variance, gain):
    """Charge variance (C^2) at the integrator as rms electrons at the detector, through a current gain."""
    if not np.isfinite(charge_variance) or charge_variance < 0 or gain <= 0:
        raise ValueError("the charge variance must be finite and not negative, and the gain positive")
    return float(np.sqrt(charge_variance) / gain / ELECTRON)
