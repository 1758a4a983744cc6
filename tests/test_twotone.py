import shutil
import subprocess

import numpy as np
import pytest

from lna import MeasurementError, predicted_iip3_dbm, read_wrdata, tone_gain_db, two_tone_iip3
from lna.units import dbm_to_watts

RS = 50.0
PIN_DBM = -30.0
F1, F2 = 2.43e9, 2.45e9

# peak voltage per tone at the matched input for -30 dBm available
AMPLITUDE = np.sqrt(2 * RS * dbm_to_watts(PIN_DBM))


def cubic_output(time, k1, k3, extra=()):
    x = AMPLITUDE * (np.cos(2 * np.pi * F1 * time + 0.3) + np.cos(2 * np.pi * F2 * time + 1.1))
    y = k1 * x + k3 * x**3
    for amplitude, frequency in extra:
        y = y + amplitude * np.cos(2 * np.pi * frequency * time)
    return y


def simulator_time(stop=125e-9, seed=7):
    # uneven steps of 3 to 5 ps, as an adaptive transient gives
    rng = np.random.default_rng(seed)
    steps = 5e-12 * (0.6 + 0.4 * rng.random(int(stop / 3e-12)))
    time = np.r_[0.0, np.cumsum(steps)]
    return time[time <= stop]


def k3_for(k1, iip3_dbm):
    return -(2.0 / 3.0) * k1 / (RS * dbm_to_watts(iip3_dbm))


def test_cubic_gives_formula():
    # y = c1 x + c3 x^3 as a current into the 50 ohm load, c1 = 0.1 S and
    # c3 = -0.5 A/V^3: 4.26 dBm by 2 c1 / (3 c3 Rs)
    time = simulator_time()
    current = cubic_output(time, 0.1, -0.5)
    result = two_tone_iip3(time, RS * current, F1, F2, PIN_DBM)

    expected = predicted_iip3_dbm(0.1, -0.5)
    assert expected == pytest.approx(4.26, abs=0.01)
    assert result.iip3_dbm == pytest.approx(expected, abs=0.05)
    assert result.gain_db == pytest.approx(20 * np.log10(0.1 * RS), abs=0.05)


def test_gain_and_sides():
    time = simulator_time()
    k1 = 4.0
    result = two_tone_iip3(time, cubic_output(time, k1, k3_for(k1, -6.0)), F1, F2, PIN_DBM)

    # gain compression at -30 dBm moves the reading by 0.05 dB
    assert result.iip3_dbm == pytest.approx(-6.0, abs=0.1)
    assert result.iip3_lower_dbm == pytest.approx(result.iip3_upper_dbm, abs=0.01)
    assert result.gain_db == pytest.approx(20 * np.log10(k1), abs=0.15)
    assert result.tone_dbm[0] - result.im3_dbm[0] == pytest.approx(48.0, abs=0.2)


@pytest.mark.parametrize("side", ["lower", "upper"])
def test_tones_in_either_order(side):
    # a spur three times the IM3 product on one side lowers that side's IIP3
    spur = 2 * F1 - F2 if side == "lower" else 2 * F2 - F1
    time = simulator_time()
    voltage = cubic_output(time, 4.0, k3_for(4.0, -6.0), extra=[(5e-4, spur)])

    forward = two_tone_iip3(time, voltage, F1, F2, PIN_DBM)
    reverse = two_tone_iip3(time, voltage, F2, F1, PIN_DBM)
    assert forward == reverse

    sides = {"lower": forward.iip3_lower_dbm, "upper": forward.iip3_upper_dbm}
    other = "upper" if side == "lower" else "lower"
    assert sides[side] < sides[other] - 3.0
    assert forward.iip3_dbm == sides[side]


@pytest.mark.parametrize("record", [50e-9, 100e-9])
def test_single_tone_gain(record):
    time = simulator_time()
    voltage = 5.0 * AMPLITUDE * np.cos(2 * np.pi * 2.44e9 * time + 0.4)
    gain = tone_gain_db(time, voltage, 2.44e9, PIN_DBM, record=record)
    assert gain == pytest.approx(20 * np.log10(5.0), abs=1e-3)


def test_single_tone_off_bin_fails():
    # 40 ns hold 97.6 periods of 2.44 GHz
    time = simulator_time()
    voltage = AMPLITUDE * np.cos(2 * np.pi * 2.44e9 * time)
    with pytest.raises(MeasurementError, match="not on a bin"):
        tone_gain_db(time, voltage, 2.44e9, PIN_DBM, record=40e-9)


