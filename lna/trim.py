"""Choice of the trim code from a figure per code."""

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

CODES = 8


@dataclass(frozen=True)
class TrimChoice:
    code: int
    residual: float
    at_end: bool


def choose_code(figures, target, last=CODES - 1):
    """Code up to `last` whose figure is nearest the target, the lower code on a tie."""
    figures = np.asarray(figures, dtype=float)
    if figures.shape != (CODES,):
        raise MeasurementError(f"expected {CODES} figures, got shape {figures.shape}")
    if not (np.all(np.isfinite(figures)) and np.isfinite(target)):
        raise MeasurementError("figure or target is NaN or inf")

    # Distances equal but for rounding count as a tie, so that a target
    # halfway between two codes always lands on the lower one.
    distance = np.abs(figures[:last + 1] - target)
    tolerance = 1e-9 * max(np.max(np.abs(figures)), abs(target))
    code = int(np.flatnonzero(distance <= distance.min() + tolerance)[0])

    return TrimChoice(code=code, residual=float(figures[code] - target),
                      at_end=code in (0, last, CODES - 1))


def choose_gain_code(gains, target):
    """Code whose gain is nearest the target among the codes up to the gain's peak,
    the lower code on a tie."""
    # Past its peak the gain falls again because M3 runs out of room at o2, so a code
    # there can read near the target while its IIP3 collapses. Those codes are never used.
    gains = np.asarray(gains, dtype=float)
    peak = int(np.argmax(gains)) if gains.size else 0
    return choose_code(gains, target, last=peak)
