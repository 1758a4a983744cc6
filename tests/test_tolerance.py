import math

import pytest

from lna.errors import MeasurementError
from lna.tolerance import largest_holding, read_sweep
from lna.units import spice_number


def sweep(tt, hot):
    values = (0.05e-9, 0.1e-9, 0.2e-9)
    return {"tt": dict(zip(values, tt)), "ss_hot_bcs": dict(zip(values, hot))}


def test_largest_value_that_holds_everywhere():
    assert largest_holding(sweep((3.0, 1.5, 0.4), (2.0, 1.2, 0.9)), 1.0) == (0.1e-9, 0.2e-9)


def test_worst_corner_decides_in_either_order():
    assert largest_holding(sweep((3.0, 0.8, 0.4), (2.0, 1.2, 1.1)), 1.0) == (0.05e-9, 0.1e-9)
    assert largest_holding(sweep((2.0, 1.2, 1.1), (3.0, 0.8, 0.4)), 1.0) == (0.05e-9, 0.1e-9)


def test_a_recovery_beyond_the_first_failure_does_not_count():
    assert largest_holding(sweep((3.0, 0.9, 1.5), (2.0, 1.2, 1.1)), 1.0) == (0.05e-9, 0.1e-9)


def test_every_value_holds_or_none_does():
    assert largest_holding(sweep((3, 2, 1.5), (2, 1.2, 1.1)), 1.0) == (0.2e-9, None)
    assert largest_holding(sweep((0.5, 0.4, 0.3), (2, 1.2, 1.1)), 1.0) == (None, 0.05e-9)


def test_missing_or_nan_point_fails():
    broken = sweep((3.0, 1.5, 0.4), (2.0, 1.2, 0.9))
    del broken["tt"][0.1e-9]
    with pytest.raises(MeasurementError):
        largest_holding(broken, 1.0)
    with pytest.raises(MeasurementError):
        largest_holding(sweep((3.0, math.nan, 0.4), (2.0, 1.2, 0.9)), 1.0)


def test_values_file(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "rollett_k,tt ground_l=0.1n,1.5,,configured\n"
                    "rollett_k,tt ground_l=0.2n,0.4,,configured\n"
                    "s21,tt ground_l=0.1n,15.1,dB,configured\n")
    assert read_sweep(path, "rollett_k", "ground_l") == {"tt": {0.1e-9: 1.5, 0.2e-9: 0.4}}


def test_garbled_values_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nrollett_k,tt,1.5,,configured\n")
    with pytest.raises(MeasurementError):
        read_sweep(path, "rollett_k", "ground_l")
    path.write_text("row,where,value,unit,netlist\nrollett_k,tt ground_l=0.1n,,,configured\n")
    with pytest.raises(MeasurementError):
        read_sweep(path, "rollett_k", "ground_l")
    with pytest.raises(MeasurementError):
        read_sweep(tmp_path / "absent.csv", "rollett_k", "ground_l")


def test_spice_number():
    assert spice_number("0.2n") == pytest.approx(0.2e-9)
    with pytest.raises(MeasurementError):
        spice_number("two")
