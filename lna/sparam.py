"""S-parameter figures: in-band S21 and S11, Rollett K and |delta|."""

from dataclasses import dataclass

import numpy as np
import skrf

from .bands import SIGNAL_BAND, STABILITY_BAND, in_band
from .errors import MeasurementError


@dataclass(frozen=True)
class SParameterFigures:
    s21_min_db: float
    s11_max_db: float
    k_min: float
    delta_max: float


@dataclass(frozen=True)
class WorstStability:
    k_min: float
    delta_max: float
    k_index: int
    delta_index: int


def make_network(frequency, s11, s21, s12, s22, z0=50.0):
    """Two-port skrf.Network from frequency (Hz) and complex S arrays."""
    frequency = np.asarray(frequency, dtype=float)
    parts = [np.asarray(part, dtype=complex) for part in (s11, s12, s21, s22)]
    if frequency.ndim != 1 or any(part.shape != frequency.shape for part in parts):
        raise MeasurementError("frequency and S arrays must be 1-D of one length")
    if not all(np.all(np.isfinite(array)) for array in [frequency, *parts]):
        raise MeasurementError("S-parameter data hold NaN or inf")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency is not strictly increasing")

    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = parts
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0)


def network_from_drives(frequency, forward, reverse, z0=50.0, emf=1.0):
    """Network from two AC runs with both ports terminated in z0.

    `forward` holds the port voltages (v1, v2) with the source EMF at port 1,
    `reverse` the same with the EMF at port 2.
    """
    s11, s21 = driven_port(*forward, emf=emf)
    s22, s12 = driven_port(*reverse[::-1], emf=emf)
    return make_network(frequency, s11, s21, s12, s22, z0=z0)


def driven_port(driven, other, emf=1.0):
    """Reflection at the driven port and transmission to the other, both ports in z0."""
    driven = np.asarray(driven, dtype=complex) / emf
    other = np.asarray(other, dtype=complex) / emf
    return 2 * driven - 1, 2 * other


def forward_s21_db(frequency, forward, band=SIGNAL_BAND, emf=1.0):
    """Lowest S21 in dB over the band from one forward run (port voltages v1, v2)."""
    frequency = np.asarray(frequency, dtype=float)
    driven, other = (np.asarray(part, dtype=complex) for part in forward)
    if frequency.ndim != 1 or driven.shape != frequency.shape or other.shape != frequency.shape:
        raise MeasurementError("frequency and port voltages must be 1-D of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(other))):
        raise MeasurementError("forward run holds NaN or inf")
    _, s21 = driven_port(driven, other, emf=emf)
    if np.any(s21 == 0):
        raise MeasurementError("forward run has no transmission")
    return float(np.min(_db(s21[in_band(frequency, band)])))


def gain_step_db(high_s21_db, low_s21_db):
    """The low-gain step: lowest band S21 in high gain minus that in low gain."""
    for value in (high_s21_db, low_s21_db):
        if not np.isfinite(value):
            raise MeasurementError(f"S21 {value!r} is not finite")
    return float(high_s21_db - low_s21_db)


def _db(values):
    # a perfect match reads -inf dB, which is a valid figure here
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def delta(network):
    s = network.s
    return np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])


def rollett_k(network):
    s = network.s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta(network) ** 2

    # a unilateral point (S12 S21 = 0) is unconditionally stable
    with np.errstate(divide="ignore"):
        return numerator / (2 * np.abs(s12 * s21))


def stability_figures(network, band=STABILITY_BAND):
    """Lowest K and highest |delta| over the band."""
    inside = in_band(network.f, band)
    return float(np.min(rollett_k(network)[inside])), float(np.max(delta(network)[inside]))


def sparameter_figures(network, band=SIGNAL_BAND, stability_band=STABILITY_BAND):
    inside = in_band(network.f, band)
    k_min, delta_max = stability_figures(network, stability_band)
    return SParameterFigures(
        s21_min_db=float(np.min(_db(network.s[inside, 1, 0]))),
        s11_max_db=float(np.max(_db(network.s[inside, 0, 0]))),
        k_min=k_min,
        delta_max=delta_max,
    )


def worst_stability(networks, band=STABILITY_BAND):
    """Lowest K and highest |delta| over several networks (one per trim code)."""
    if len(networks) == 0:
        raise MeasurementError("no networks given")
    figures = [stability_figures(network, band) for network in networks]
    k_values = [k for k, _ in figures]
    delta_values = [d for _, d in figures]
    k_index = int(np.argmin(k_values))
    delta_index = int(np.argmax(delta_values))
    return WorstStability(k_min=k_values[k_index], delta_max=delta_values[delta_index],
                          k_index=k_index, delta_index=delta_index)
