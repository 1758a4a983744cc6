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


def choose_code(figures, target):
    """Code whose figure is nearest the target, the lower code on a tie."""
    figures = np.asarray(figures, dtype=float)
    if figures.shape != (CODES,):
        raise MeasurementError(f"expected {CODES} figures, got shape {figures.shape}")
    if not (np.all(np.isfinite(figures)) and np.isfinite(target)):
        raise MeasurementError("figure or target is NaN or inf")

    # Distances equal but for rounding count as a tie, so that a target
    # halfway between two codes always lands on the lower one.
    distance = np.abs(figures - target)
    tolerance = 1e-9 * max(np.max(np.abs(figures)), abs(target))
    code = int(np.flatnonzero(distance <= distance.min() + tolerance)[0])

    return TrimChoice(code=code, residual=float(figures[code] - target),
                      at_end=code in (0, CODES - 1))
