"""Loop gain by Middlebrook's double injection, and its phase margin."""

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

# Signs. We model the break point as a driver of EMF -A v_load behind Zo into a load ZL,
# so that T = A ZL / (ZL + Zo) is positive at DC for negative feedback.
#   voltage run, series source from driver to load: v_driver = -A v_load - Zo v_load / ZL,
#     so T_v = -v_driver / v_load = A + Zo / ZL
#   current run, both currents leaving the injection node at v: i_load = v / ZL and
#     i_driver = (v + A v) / Zo, so T_i = i_driver / i_load = (1 + A) ZL / Zo


@dataclass(frozen=True)
class Crossing:
    frequency: float
    phase_deg: float
    margin_deg: float


def _vectors(*arrays):
    arrays = [np.asarray(array) for array in arrays]
    if any(array.ndim != 1 for array in arrays) or len({array.size for array in arrays}) != 1:
        raise MeasurementError("vectors must be 1-D and of one length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasurementError("vectors hold NaN or inf")
    return arrays


def voltage_ratio(v_driver, v_load):
    """T_v = -v_driver / v_load, with the series source's + side on the load."""
    v_driver, v_load = _vectors(v_driver, v_load)
    if np.any(v_load == 0):
        raise MeasurementError("load-side voltage is zero")
    return -v_driver / v_load


def current_ratio(i_driver, i_load):
    """T_i = i_driver / i_load, both currents flowing out of the injection node."""
    i_driver, i_load = _vectors(i_driver, i_load)
    if np.any(i_load == 0):
        raise MeasurementError("load current is zero")
    return i_driver / i_load


def injection_currents(probe, injected):
    """Driver and load currents of the current run.

    The current source pushes `injected` into the driver's node, and the series source
    (+ on the load node) carries `probe` from load to driver, as SPICE counts its current.
    """
    (probe,) = _vectors(probe)
    load = -probe
    return injected - load, load


def double_injection(tv, ti):
    """T = (T_v T_i - 1) / (T_v + T_i + 2)."""
    tv, ti = _vectors(tv, ti)
    return (tv * ti - 1) / (tv + ti + 2)


def unity_crossing(frequency, loop_gain):
    """Where |T| first falls through 1, interpolated in log frequency, and the phase margin.

    The phase is unwrapped from the lowest frequency, where the loop must be negative
    feedback (|phase| below 90 degrees), so a swapped sign fails rather than reading 180 off.
    """
    frequency, loop_gain = _vectors(frequency, loop_gain)
    frequency = frequency.astype(float)
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and strictly increasing")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasurementError("loop gain is zero")

    gain_db = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) >= 90:
        raise MeasurementError(f"loop is not negative feedback at {frequency[0]:g} Hz "
                               f"(phase {phase[0]:.1f} deg)")
    if gain_db[0] < 0:
        raise MeasurementError(f"loop gain is below 1 at {frequency[0]:g} Hz")
    below = np.flatnonzero(gain_db < 0)
    if below.size == 0:
        raise MeasurementError(f"loop gain does not fall below 1 up to {frequency[-1]:g} Hz")

    k = below[0]
    share = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
    log_f = np.log10(frequency)
    unity = 10 ** (log_f[k - 1] + share * (log_f[k] - log_f[k - 1]))
    phase_deg = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return Crossing(frequency=float(unity), phase_deg=float(phase_deg),
                    margin_deg=float(180 + phase_deg))


def phase_margin(frequency, loop_gain):
    """180 degrees plus the phase of T at its first unity crossing."""
    return unity_crossing(frequency, loop_gain).margin_deg


def lowest_margin(margins):
    """Name and value of the lowest margin in a mapping of name to margin."""
    if not margins:
        raise MeasurementError("no margins given")
    values = np.array(list(margins.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a margin is NaN or inf")
    name = list(margins)[int(np.argmin(values))]
    return name, float(margins[name])
