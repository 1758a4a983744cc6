"""Off current and wake-up of the enable pin, and the current bounds worth 0.5 dB of gain.

The enable bench toggles en twice in a bias-only transient and times each wake-up as the
moment after which M1's, M3's and M5's currents all stay within the bounds below around
their settled values. The bounds come from the AC bench, where a step of I_REF moves the
three currents and the gain together."""

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .ngspice import read_wrdata


@dataclass(frozen=True)
class Schedule:
    """en low from the start, high at first_rise, low at fall, high again at second_rise (s)."""
    first_rise: float
    fall: float
    second_rise: float
    stop: float

    def waveform(self, high="vsup", edge=10e-9):
        """PWL points of en, the high level as a SPICE expression."""
        level = f"{{{high}}}"
        points = [(0, "0"), (self.first_rise, "0"), (self.first_rise + edge, level),
                  (self.fall, level), (self.fall + edge, "0"), (self.second_rise, "0"),
                  (self.second_rise + edge, level)]
        return " ".join(f"{time:.6g} {value}" for time, value in points)


# bias-only bench, steps up to 1 ns; the RF record, steps of 2 ps
BIAS = Schedule(first_rise=1.0e-6, fall=4.0e-6, second_rise=4.3e-6, stop=7.3e-6)
RF = Schedule(first_rise=0.1e-6, fall=2.1e-6, second_rise=2.4e-6, stop=4.4e-6)
LARGEST_STEP = 1e-9

# averaging windows: the off current just before the first rise, the settled currents at
# the end of the run
OFF_WINDOW = 500e-9
SETTLED_WINDOW = 200e-9

# A wake-up must stay settled this long before its window ends, or it is not a wake-up.
HOLD = 500e-9

GAIN_ERROR_DB = 0.5

PROBES = ("m1", "m3", "m5")

# Fractional current error of each stage worth 0.5 dB of gain at 2.44 GHz, the tightest of
# the seven corners, from `make wakeup-calibration` on commit ca34e47 (extracted leaves)
CURRENT_BOUNDS = {"m1": 0.0596, "m3": 0.0549, "m5": 0.0601}


class NeverSettled(MeasurementError):
    """A record that does not settle in its window; longest is the longest settling time
    the window could have measured."""

    def __init__(self, message, longest):
        super().__init__(message)
        self.longest = longest


@dataclass(frozen=True)
class WakeUp:
    times: dict
    latest: str
    unsettled: tuple = ()

    @property
    def time(self):
        return self.times[self.latest]


def _checked(time, values):
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasurementError("time and values must be 1-D arrays of one length, two or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("record holds NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return time, values


def time_average(time, values, start, stop):
    """Mean over [start, stop] of a record on an uneven time step."""
    time, values = _checked(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the record "
                               f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))


def settling_time(time, values, start, stop, low, high, hold=HOLD):
    """Time from start until the record enters [low, high] for good, before stop.

    The crossing is interpolated between the last sample outside and the next one. A record
    that is not inside for the last `hold` seconds of the window never settled."""
    time, values = _checked(time, values)
    if not low < high:
        raise MeasurementError(f"empty band {low:.6g} to {high:.6g}")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the record")
    first, last = np.searchsorted(time, start), np.searchsorted(time, stop, side="right")
    window_time, window = time[first:last], values[first:last]
    outside = np.flatnonzero((window < low) | (window > high))
    if outside.size == 0:
        return 0.0
    index = outside[-1]
    if index == window.size - 1 or window_time[index] > stop - hold:
        raise NeverSettled(
            f"does not settle within {low:.6g} to {high:.6g} by {stop - hold:.4g} s "
            f"(last outside at {window_time[index]:.4g} s, value {window[index]:.6g})",
            longest=stop - hold - start)
    edge = low if window[index] < low else high
    before, after = window[index], window[index + 1]
    fraction = (edge - before) / (after - before)
    crossing = window_time[index] + fraction * (window_time[index + 1] - window_time[index])
    return float(max(crossing - start, 0.0))


def wake_up(time, currents, settled, bounds, start, stop, hold=HOLD):
    """Settling time of each probe's current within its fractional bound of its settled
    value, and the latest of them.

    A current that never settles, or that ends at zero because the amplifier never came on,
    is listed as unsettled and given the longest time the window can measure, which is
    longer than the wake-up limit, so that the bench still reports its other figures."""
    times, unsettled = {}, []
    for name, values in currents.items():
        if name not in bounds or name not in settled:
            raise MeasurementError(f"no bound or settled value for {name}")
        reference, bound = settled[name], bounds[name]
        if not 0 < bound < 1:
            raise MeasurementError(f"{name}: bound {bound:.4g} makes no band")
        try:
            if not reference > 0:
                raise NeverSettled(f"{name} ends at {reference:.4g} A", longest=stop - hold - start)
            times[name] = settling_time(time, values, start, stop, reference * (1 - bound),
                                        reference * (1 + bound), hold)
        except NeverSettled as failure:
            times[name] = failure.longest
            unsettled.append(name)
    if not times:
        raise MeasurementError("no currents to time")
    return WakeUp(times=times, latest=max(times, key=times.get), unsettled=tuple(unsettled))


def later(first, second):
    """Name and time of the later of two wake-ups."""
    return ("second", second.time) if second.time > first.time else ("first", first.time)


