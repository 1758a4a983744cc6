import shutil
import subprocess

import numpy as np
import pytest
import skrf

from lna import (MeasurementError, make_network, network_from_drives, read_wrdata,
                 sparameter_figures, worst_stability)
from lna.sparam import forward_s21_db, gain_step_db

FREQUENCY = np.linspace(0.1e9, 20e9, 1991)


def attenuator(loss_db, frequency=FREQUENCY):
    through = np.full(frequency.shape, 10 ** (-loss_db / 20), dtype=complex)
    zero = np.zeros(frequency.shape, dtype=complex)
    return make_network(frequency, zero, through, through, zero)


@pytest.mark.parametrize("loss_db", [3.0, 6.0])
def test_matched_attenuator(loss_db):
    s21 = 10 ** (-loss_db / 20)
    figures = sparameter_figures(attenuator(loss_db))
    assert figures.s21_min_db == pytest.approx(-loss_db)
    assert figures.k_min == pytest.approx((1 + s21**4) / (2 * s21**2))
    assert figures.delta_max == pytest.approx(s21**2)


def test_in_band_extremes():
    # S21 dips and S11 peaks at 2.45 GHz, with larger swings outside the band
    offset = (FREQUENCY - 2.45e9) / 1e9
    s21 = 10 ** ((15 - 2 * np.cos(3 * offset)) / 20) * np.exp(-1j * FREQUENCY / 1e9)
    s11 = 10 ** ((-12 + 3 * np.cos(3 * offset)) / 20) + 0j
    s12 = np.full(FREQUENCY.shape, 0.01 + 0j)
    s22 = np.full(FREQUENCY.shape, 0.2 + 0j)
    figures = sparameter_figures(make_network(FREQUENCY, s11, s21, s12, s22))

    assert figures.s21_min_db == pytest.approx(13.0, abs=1e-6)
    assert figures.s11_max_db == pytest.approx(-9.0, abs=1e-6)


def test_worst_over_codes_in_both_orders():
    # the 3 dB pad has the lower K and the higher |delta|
    networks = [attenuator(6.0), attenuator(3.0), attenuator(10.0)]
    forward = worst_stability(networks)
    reverse = worst_stability(networks[::-1])

    s21 = 10 ** (-3.0 / 20)
    for worst in (forward, reverse):
        assert worst.k_min == pytest.approx((1 + s21**4) / (2 * s21**2))
        assert worst.delta_max == pytest.approx(s21**2)
    assert forward.k_index == forward.delta_index == 1
    assert reverse.k_index == reverse.delta_index == 1


def test_k_and_delta_from_different_codes():
    # code 0 has the highest |delta| through a large S11 S22, code 1 the lowest K
    frequency = FREQUENCY
    ones = np.ones(frequency.shape, dtype=complex)
    reflective = make_network(frequency, 0.9 * ones, 0.1 * ones, 0.1 * ones, 0.9 * ones)
    gainy = make_network(frequency, 0.3 * ones, 10.0 * ones, 0.05 * ones, 0.3 * ones)

    worst = worst_stability([reflective, gainy])
    assert worst.k_index == 1 and worst.delta_index == 0
    assert worst.delta_max == pytest.approx(abs(0.81 - 0.01))
    k_gainy = (1 - 0.09 - 0.09 + abs(0.09 - 0.5) ** 2) / (2 * 0.5)
    assert worst.k_min == pytest.approx(k_gainy)

    swapped = worst_stability([gainy, reflective])
    assert (swapped.k_index, swapped.delta_index) == (0, 1)
    assert (swapped.k_min, swapped.delta_max) == (worst.k_min, worst.delta_max)


def test_band_not_covered_fails():
    with pytest.raises(MeasurementError):
        sparameter_figures(attenuator(6.0, np.linspace(0.1e9, 10e9, 100)))
    with pytest.raises(MeasurementError):
        sparameter_figures(attenuator(6.0, np.linspace(2.45e9, 20e9, 100)))
    with pytest.raises(MeasurementError):
        worst_stability([attenuator(6.0), attenuator(6.0, np.linspace(0.5e9, 20e9, 100))])
    with pytest.raises(MeasurementError):
        worst_stability([])


def test_bad_data_fail():
    ones = np.ones(FREQUENCY.shape, dtype=complex)
    with pytest.raises(MeasurementError):
        make_network(FREQUENCY, ones, ones, ones, ones[:-1])
    with pytest.raises(MeasurementError):
        make_network(FREQUENCY, ones, np.where(FREQUENCY > 5e9, np.nan, ones), ones, ones)


