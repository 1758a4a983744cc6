import numpy as np
import pytest

from lna import MeasurementError, read_values, read_wrdata, values_from_log


def test_real_vectors(cases):
    time, (va, vb) = read_wrdata(cases / "tran_real.txt", 2)
    assert len(time) == 62
    assert time[1] == pytest.approx(5e-10)
    assert va[1] == pytest.approx(3.14158749e-03)
    assert vb[3] == pytest.approx(2.66033926e-06)


def test_complex_vectors(cases):
    frequency, (va, vb) = read_wrdata(cases / "ac_complex.txt", 2, complex_values=True)
    assert frequency.tolist() == [1e3, 3.16227766e3, 1e4]
    assert va[0] == 1.0
    assert vb[2] == pytest.approx(9.96067682e-01 - 6.25847783e-02j)

    # RC low-pass of 1 kohm and 1 nF: the phase lags
    assert np.all(np.angle(vb) < 0)


@pytest.mark.parametrize("name", ["garbled.txt", "wrong_columns.txt", "nan.txt", "empty.txt",
                                  "scale_mismatch.txt"])
def test_bad_wrdata_fails(cases, name):
    complex_values = name == "scale_mismatch.txt"
    with pytest.raises(MeasurementError):
        read_wrdata(cases / name, 2, complex_values=complex_values)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.txt", 1)
    with pytest.raises(MeasurementError):
        read_values(tmp_path / "absent.txt")


def test_wrong_vector_count_fails(cases):
    # two real vectors are four columns, one complex vector would be three
    with pytest.raises(MeasurementError):
        read_wrdata(cases / "tran_real.txt", 1)
    with pytest.raises(MeasurementError):
        read_wrdata(cases / "tran_real.txt", 2, complex_values=True)


def test_values(cases):
    assert read_values(cases / "values.txt") == {"gain_db": 1.25, "nf_db": 3.4, "code": 4.0}


def test_garbled_values_fail(cases, tmp_path):
    with pytest.raises(MeasurementError):
        read_values(cases / "values_garbled.txt")

    bad = tmp_path / "values.txt"
    bad.write_text("gain_db = nan\n")
    with pytest.raises(MeasurementError):
        read_values(bad)

    bad.write_text("gain_db = 1.0\ngain_db = 2.0\n")
    with pytest.raises(MeasurementError):
        read_values(bad)


def test_values_from_log(cases):
    text = (cases / "ngspice_log.txt").read_text()
    values = values_from_log(text, ["gain_db", "v(b)[3]", "vb3"])
    assert values == {"gain_db": 1.25, "v(b)[3]": 2.660339e-06, "vb3": 2.660339e-06}

    with pytest.raises(MeasurementError):
        values_from_log(text, ["gain_db", "nf_db"])


def test_garbled_log_line_fails():
    with pytest.raises(MeasurementError):
        values_from_log("nf_db = 3.1 dB\n", ["nf_db"])
    with pytest.raises(MeasurementError):
        values_from_log("nf_db = inf\n", ["nf_db"])
    with pytest.raises(MeasurementError):
        values_from_log("nf_db = 3.1\nnf_db = 3.2\n", ["nf_db"])