def current_bounds(factors, gains_db, currents, budget_db=GAIN_ERROR_DB):
    """Fractional error of each current at which the gain has moved by the budget, for the
    step of I_REF up and down; the smaller side is kept.

    factors are I_REF over its nominal value and must hold 1 exactly once, gains_db the gain
    at each, and currents maps each probe to its currents at each factor. With every current
    within its bound, the gain error from the three together is within the budget, to first
    order, because the step moves them the way a slow wake-up does."""
    factors = np.asarray(factors, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if factors.ndim != 1 or factors.shape != gains.shape or factors.size < 3:
        raise MeasurementError("factors and gains must be 1-D arrays of one length, three or more")
    if np.any(np.diff(factors) <= 0):
        raise MeasurementError("factors are not strictly increasing")
    if not (np.all(np.isfinite(factors)) and np.all(np.isfinite(gains))):
        raise MeasurementError("factors or gains hold NaN or inf")
    nominal = np.flatnonzero(factors == 1.0)
    if nominal.size != 1:
        raise MeasurementError("factor 1 must be stepped exactly once")
    centre = int(nominal[0])
    change = gains - gains[centre]

    sides = {}
    for side, indices in (("down", range(centre - 1, -1, -1)), ("up", range(centre + 1, factors.size))):
        previous = centre
        for index in indices:
            if abs(change[index]) >= budget_db:
                fraction = (budget_db - abs(change[previous])) / (abs(change[index]) - abs(change[previous]))
                sides[side] = (previous, index, fraction)
                break
            previous = index
        else:
            raise MeasurementError(f"the gain moves less than {budget_db} dB over the {side} step")

    bounds = {}
    for name, values in currents.items():
        values = np.asarray(values, dtype=float)
        if values.shape != factors.shape or not np.all(np.isfinite(values)) or values[centre] <= 0:
            raise MeasurementError(f"{name}: currents do not match the factors or are not positive")
        errors = []
        for previous, index, fraction in sides.values():
            value = values[previous] + fraction * (values[index] - values[previous])
            errors.append(abs(value / values[centre] - 1))
        bounds[name] = min(errors)
    return bounds


def tone_envelope(time, voltage, frequency, periods=25, points_per_period=32):
    """Amplitude of one tone over successive windows of whole periods, each dated at its end.

    The record is resampled evenly and mixed down window by window, so a slow drift of the
    DC level leaks little into the amplitude."""
    time, voltage = _checked(time, voltage)
    if not frequency > 0:
        raise MeasurementError("tone frequency must be positive")
    period = 1.0 / frequency
    step = float(np.max(np.diff(time)))
    if step > period / 20:
        raise MeasurementError(f"time step {step:.3g} s too coarse for {frequency:.4g} Hz")
    samples = periods * points_per_period
    count = int((time[-1] - time[0]) / (periods * period))
    if count < 2:
        raise MeasurementError("record shorter than two windows")
    grid = time[0] + np.arange(count * samples) * (period / points_per_period)
    values = np.interp(grid, time, voltage).reshape(count, samples)
    phase = np.exp(-2j * np.pi * frequency * grid.reshape(count, samples))
    amplitude = 2 * np.abs(np.mean(values * phase, axis=1))
    ends = grid.reshape(count, samples)[:, -1] + period / points_per_period
    return ends, amplitude


def gain_envelope_db(time, voltage, frequency, emf, load_factor=2.0):
    """Gain of one tone in dB over successive windows, from its amplitude at the output and
    the source EMF; load_factor 2 refers a matched 50 ohm output to the EMF. A window in
    which the tone vanishes has no gain in dB and fails."""
    if not emf > 0:
        raise MeasurementError("source EMF must be positive")
    ends, amplitude = tone_envelope(time, voltage, frequency)
    if np.any(amplitude <= 0):
        raise MeasurementError("the tone vanishes in a window")
    return ends, 20 * np.log10(load_factor * amplitude / emf)


@dataclass(frozen=True)
class OffFigures:
    off_current: float
    iref_off_current: float
    iref_off_voltage: float


@dataclass(frozen=True)
class EnableFigures:
    off: OffFigures
    first: WakeUp
    second: WakeUp
    settled: dict
    supply_on: float

    @property
    def wakeup(self):
        return later(self.first, self.second)[1]


def read_enable_record(path, schedule=BIAS):
    """time, the board supply's and the reference's source currents, v(iref), and the
    probes' currents, from the bench's wrdata record."""
    time, (supply, bench, iref, *currents) = read_wrdata(path, 3 + len(PROBES))
    if time[0] > 0 or time[-1] < schedule.stop * (1 - 1e-9):
        raise MeasurementError(f"{path}: record covers {time[0]:.4g} to {time[-1]:.4g} s, "
                               f"not 0 to {schedule.stop:.4g} s")
    return time, supply, bench, iref, dict(zip(PROBES, currents))


def off_figures(time, supply, bench, iref, schedule=BIAS):
    """Supply current of both pins and the reference's current and voltage with en low, just
    before the first rise. Source currents are SPICE's, negative while a source delivers."""
    start = schedule.first_rise - OFF_WINDOW
    return OffFigures(off_current=-time_average(time, supply, start, schedule.first_rise),
                      iref_off_current=-time_average(time, bench, start, schedule.first_rise),
                      iref_off_voltage=time_average(time, iref, start, schedule.first_rise))


def enable_figures(time, supply, bench, iref, currents, schedule=BIAS, bounds=None):
    """Off figures and both wake-ups of one enable record."""
    bounds = CURRENT_BOUNDS if bounds is None else bounds
    settled_start = schedule.stop - SETTLED_WINDOW
    settled = {name: time_average(time, values, settled_start, schedule.stop)
               for name, values in currents.items()}
    return EnableFigures(
        off=off_figures(time, supply, bench, iref, schedule),
        first=wake_up(time, currents, settled, bounds, schedule.first_rise, schedule.fall),
        second=wake_up(time, currents, settled, bounds, schedule.second_rise, schedule.stop),
        settled=settled,
        supply_on=-time_average(time, supply, settled_start, schedule.stop))
