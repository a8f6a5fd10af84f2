"""Gain and integral nonlinearity of a set of readings against detector current."""

import numpy as np


def fit(currents, readings, full_scale_current=50e-9):
    """Least-squares line through the readings.

    Returns (full_scale_v, inl_pct): the fitted change of the output from 0 A to full_scale_current, positive when
    the output falls as current rises, and the largest residual as a percentage of that change.
    """
    currents = np.asarray(currents, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if currents.ndim != 1 or currents.shape != readings.shape:
        raise ValueError("currents and readings must be two lists of the same length")
    if len(currents) < 3:
        raise ValueError("a linearity fit needs at least three readings")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(readings))):
        raise ValueError("a current or reading is not a finite number")
    if len(set(currents.tolist())) < len(currents):
        raise ValueError("two readings share one current")

    slope, intercept = np.polyfit(currents, readings, 1)
    residuals = readings - (slope * currents + intercept)
    full_scale = -slope * full_scale_current
    if abs(full_scale) < 1e-9:
        raise ValueError("the readings do not change with current")
    return float(full_scale), float(100 * np.max(np.abs(residuals)) / abs(full_scale))
