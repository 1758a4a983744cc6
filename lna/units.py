"""Power conversions and SPICE numbers shared by the measurements."""

import re

import numpy as np

from lna.errors import MeasurementError

BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0


def watts_to_dbm(power):
    return 10.0 * np.log10(power / 1e-3)


def dbm_to_watts(power_dbm):
    return 1e-3 * 10.0 ** (power_dbm / 10.0)


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def spice_number(text):
    """A number as ngspice writes it, with an optional scale letter (0.2n, 38.42u)."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip())
    if not match:
        raise MeasurementError(f"unreadable value {text!r}")
    return float(match.group(1)) * SPICE_SCALE[match.group(2)]