def test_drives_of_a_series_resistor():
    # 1 V EMF behind 50 ohm, a 30 ohm series resistor, 50 ohm load
    frequency = np.array([1e9, 2e9, 3e9])
    current = 1 / (50 + 30 + 50)
    near = np.full(3, 1 - 50 * current, dtype=complex)
    far = np.full(3, 50 * current, dtype=complex)
    network = network_from_drives(frequency, (near, far), (far, near))

    assert network.s[0, 0, 0] == pytest.approx(30 / 130)
    assert network.s[0, 1, 0] == pytest.approx(100 / 130)
    assert network.s[0, 0, 1] == pytest.approx(100 / 130)
    assert network.s[0, 1, 1] == pytest.approx(30 / 130)


DRIVE_DECK = """asymmetric L pad driven from either port
V1 emf1 0 dc 0 ac {forward}
R1 emf1 p1 50
V2 emf2 0 dc 0 ac {reverse}
R2 emf2 p2 50
Ra p1 p2 20
Rb p2 0 100
Cb p2 0 1p
.control
ac lin 5 1g 3g
wrdata {name}.txt v(p1) v(p2)
.endc
.end
"""


def test_drives_from_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    for name, forward, reverse in (("forward", 1, 0), ("reverse", 0, 1)):
        (tmp_path / f"{name}.sp").write_text(DRIVE_DECK.format(name=name, forward=forward,
                                                                 reverse=reverse))
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True,
                             text=True, timeout=60)
        assert run.returncode == 0, run.stdout + run.stderr

    frequency, forward = read_wrdata(tmp_path / "forward.txt", 2, complex_values=True)
    _, reverse = read_wrdata(tmp_path / "reverse.txt", 2, complex_values=True)
    network = network_from_drives(frequency, forward, reverse)

    # Z of the L pad: Z11 = Ra + Zb, Z12 = Z21 = Z22 = Zb, with Zb = 100 ohm || 1 pF
    shunt = 100 / (1 + 2j * np.pi * frequency * 100 * 1e-12)
    z = np.empty((len(frequency), 2, 2), dtype=complex)
    z[:, 0, 0] = 20 + shunt
    z[:, 0, 1] = z[:, 1, 0] = z[:, 1, 1] = shunt
    expected = skrf.network.z2s(z, z0=50)
    assert np.allclose(network.s, expected, atol=1e-6)
    assert abs(network.s[0, 0, 0] - network.s[0, 1, 1]) > 0.1


# low-gain step from forward runs alone
BAND = np.linspace(2.40e9, 2.48e9, 17)


def forward_run(s21_db, frequency=BAND):
    # a matched two-port: v1 = emf / 2, v2 = S21 emf / 2
    s21 = 10 ** (np.asarray(s21_db, dtype=float) / 20) * np.exp(-1j * frequency / 1e9)
    return np.full(frequency.shape, 0.5 + 0j), s21 / 2


def test_forward_s21_is_the_band_minimum():
    # 15 dB at the centre, 1 dB lower at both edges, 5 dB outside the band
    frequency = np.linspace(2.3e9, 2.6e9, 31)
    offset = (frequency - 2.44e9) / 0.04e9
    s21_db = np.where(np.abs(frequency - 2.44e9) <= 0.04e9 + 1, 15 - offset**2, 5.0)
    assert forward_s21_db(frequency, forward_run(s21_db, frequency)) == pytest.approx(14.0)


def test_step_is_high_minus_low_in_either_order():
    high = forward_s21_db(BAND, forward_run(np.full(BAND.shape, 15.0)))
    low = forward_s21_db(BAND, forward_run(np.full(BAND.shape, 4.5)))
    assert gain_step_db(high, low) == pytest.approx(10.5)
    assert gain_step_db(low, high) == pytest.approx(-10.5)


@pytest.mark.parametrize("garble", ["nan", "short", "dead"])
def test_bad_forward_run_fails(garble):
    driven, other = forward_run(np.full(BAND.shape, 10.0))
    frequency = BAND
    if garble == "nan":
        other = other.copy()
        other[3] = np.nan
    elif garble == "short":
        other = other[:-1]
    else:
        other = np.zeros(BAND.shape, dtype=complex)
    with pytest.raises(MeasurementError):
        forward_s21_db(frequency, (driven, other))


def test_forward_run_outside_the_band_fails():
    frequency = np.linspace(1.0e9, 2.0e9, 11)
    with pytest.raises(MeasurementError):
        forward_s21_db(frequency, forward_run(np.full(frequency.shape, 10.0), frequency))


def test_step_of_a_failed_figure_fails():
    with pytest.raises(MeasurementError):
        gain_step_db(15.0, float("nan"))
