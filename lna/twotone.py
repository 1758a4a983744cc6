"""Two-tone IIP3 from a transient record of the output voltage."""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from .errors import MeasurementError
from .units import watts_to_dbm

SETTLE = 20e-9
RECORD = 100e-9
POINTS = 8192
NEIGHBOUR_MARGIN_DB = 20.0
BIN_TOLERANCE = 1e-6


@dataclass(frozen=True)
class BlockTwoTone:
    gain: dict
    iip3_v: dict
    input_v: dict


@dataclass(frozen=True)
class TwoToneResult:
    iip3_dbm: float
    iip3_lower_dbm: float
    iip3_upper_dbm: float
    gain_db: float
    pin_dbm: float
    tone_dbm: tuple
    im3_dbm: tuple


def _check_record(time, voltage, settle, record, highest):
    if time.ndim != 1 or time.shape != voltage.shape:
        raise MeasurementError("time and voltage must be 1-D arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasurementError("record holds NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")

    end = settle + record
    slack = BIN_TOLERANCE * record
    if time[0] > settle + slack:
        raise MeasurementError(f"record starts at {time[0]:.6g} s, after the settle time")
    if time[-1] < end - slack:
        raise MeasurementError(f"record ends at {time[-1]:.6g} s, before the window ends at {end:.6g} s")

    # The spline is only as good as the simulator's step, so a record with
    # fewer than 20 points per period of the highest product is refused.
    first = max(np.searchsorted(time, settle) - 1, 0)
    last = np.searchsorted(time, end - slack) + 1
    step = np.max(np.diff(time[first:last + 1]))
    if step > 1.0 / (20.0 * highest):
        raise MeasurementError(f"time step {step:.3g} s too coarse for {highest:.4g} Hz")


def resample(time, voltage, settle=SETTLE, record=RECORD, points=POINTS):
    """Cubic-spline the window [settle, settle + record) onto `points` uniform samples."""
    grid = settle + np.arange(points) * (record / points)
    return CubicSpline(time, voltage)(grid)


def bin_index(frequency, record, points):
    exact = frequency * record
    index = round(exact)
    if abs(exact - index) > BIN_TOLERANCE:
        raise MeasurementError(f"{frequency:.6g} Hz is {exact:.6f} bins, not on a bin")
    if not 0 < index < points // 2:
        raise MeasurementError(f"{frequency:.6g} Hz is outside the spectrum of {points} points")
    return index


def bin_powers(samples, load):
    """Power per bin into `load`, one-sided, for a coherent record."""
    spectrum = np.fft.rfft(samples) / len(samples)
    return 2.0 * np.abs(spectrum) ** 2 / load


def _clean_power(powers, index, label):
    centre = powers[index]
    for neighbour in (index - 1, index + 1):
        if not powers[neighbour] * 10 ** (NEIGHBOUR_MARGIN_DB / 10) <= centre:
            raise MeasurementError(f"bin {neighbour} beside the {label} at bin {index} "
                                   f"is less than {NEIGHBOUR_MARGIN_DB:g} dB below it")
    return centre


def two_tone_iip3(time, voltage, f1, f2, pin_dbm, load=50.0,
                  settle=SETTLE, record=RECORD, points=POINTS):
    """IIP3 per side and gain from a two-tone transient.

    `voltage` is the output across `load`, `pin_dbm` the available power of
    each tone. The tones may come in either order.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    low, high = sorted((f1, f2))
    if low == high:
        raise MeasurementError("the two tones are at one frequency")
    lower_product = 2 * low - high
    upper_product = 2 * high - low

    _check_record(time, voltage, settle, record, upper_product)
    bins = {name: bin_index(frequency, record, points) for name, frequency in
            (("low", low), ("high", high), ("lower", lower_product), ("upper", upper_product))}

    powers = bin_powers(resample(time, voltage, settle, record, points), load)
    tone_low = watts_to_dbm(_clean_power(powers, bins["low"], "tone"))
    tone_high = watts_to_dbm(_clean_power(powers, bins["high"], "tone"))
    im3_lower = watts_to_dbm(_clean_power(powers, bins["lower"], "IM3 product"))
    im3_upper = watts_to_dbm(_clean_power(powers, bins["upper"], "IM3 product"))

    # each side against the tone next to its product
    iip3_lower = pin_dbm + (tone_low - im3_lower) / 2
    iip3_upper = pin_dbm + (tone_high - im3_upper) / 2

    mean_tone = watts_to_dbm((powers[bins["low"]] + powers[bins["high"]]) / 2)
    return TwoToneResult(
        iip3_dbm=float(min(iip3_lower, iip3_upper)),
        iip3_lower_dbm=float(iip3_lower),
        iip3_upper_dbm=float(iip3_upper),
        gain_db=float(mean_tone - pin_dbm),
        pin_dbm=float(pin_dbm),
        tone_dbm=(float(tone_low), float(tone_high)),
        im3_dbm=(float(im3_lower), float(im3_upper)),
    )


def tone_gain_db(time, voltage, frequency, pin_dbm, load=50.0,
                 settle=SETTLE, record=RECORD, points=POINTS):
    """Gain of one tone: output power into `load` over the available input power.

    The record must hold a whole number of periods, for example 50 ns or
    100 ns at 2.44 GHz.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    _check_record(time, voltage, settle, record, frequency)
    index = bin_index(frequency, record, points)
    powers = bin_powers(resample(time, voltage, settle, record, points), load)
    return float(watts_to_dbm(_clean_power(powers, index, "tone")) - pin_dbm)


def block_two_tone(time, v_in, v_out, f1, f2, settle=SETTLE, record=RECORD, points=POINTS):
    """Gain and input-referred IIP3 of one block from its input and output records.

    Per side, the gain is taken at the tone next to the product, and the IIP3 is the peak
    input amplitude A = a_in sqrt(a_out / a_im3) at which the product would reach that tone."""
    time = np.asarray(time, dtype=float)
    v_in = np.asarray(v_in, dtype=float)
    v_out = np.asarray(v_out, dtype=float)
    low, high = sorted((f1, f2))
    if low == high:
        raise MeasurementError("the two tones are at one frequency")
    products = {"lower": (low, 2 * low - high), "upper": (high, 2 * high - low)}

    _check_record(time, v_in, settle, record, high)
    _check_record(time, v_out, settle, record, products["upper"][1])
    unit_in = bin_powers(resample(time, v_in, settle, record, points), 1.0)
    unit_out = bin_powers(resample(time, v_out, settle, record, points), 1.0)

    def amplitude(powers, frequency, label):
        return float(np.sqrt(2 * _clean_power(powers, bin_index(frequency, record, points), label)))

    gain, iip3_v, input_v = {}, {}, {}
    for side, (tone, product) in products.items():
        tone_in = amplitude(unit_in, tone, "input tone")
        tone_out = amplitude(unit_out, tone, "output tone")
        im3_out = amplitude(unit_out, product, "IM3 product")
        gain[side] = tone_out / tone_in
        iip3_v[side] = tone_in * np.sqrt(tone_out / im3_out)
        input_v[side] = tone_in
    return BlockTwoTone(gain=gain, iip3_v=iip3_v, input_v=input_v)
