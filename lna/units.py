"""Power conversions shared by the measurements."""

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0


def watts_to_dbm(power):
    return 10.0 * np.log10(power / 1e-3)


def dbm_to_watts(power_dbm):
    return 1e-3 * 10.0 ** (power_dbm / 10.0)
