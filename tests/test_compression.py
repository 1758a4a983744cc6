import shutil
import subprocess

import numpy as np
import pytest

from lna import MeasurementError, predicted_iip3_dbm, tone_gain_db
from lna.compression import (COARSE_DBM, compression_point, fine_powers, record_gains,
                             small_signal_gain_db)
from lna.units import dbm_to_watts, watts_to_dbm

RS = 50.0
FREQUENCY = 2.44e9
SETTLE, RECORD = 20e-9, 50e-9

# y = c1 x + c3 x^3 on the voltage x at the matched input, output across the 50 ohm load:
# 14 dB of gain and an IIP3 of -8 dBm
C1 = 5.0
C3 = -(2.0 / 3.0) * C1 / (RS * dbm_to_watts(-8.0))


def closed_form_p1db(c1, c3):
    """Available power at which |1 + (3/4)(c3/c1) A^2| = 10^(-1/20)."""
    amplitude_squared = (1 - 10 ** (-1 / 20)) * (4 / 3) * abs(c1 / c3)
    return float(watts_to_dbm(amplitude_squared / (2 * RS)))


def cubic_gain_db(powers, c1=C1, c3=C3):
    amplitude = np.sqrt(2 * RS * dbm_to_watts(np.asarray(powers, dtype=float)))
    return 20 * np.log10(np.abs(c1 + 0.75 * c3 * amplitude**2))


def full_sweep(c1=C1, c3=C3):
    coarse = list(COARSE_DBM)
    fine = fine_powers(coarse, cubic_gain_db(coarse, c1, c3))
    powers = coarse + fine
    return powers, cubic_gain_db(powers, c1, c3)


def test_closed_form_is_below_iip3():
    expected = closed_form_p1db(C1, C3)
    assert predicted_iip3_dbm(C1, C3) == pytest.approx(-8.0, abs=1e-9)
    assert predicted_iip3_dbm(C1, C3) - expected == pytest.approx(9.64, abs=0.01)


def test_cubic_curve():
    # a factor of 2 in power is 3 dB, a sign slip in the 1 dB step about 4 dB
    powers, gains = full_sweep()
    result = compression_point(powers, gains, widest_bracket_db=1.0)
    assert result.p1db_dbm == pytest.approx(closed_form_p1db(C1, C3), abs=0.02)
    assert result.gain_small_db == pytest.approx(20 * np.log10(C1), abs=1e-9)
    assert result.bracket_dbm[1] - result.bracket_dbm[0] <= 0.5


def test_weaker_curve_moves_with_it():
    # c3 four times smaller puts P1dB 6 dB higher
    powers = [-30, -27, -24, -20, -16, -13, -12.5, -12, -11.5, -11, -9, -6]
    result = compression_point(powers, cubic_gain_db(powers, C1, C3 / 4))
    assert result.p1db_dbm == pytest.approx(closed_form_p1db(C1, C3) + 6.02, abs=0.03)


def test_fine_pass_brackets_the_knee():
    coarse = list(COARSE_DBM)
    fine = fine_powers(coarse, cubic_gain_db(coarse))
    assert len(fine) == 3
    assert min(fine) < closed_form_p1db(C1, C3) < max(fine)
    assert not set(fine) & set(coarse)


def test_either_order():
    powers, gains = full_sweep()
    forward = compression_point(powers, gains)
    reverse = compression_point(powers[::-1], gains[::-1])
    assert forward == reverse
    assert forward.powers_dbm == tuple(sorted(powers))

    shuffled = np.random.default_rng(3).permutation(len(powers))
    mixed = compression_point(np.asarray(powers)[shuffled], gains[shuffled])
    assert mixed == forward


def test_from_waveforms():
    # the gains read from records of the cubic, as the bench reads them
    time = np.arange(0, SETTLE + RECORD + 0.5e-9, 2e-12)
    powers, _ = full_sweep()
    gains = []
    for power in powers:
        amplitude = np.sqrt(2 * RS * dbm_to_watts(power))
        x = amplitude * np.cos(2 * np.pi * FREQUENCY * time + 0.7)
        gains.append(tone_gain_db(time, C1 * x + C3 * x**3, FREQUENCY, power,
                                  settle=SETTLE, record=RECORD))
    result = compression_point(powers, gains)
    assert result.p1db_dbm == pytest.approx(closed_form_p1db(C1, C3), abs=0.02)


