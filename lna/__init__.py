"""Measurement code of the louver-front LNA."""

from .errors import MeasurementError
from .ngspice import read_values, read_wrdata, values_from_log
from .noise import noise_figure_db, worst_noise_figure
from .sparam import (make_network, network_from_drives, sparameter_figures,
                     stability_figures, worst_stability)
from .taylor import predicted_iip3_dbm, refer_to_input, taylor_coefficients
from .trim import choose_code, choose_gain_code
from .twotone import tone_gain_db, two_tone_iip3

__all__ = [
    "MeasurementError",
    "choose_code",
    "choose_gain_code",
    "make_network",
    "network_from_drives",
    "noise_figure_db",
    "predicted_iip3_dbm",
    "read_values",
    "read_wrdata",
    "refer_to_input",
    "sparameter_figures",
    "stability_figures",
    "taylor_coefficients",
    "tone_gain_db",
    "two_tone_iip3",
    "values_from_log",
    "worst_noise_figure",
    "worst_stability",
]
