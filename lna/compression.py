"""Input 1 dB compression point from the gain of one tone against available input power."""

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .ngspice import read_wrdata
from .twotone import tone_gain_db
from .units import dbm_to_watts

COMPRESSION_DB = 1.0

# The lowest point must lie within this of the small-signal gain. A third-order curve is
# compressed by 0.06 dB at 12 dB below its P1dB.
FLAT_DB = 0.15

# sweep of the command bench: a coarse pass, then a fine one around its estimate
COARSE_DBM = (-30.0, -27.0, -24.0, -21.0, -18.0, -15.0, -12.0)
FINE_OFFSETS_DB = (-0.5, 0.0, 0.5)
FINE_GRID_DB = 0.05
WIDEST_BRACKET_DB = 1.0


@dataclass(frozen=True)
class CompressionPoint:
    p1db_dbm: float
    gain_small_db: float
    bracket_dbm: tuple
    powers_dbm: tuple
    gains_db: tuple


def _sweep(powers_dbm, gains_db):
    try:
        powers = np.asarray(powers_dbm, dtype=float)
        gains = np.asarray(gains_db, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("powers and gains must be numbers") from None
    if powers.ndim != 1 or powers.shape != gains.shape:
        raise MeasurementError("powers and gains must be 1-D lists of one length")
    if powers.size < 3:
        raise MeasurementError(f"{powers.size} points, at least 3 are needed")
    missing = ~(np.isfinite(powers) & np.isfinite(gains))
    if np.any(missing):
        raise MeasurementError(f"no gain at {powers[missing].tolist()} dBm")

    # The bench merges two passes, so the points are sorted here. A power given twice
    # is refused because the two gains need not agree.
    order = np.argsort(powers, kind="stable")
    powers, gains = powers[order], gains[order]
    if np.any(np.diff(powers) <= 0):
        repeated = powers[1:][np.diff(powers) <= 0]
        raise MeasurementError(f"power {repeated[0]:g} dBm appears twice")
    return powers, gains


def small_signal_gain_db(powers_dbm, gains_db):
    """Gain at zero input power, from the two lowest points of a sorted sweep.

    The voltage gain is taken as a straight line in the available power through those
    points, which is exact for a third-order curve, and extrapolated to zero power."""
    power_low, power_next = dbm_to_watts(powers_dbm[0]), dbm_to_watts(powers_dbm[1])
    ratio_low, ratio_next = 10 ** (gains_db[0] / 20), 10 ** (gains_db[1] / 20)
    ratio = (ratio_low * power_next - ratio_next * power_low) / (power_next - power_low)
    if ratio <= 0:
        raise MeasurementError("the two lowest points extrapolate to no gain")
    return float(20 * np.log10(ratio))


def compression_point(powers_dbm, gains_db, flat_db=FLAT_DB, widest_bracket_db=None):
    """Available input power at which the gain has fallen 1 dB below its small-signal value.

    Powers and gains (dBm, dB) may come in any order. The point is interpolated linearly in
    dBm between the first two points that bracket 1 dB of compression."""
    powers, gains = _sweep(powers_dbm, gains_db)
    small = small_signal_gain_db(powers, gains)
    if abs(small - gains[0]) > flat_db:
        raise MeasurementError(
            f"sweep starts compressed: {gains[0]:.3f} dB at {powers[0]:g} dBm against "
            f"{small:.3f} dB small-signal, more than {flat_db:g} dB apart")

    compression = small - gains
    past = np.flatnonzero(compression >= COMPRESSION_DB)
    if past.size == 0:
        raise MeasurementError(
            f"gain falls at most {compression.max():.3f} dB up to {powers[-1]:g} dBm, "
            f"never {COMPRESSION_DB:g} dB")

    above = past[0]
    below = above - 1
    low, high = powers[below], powers[above]
    if widest_bracket_db is not None and high - low > widest_bracket_db:
        raise MeasurementError(f"points at {low:g} and {high:g} dBm bracket 1 dB of compression, "
                               f"more than {widest_bracket_db:g} dB apart")
    fraction = (COMPRESSION_DB - compression[below]) / (compression[above] - compression[below])
    return CompressionPoint(
        p1db_dbm=float(low + fraction * (high - low)),
        gain_small_db=small,
        bracket_dbm=(float(low), float(high)),
        powers_dbm=tuple(powers.tolist()),
        gains_db=tuple(gains.tolist()),
    )


def fine_powers(powers_dbm, gains_db):
    """Powers of the fine pass around the coarse estimate of P1dB, on a 0.05 dB grid,
    leaving out those already measured."""
    estimate = compression_point(powers_dbm, gains_db).p1db_dbm
    done = np.asarray(powers_dbm, dtype=float)
    fine = []
    for offset in FINE_OFFSETS_DB:
        power = round(round((estimate + offset) / FINE_GRID_DB) * FINE_GRID_DB, 2)
        if np.all(np.abs(done - power) > FINE_GRID_DB / 2):
            fine.append(power)
    return fine


def record_gains(records, frequency, settle, record, load=50.0):
    """Gain of one tone from each transient record, given as {available power in dBm: path}
    of a wrdata file of the output voltage."""
    powers, gains = [], []
    for power, path in records.items():
        time, (output,) = read_wrdata(path, 1)
        powers.append(float(power))
        gains.append(tone_gain_db(time, output, frequency, float(power), load=load,
                                  settle=settle, record=record))
    return powers, gains


def power_label(power):
    """A power in dBm as a name: -17.25 becomes m17p25."""
    return f"{'m' if power < 0 else 'p'}{abs(power):.2f}".replace(".", "p")


def settle_drift_db(records, frequency, settle, record, load=50.0):
    """Largest change of the tone's gain between the two halves of the records."""
    drift = 0.0
    for power, path in records.items():
        time, (output,) = read_wrdata(path, 1)
        early, late = (tone_gain_db(time, output, frequency, float(power), load=load,
                                    settle=start, record=record / 2)
                       for start in (settle, settle + record / 2))
        drift = max(drift, abs(late - early))
    return drift