def test_small_signal_is_extrapolated():
    powers = np.array([-30.0, -27.0])
    assert small_signal_gain_db(powers, cubic_gain_db(powers)) == pytest.approx(
        20 * np.log10(C1), abs=1e-9)


@pytest.mark.parametrize("missing", [np.nan, None])
def test_missing_gain_fails(missing):
    powers, gains = full_sweep()
    gains = list(gains)
    gains[4] = missing
    with pytest.raises(MeasurementError, match="no gain|numbers"):
        compression_point(powers, gains)


def test_missing_power_fails():
    powers, gains = full_sweep()
    powers[2] = np.nan
    with pytest.raises(MeasurementError, match="no gain"):
        compression_point(powers, gains)


def test_lengths_differ_fail():
    powers, gains = full_sweep()
    with pytest.raises(MeasurementError, match="one length"):
        compression_point(powers, gains[:-1])


def test_repeated_power_fails():
    powers, gains = full_sweep()
    powers = powers + [powers[3]]
    gains = list(gains) + [gains[3] - 0.01]
    with pytest.raises(MeasurementError, match="twice"):
        compression_point(powers, gains)


def test_stops_short_fails():
    powers = [-30, -27, -24, -21, -19]
    with pytest.raises(MeasurementError, match="never"):
        compression_point(powers, cubic_gain_db(powers))


def test_starts_compressed_fails():
    powers = [-21, -19, -18, -17, -15, -12]
    with pytest.raises(MeasurementError, match="starts compressed"):
        compression_point(powers, cubic_gain_db(powers))


def test_expanding_start_fails():
    powers = [-30, -27, -24, -18, -15, -12]
    gains = cubic_gain_db(powers)
    gains[1] += 0.3
    with pytest.raises(MeasurementError, match="starts compressed"):
        compression_point(powers, gains)


def test_wide_bracket_fails():
    powers = list(COARSE_DBM)
    with pytest.raises(MeasurementError, match="bracket"):
        compression_point(powers, cubic_gain_db(powers), widest_bracket_db=1.0)


def test_garbled_record_fails(cases):
    records = {-30.0: cases / "record_garbled.txt"}
    with pytest.raises(MeasurementError, match="not a number"):
        record_gains(records, FREQUENCY, SETTLE, RECORD)


def test_missing_record_fails(cases):
    with pytest.raises(MeasurementError, match="no such file"):
        record_gains({-30.0: cases / "no_such_record.txt"}, FREQUENCY, SETTLE, RECORD)


CUBIC_DECK = """one tone into a memoryless cubic transconductor
* ngspice takes v(in)^3 of the magnitude, so the cube is written as a product.
.options reltol=1e-6 vntol=1e-10 abstol=1e-15
.param emf=0.02
V1 emf 0 dc 0 sin(0 {emf} 2.44G)
Rs emf in 50
Rin in 0 50
Bgm out 0 I = -(0.1*v(in) - 0.5*v(in)*v(in)*v(in))
Rl out 0 50
.control
CONTROL
.endc
.end
"""


def test_ngspice_cubic(tmp_path):
    # 5 x - 25 x^3 across the load, an IIP3 of 4.26 dBm, so P1dB at -5.38 dBm
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    powers = [-18.0, -15.0, -10.0, -7.0, -6.0, -5.5, -5.0, -4.0]
    control = ""
    for index, power in enumerate(powers):
        emf = np.sqrt(8 * RS * dbm_to_watts(power))
        control += (f"alterparam emf={emf:.8g}\nreset\ntran 10p 70.5n 0 10p\n"
                    f"wrdata point_{index}.txt v(out)\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "cubic.sp").write_text(CUBIC_DECK.replace("CONTROL", control))
    run = subprocess.run(["ngspice", "-b", "cubic.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    records = {power: tmp_path / f"point_{index}.txt" for index, power in enumerate(powers)}
    result = compression_point(*record_gains(records, FREQUENCY, SETTLE, RECORD))
    assert closed_form_p1db(5.0, -25.0) == pytest.approx(-5.38, abs=0.01)
    assert result.p1db_dbm == pytest.approx(closed_form_p1db(5.0, -25.0), abs=0.05)
    assert result.gain_small_db == pytest.approx(20 * np.log10(5.0), abs=0.02)
