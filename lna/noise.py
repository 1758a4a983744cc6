"""Noise figure from the input-referred noise of ngspice .noise."""

import numpy as np

from .bands import SIGNAL_BAND, in_band
from .errors import MeasurementError
from .units import BOLTZMANN, RS, T0


def noise_figure_db(inoise, rs=RS):
    """NF from inoise (V/rtHz) referred to the source EMF, source resistor at 290 K."""
    inoise = np.asarray(inoise, dtype=float)
    if not np.all(np.isfinite(inoise)) or np.any(inoise <= 0):
        raise MeasurementError("inoise must be finite and positive")
    return 10.0 * np.log10(inoise**2 / (4 * BOLTZMANN * T0 * rs))


def worst_noise_figure(frequency, inoise, band=SIGNAL_BAND, rs=RS):
    """Highest NF in dB over the band."""
    frequency = np.asarray(frequency, dtype=float)
    inoise = np.asarray(inoise, dtype=float)
    if frequency.shape != inoise.shape:
        raise MeasurementError("frequency and inoise differ in length")
    inside = in_band(frequency, band)
    return float(np.max(noise_figure_db(inoise[inside], rs)))
