import numpy as np
import pytest

from lna import MeasurementError, predicted_iip3_dbm, refer_to_input, taylor_coefficients


def test_iip3_formula_by_hand():
    # c1 = 0.1 S, c3 = -0.5 A/V^3: 2 * 0.1 / (3 * 0.5 * 50) = 2.667 mW = 4.26 dBm
    assert predicted_iip3_dbm(0.1, -0.5) == pytest.approx(4.2597, abs=1e-3)
    assert predicted_iip3_dbm(0.1, 0.5) == pytest.approx(4.2597, abs=1e-3)

    # doubling c3 halves the intercept power
    assert predicted_iip3_dbm(0.1, -1.0) == pytest.approx(4.2597 - 3.0103, abs=1e-3)


def test_iip3_needs_a_cubic_term():
    with pytest.raises(MeasurementError):
        predicted_iip3_dbm(0.1, 0.0)
    with pytest.raises(MeasurementError):
        predicted_iip3_dbm(np.nan, -0.5)


def test_refer_to_input():
    c1, c3 = refer_to_input(0.05, -0.2, q_in=1.1)
    assert c1 == pytest.approx(0.05 * 2.2)
    assert c3 == pytest.approx(-0.2 * 2.2**3)

    # the match's voltage gain of 2.2 costs 20 log10(2.2) = 6.85 dB of IIP3
    drop = predicted_iip3_dbm(0.05, -0.2) - predicted_iip3_dbm(c1, c3)
    assert drop == pytest.approx(6.848, abs=1e-3)


def test_fit_recovers_polynomial():
    x0 = 0.62
    x = np.linspace(0.45, 0.80, 71)
    u = x - x0
    y = 2e-3 + 0.05 * u + 0.02 * u**2 - 0.3 * u**3 + 0.1 * u**4

    fit = taylor_coefficients(x, y, x0, window=0.1)
    assert fit.y0 == pytest.approx(2e-3, rel=1e-9)
    assert fit.c1 == pytest.approx(0.05, rel=1e-9)
    assert fit.c3 == pytest.approx(-0.3, rel=1e-7)
    assert fit.c1_over_y0 == pytest.approx(25.0, rel=1e-9)


@pytest.mark.parametrize("x0", [0.60, 0.66, 0.76])
def test_fit_recovers_tanh(x0):
    amplitude, slope, centre = 4e-3, 6.0, 0.60
    x = np.linspace(0.40, 0.85, 181)
    y = amplitude * np.tanh(slope * (x - centre))

    # derivatives of tanh at u: 1 - t^2 and -2 (1 - t^2)(1 - 3 t^2)
    t = np.tanh(slope * (x0 - centre))
    c1 = amplitude * slope * (1 - t**2)
    c3 = amplitude * slope**3 * (-2 * (1 - t**2) * (1 - 3 * t**2)) / 6

    fit = taylor_coefficients(x, y, x0, window=0.08)
    assert fit.c1 == pytest.approx(c1, rel=1e-3)
    assert fit.c3 == pytest.approx(c3, rel=1e-2)
    assert np.sign(fit.c3) == np.sign(c3)


def test_bad_sweeps_fail():
    x = np.linspace(0.5, 0.7, 21)
    y = x**2

    with pytest.raises(MeasurementError):
        taylor_coefficients(x[:8], y[:8], 0.52)
    with pytest.raises(MeasurementError):
        taylor_coefficients(x[::-1], y[::-1], 0.6)
    with pytest.raises(MeasurementError):
        taylor_coefficients(np.r_[x[:10], x[9:]], np.r_[y[:10], y[9:]], 0.6)
    with pytest.raises(MeasurementError):
        taylor_coefficients(x, y, 0.75)
    with pytest.raises(MeasurementError):
        taylor_coefficients(x, np.where(x > 0.6, np.nan, y), 0.6)
    with pytest.raises(MeasurementError):
        taylor_coefficients(x, y, 0.6, window=0.02)
