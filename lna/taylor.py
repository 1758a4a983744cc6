"""Taylor coefficients from a DC sweep and the IIP3 they predict."""

from dataclasses import dataclass

import numpy as np
from numpy.polynomial import polynomial

from .errors import MeasurementError
from .units import RS, watts_to_dbm


@dataclass(frozen=True)
class TaylorFit:
    x0: float
    y0: float
    c1: float
    c3: float

    @property
    def c1_over_y0(self):
        return self.c1 / self.y0


def _check_sweep(x, y, x0):
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasurementError("x and y must be 1-D arrays of one length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and np.isfinite(x0)):
        raise MeasurementError("sweep holds NaN or inf")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError("x is not strictly increasing")
    if not x[0] <= x0 <= x[-1]:
        raise MeasurementError(f"x0 = {x0:.6g} lies outside the sweep {x[0]:.6g} to {x[-1]:.6g}")


def taylor_coefficients(x, y, x0, window=None, degree=5):
    """Least-squares polynomial of y in (x - x0) over |x - x0| <= window.

    Returns y0, c1 = dy/dx and c3 = (1/6) d3y/dx3 at x0. With no window the
    whole sweep is fitted.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    _check_sweep(x, y, x0)

    if window is not None:
        keep = np.abs(x - x0) <= window
        x, y = x[keep], y[keep]
    if len(x) < 2 * degree + 1:
        raise MeasurementError(f"{len(x)} points in the window, {2 * degree + 1} needed for degree {degree}")

    # fit in a unit variable for conditioning
    scale = np.max(np.abs(x - x0))
    coefficients = polynomial.polyfit((x - x0) / scale, y, degree)
    return TaylorFit(
        x0=float(x0),
        y0=float(coefficients[0]),
        c1=float(coefficients[1] / scale),
        c3=float(coefficients[3] / scale**3),
    )


def predicted_iip3_dbm(c1, c3, rs=RS):
    """IIP3 = 2 c1 / (3 c3 Rs) for y = c1 x + c3 x^3, x the peak voltage at the matched input."""
    if c3 == 0 or not (np.isfinite(c1) and np.isfinite(c3)):
        raise MeasurementError(f"no finite IIP3 from c1 = {c1!r}, c3 = {c3!r}")
    return float(watts_to_dbm(abs(2 * c1 / (3 * c3 * rs))))


def refer_to_input(a1, a3, q_in):
    """Refer gate-voltage coefficients to the matched input, whose voltage gain is 2 Q_in."""
    gain = 2 * q_in
    return a1 * gain, a3 * gain**3
