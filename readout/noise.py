"""Noise of a reset integrator and its sampled readout chain, from .noise spectra.

A current noise of one-sided density S_i(f) integrated on a capacitor over a window T leaves a charge whose
variance is the integral of S_i(f) (sin(pi f T) / (pi f))^2. A voltage sampled once keeps the whole integral
of its density, and one sampled twice, T apart, and differenced (CDS) keeps the integral of S(f) 4 sin^2(pi f T)
where both samples see the same density.
All are input-referred as electrons at the detector by the mirror gain.
"""

import numpy as np

ELECTRON = 1.602176634e-19


def _checked(freq, density):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or density.ndim not in (1, 2) or density.shape[-1] != len(freq) or len(freq) < 2:
        raise ValueError("a spectrum needs matching frequency and density lists of two points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ValueError("a spectrum holds a value that is not a finite number")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    return freq, density


def _result(values):
    return float(values) if np.ndim(values) == 0 else values


def sampled_variance(freq, density):
    """Integral of a one-sided power density (V^2/Hz) over the spectrum's span; one a row for a 2-D density."""
    freq, density = _checked(freq, density)
    return _result(np.trapezoid(density, freq, axis=-1))


def _weighted(freq, density, interval, response, mean):
    """Integral of a density times a response with nulls every 1/interval.

    The density is interpolated on log axes onto a fine grid; above 20/interval the response's sin^2 is
    averaged to 1/2.
    """
    freq, density = _checked(freq, density)
    if not interval > 0:
        raise ValueError("the interval must be positive")
    edge = min(20 / interval, freq[-1])
    grid = np.union1d(np.geomspace(freq[0], freq[-1], 4000), np.linspace(freq[0], edge, 20000))
    position = np.interp(np.log(grid), np.log(freq), np.arange(len(freq)))
    below = np.minimum(position.astype(int), len(freq) - 2)
    share = position - below
    floor = np.max(density, axis=-1, keepdims=True) * 1e-30 + 1e-300
    logarithm = np.log(density + floor)
    values = np.exp(logarithm[..., below] * (1 - share) + logarithm[..., below + 1] * share)
    weight = np.where(grid <= edge, response(grid), mean(grid))
    return _result(np.trapezoid(values * weight, grid, axis=-1))


def window_variance(freq, density, window):
    """Variance of the charge that a current noise (A^2/Hz, one-sided) leaves over an integration window (s)."""
    return _weighted(freq, density, window, lambda f: (np.sin(np.pi * f * window) / (np.pi * f)) ** 2,
                     lambda f: 0.5 / (np.pi * f) ** 2)


def cds_variance(freq, density, interval, stored=None):
    """Variance of the difference of two samples of a voltage noise (V^2/Hz, one-sided) taken interval (s) apart.

    density is the noise of the later sample and stored that of the earlier one, where the circuit filters
    them differently; both are in phase below their bandwidths, where the difference cancels. The integrand
    (sqrt(density) - sqrt(stored))^2 + 4 sqrt(density stored) sin^2(pi f T) is 4 density sin^2(pi f T) when
    the two are equal.
    """
    freq, density = _checked(freq, density)
    if stored is None:
        stored = density
    _, stored = _checked(freq, stored)
    if stored.shape != density.shape:
        raise ValueError("the two samples' spectra differ in shape")
    mismatch = sampled_variance(freq, (np.sqrt(density) - np.sqrt(stored)) ** 2)
    return mismatch + _weighted(freq, np.sqrt(density * stored), interval,
                                lambda f: 4 * np.sin(np.pi * f * interval) ** 2, lambda f: np.full_like(f, 2.0))


def electrons(charge_variance, gain):
    """Charge variance (C^2) at the integrator as rms electrons at the detector, through a current gain."""
    if not np.isfinite(charge_variance) or charge_variance < 0 or gain <= 0:
        raise ValueError("the charge variance must be finite and not negative, and the gain positive")
    return float(np.sqrt(charge_variance) / gain / ELECTRON)