def test_truncated_record_fails():
    time = simulator_time(stop=119.9e-9)
    with pytest.raises(MeasurementError, match="before the window ends"):
        two_tone_iip3(time, cubic_output(time, 4.0, -100.0), F1, F2, PIN_DBM)


def test_truncated_spectrum_fails():
    # 256 points over 100 ns reach 1.28 GHz only
    time = simulator_time()
    with pytest.raises(MeasurementError, match="outside the spectrum"):
        two_tone_iip3(time, cubic_output(time, 4.0, -100.0), F1, F2, PIN_DBM, points=256)


def test_late_start_fails():
    time = simulator_time()
    late = time >= 21e-9
    with pytest.raises(MeasurementError, match="after the settle"):
        two_tone_iip3(time[late], cubic_output(time[late], 4.0, -100.0), F1, F2, PIN_DBM)


def test_off_bin_tone_fails():
    time = simulator_time()
    with pytest.raises(MeasurementError, match="not on a bin"):
        two_tone_iip3(time, cubic_output(time, 4.0, -100.0), 2.435e9, F2, PIN_DBM)


def test_coarse_steps_fail():
    time = np.arange(0, 125e-9, 25e-12)
    with pytest.raises(MeasurementError, match="too coarse"):
        two_tone_iip3(time, cubic_output(time, 4.0, -100.0), F1, F2, PIN_DBM)


def test_one_sample_too_many():
    # 10 ps samples over the closed window [20 ns, 120 ns] are 10001 points
    step = 10e-12
    time = 20e-9 + np.arange(10001) * step
    k1 = 4.0
    voltage = cubic_output(time, k1, k3_for(k1, -6.0))
    result = two_tone_iip3(time, voltage, F1, F2, PIN_DBM)
    assert result.iip3_dbm == pytest.approx(-6.0, abs=0.1)

    # Read without resampling, the tones sit 0.024 bin off and leak over
    # the IM3 products.
    powers = 2 * np.abs(np.fft.rfft(voltage) / len(voltage)) ** 2 / RS
    duration = len(voltage) * step

    def power(frequency):
        return 10 * np.log10(powers[round(frequency * duration)])

    naive = min(PIN_DBM + (power(F1) - power(2 * F1 - F2)) / 2,
                PIN_DBM + (power(F2) - power(2 * F2 - F1)) / 2)
    assert 3.0 < result.iip3_dbm - naive < 7.0


@pytest.mark.parametrize("spur", [2.40e9, 2.42e9, 2.48e9])
def test_dirty_product_fails(spur):
    # a spur one bin beside an IM3 product, 10 dB under it
    time = simulator_time()
    k1 = 4.0
    im3_amplitude = np.sqrt(2 * RS * dbm_to_watts(PIN_DBM + 12 - 48))
    voltage = cubic_output(time, k1, k3_for(k1, -6.0), extra=[(0.3 * im3_amplitude, spur)])
    with pytest.raises(MeasurementError, match="IM3 product"):
        two_tone_iip3(time, voltage, F1, F2, PIN_DBM)


def test_dirty_tone_fails():
    time = simulator_time()
    voltage = cubic_output(time, 4.0, k3_for(4.0, -6.0), extra=[(0.02, 2.44e9)])
    with pytest.raises(MeasurementError, match="tone"):
        two_tone_iip3(time, voltage, F1, F2, PIN_DBM)


CUBIC_DECK = """two tones into a memoryless cubic transconductor
* ngspice takes v(in)^3 of the magnitude, so the cube is written as a product.
* The tight tolerances keep Newton's error well under the IM3 product.
.options reltol=1e-6 vntol=1e-10 abstol=1e-15
V1 src 0 dc 0 sin(0 0.02 2.43G)
V2 emf src dc 0 sin(0 0.02 2.45G)
Rs emf in 50
Rin in 0 50
Bgm out 0 I = -(0.1*v(in) - 0.5*v(in)*v(in)*v(in))
Rl out 0 50
.control
tran 10p 120n 0 10p
wrdata out.txt v(out)
.endc
.end
"""


def test_ngspice_cubic(tmp_path):
    # 0.02 V of EMF per tone is 0.01 V peak at the matched input, -30 dBm
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "cubic.sp").write_text(CUBIC_DECK)
    run = subprocess.run(["ngspice", "-b", "cubic.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    time, (voltage,) = read_wrdata(tmp_path / "out.txt", 1)
    result = two_tone_iip3(time, voltage, F1, F2, PIN_DBM)
    assert result.iip3_dbm == pytest.approx(predicted_iip3_dbm(0.1, -0.5), abs=0.05)
    assert result.gain_db == pytest.approx(20 * np.log10(5.0), abs=0.05)
