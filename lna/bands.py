"""Frequency bands of the measurements."""

import numpy as np

from .errors import MeasurementError

SIGNAL_BAND = (2.40e9, 2.48e9)
STABILITY_BAND = (0.1e9, 20e9)


def in_band(frequency, band):
    """Mask of the points in band, after checking that the data cover it."""
    frequency = np.asarray(frequency, dtype=float)
    low, high = band
    slack = 1e-6 * high
    if frequency.size == 0 or frequency.min() > low + slack or frequency.max() < high - slack:
        raise MeasurementError(f"data do not cover {low:.4g} to {high:.4g} Hz")
    inside = (frequency >= low - slack) & (frequency <= high + slack)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two points in {low:.4g} to {high:.4g} Hz")
    return inside
