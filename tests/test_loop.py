import re
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

from kit import ROOT
from lna import MeasurementError
from lna.loop import (current_ratio, double_injection, injection_currents, lowest_margin,
                      phase_margin, unity_crossing, voltage_ratio)

sys.path.insert(0, str(ROOT / "benches"))
import rfbench  # noqa: E402

FREQUENCY = np.logspace(1, 9, 801)


def two_pole(frequency, dc_gain=1000.0, first=1e3, second=1e6):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def capacitive_load(frequency, resistance=10e6, capacitance=4e-12):
    return resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)


def two_pole_margin(dc_gain=1000.0, first=1e3, second=1e6):
    unity = brentq(lambda f: abs(two_pole(f, dc_gain, first, second)) - 1, first, 1e3 * second)
    return unity, 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))


def solved_runs(gain, driver, load):
    """Node voltages and branch currents of a driver (EMF -A v_load behind Zo) into ZL."""
    # voltage run, 1 V in series with its + side on the load
    v_load = 1 / (1 + gain + driver / load)
    v_driver = v_load - 1

    # current run, 1 A into the joined node
    v_node = 1 / (1 / load + (1 + gain) / driver)
    return v_driver, v_load, (1 + gain) * v_node / driver, v_node / load


# combination and signs

def test_double_injection_gives_true_loop_gain():
    gain, load, driver = two_pole(FREQUENCY), capacitive_load(FREQUENCY), 3.4e3
    tv = gain + driver / load
    ti = (1 + gain) * load / driver
    true = gain * load / (load + driver)
    assert np.max(np.abs(double_injection(tv, ti) / true - 1)) < 1e-9


def test_ratios_from_solved_circuit():
    gain, load, driver = two_pole(FREQUENCY), capacitive_load(FREQUENCY), 3.4e3
    v_driver, v_load, i_driver, i_load = solved_runs(gain, driver, load)
    tv = voltage_ratio(v_driver, v_load)
    ti = current_ratio(i_driver, i_load)
    assert np.max(np.abs(tv / (gain + driver / load) - 1)) < 1e-9
    assert np.max(np.abs(ti / ((1 + gain) * load / driver) - 1)) < 1e-9

    true = gain * load / (load + driver)
    assert np.max(np.abs(double_injection(tv, ti) / true - 1)) < 1e-9

    # either ratio taken the other way up misses by far
    assert np.max(np.abs(double_injection(-tv, ti) / true - 1)) > 0.5
    assert np.max(np.abs(double_injection(tv, 1 / ti) / true - 1)) > 0.5


def test_injection_currents_follow_spice_signs():
    # 1 A pushed into the driver's node, 0.25 A of it into the load: the series source
    # (+ on the load) carries -0.25 A from its + node to its - node
    i_driver, i_load = injection_currents(np.array([-0.25 + 0j]), 1.0)
    assert i_load[0] == pytest.approx(0.25)
    assert i_driver[0] == pytest.approx(0.75)


# crossing and margin

def test_known_two_pole_margin():
    unity, margin = two_pole_margin()
    assert margin == pytest.approx(51.8, abs=0.5)
    crossing = unity_crossing(FREQUENCY, two_pole(FREQUENCY))
    assert crossing.margin_deg == pytest.approx(margin, abs=0.1)
    assert crossing.frequency == pytest.approx(unity, rel=5e-3)
    assert crossing.phase_deg == pytest.approx(margin - 180, abs=0.1)


def test_margin_of_a_steeper_loop():
    # a second pole nearer the first leaves less margin
    _, margin = two_pole_margin(second=2e5)
    assert margin == pytest.approx(phase_margin(FREQUENCY, two_pole(FREQUENCY, second=2e5)),
                                   abs=0.1)
    assert margin < 30


def test_first_crossing_is_taken():
    # above 100 MHz the gain climbs back over 1 and falls again
    gain = two_pole(FREQUENCY)
    gain[(FREQUENCY > 1e8) & (FREQUENCY < 1e9)] *= 1e6
    assert np.abs(gain[FREQUENCY > 1e8][0]) > 1
    assert phase_margin(FREQUENCY, gain) == pytest.approx(two_pole_margin()[1], abs=0.1)


def test_voltage_injection_alone_reads_high():
    # Zo of 20 kohm against 4 pF: |Zo/ZL| is 0.5 near the crossing
    gain, load, driver = two_pole(FREQUENCY), capacitive_load(FREQUENCY), 20e3
    true = phase_margin(FREQUENCY, gain * load / (load + driver))
    v_driver, v_load, i_driver, i_load = solved_runs(gain, driver, load)
    tv = voltage_ratio(v_driver, v_load)
    ti = current_ratio(i_driver, i_load)

    assert phase_margin(FREQUENCY, tv) > true + 5
    assert phase_margin(FREQUENCY, double_injection(tv, ti)) == pytest.approx(true, abs=0.1)


# garbled input

def test_no_unity_crossing_fails():
    with pytest.raises(MeasurementError, match="does not fall below 1"):
        unity_crossing(FREQUENCY[:300], two_pole(FREQUENCY[:300]))
    with pytest.raises(MeasurementError, match="below 1"):
        unity_crossing(FREQUENCY, two_pole(FREQUENCY, dc_gain=0.5))


def test_positive_feedback_fails():
    with pytest.raises(MeasurementError, match="negative feedback"):
        phase_margin(FREQUENCY, -two_pole(FREQUENCY))


def test_nan_fails():
    gain = two_pole(FREQUENCY)
    gain[450] = np.nan
    with pytest.raises(MeasurementError):
        phase_margin(FREQUENCY, gain)
    with pytest.raises(MeasurementError):
        double_injection(gain, np.ones(FREQUENCY.size))
    with pytest.raises(MeasurementError):
        voltage_ratio(gain, np.ones(FREQUENCY.size))


def test_unequal_lengths_fail():
    gain = two_pole(FREQUENCY)
    with pytest.raises(MeasurementError):
        phase_margin(FREQUENCY[:-1], gain)
    with pytest.raises(MeasurementError):
        double_injection(gain, gain[:-1])
    with pytest.raises(MeasurementError):
        voltage_ratio(gain[:-1], gain)
    with pytest.raises(MeasurementError):
        current_ratio(gain, gain[1:])


def test_unsorted_frequency_fails():
    with pytest.raises(MeasurementError):
        phase_margin(FREQUENCY[::-1], two_pole(FREQUENCY))


# lowest of the codes

def test_lowest_margin_in_both_orders():
    assert lowest_margin({"code0": 61.0, "code7": 52.5, "trimmed": 58.0}) == ("code7", 52.5)
    assert lowest_margin({"trimmed": 58.0, "code7": 52.5, "code0": 61.0}) == ("code7", 52.5)
    assert lowest_margin({"code0": 52.5, "code7": 61.0}) == ("code0", 52.5)
    assert lowest_margin({"code7": 61.0, "code0": 52.5}) == ("code0", 52.5)


def test_lowest_margin_bad_input_fails():
    with pytest.raises(MeasurementError):
        lowest_margin({})
    with pytest.raises(MeasurementError):
        lowest_margin({"code0": 61.0, "code7": float("nan")})


# the bench's own injection sources, on a known loop in ngspice

SYNTHETIC = """synthetic loop with the bench's injection sources
.param inject_v=1 inject_i=0

* driver: -1000 with poles at 1 kHz and 1 MHz, behind 3.4 kohm
Egain a 0 pg 0 -1000
R1 a b 1k
C1 b 0 159.15494309189535n
Ebuffer c 0 b 0 1
R2 c d 1k
C2 d 0 159.15494309189535p
Edrive emf 0 d 0 1
Rdriver emf ota 3.4k

* load: 4 pF and 10 Mohm
Cload pg 0 4p
Rload pg 0 10meg

{injection}
.control
set numdgt=10
ac dec 100 10 1g
wrdata voltage_synthetic.txt v(ota) v(pg)
alterparam inject_v=0
alterparam inject_i=1
reset
ac dec 100 10 1g
wrdata current_synthetic.txt i(vinject)
.endc
.end
"""


def injection_lines():
    text = (ROOT / "benches/lna_core_open.spice").read_text()
    lines = re.findall(r"^[VI]inject\b.*$", text, re.MULTILINE)
    assert len(lines) == 2
    return "\n".join(lines)


def test_bench_reads_known_loop(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "synthetic.sp").write_text(SYNTHETIC.format(injection=injection_lines()))
    run = subprocess.run(["ngspice", "-b", "synthetic.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    frequency, measured = rfbench.loop_gain(tmp_path, "synthetic")
    assert frequency.size == 801
    gain, load = two_pole(frequency), capacitive_load(frequency)
    true = gain * load / (load + 3.4e3)

    # T_v T_i - 1 cancels where |T| is far below 1, so the comparison stops at 1e-4
    kept = np.abs(true) > 1e-4
    assert np.count_nonzero(kept) > 500
    assert np.max(np.abs(measured[kept] / true[kept] - 1)) < 1e-6
    assert phase_margin(frequency, measured) == pytest.approx(phase_margin(frequency, true),
                                                              abs=0.01)


# the open core must stay lna_core but for the break

def instances(path):
    text = (ROOT / path).read_text()
    return [line.split() for line in text.splitlines()
            if line[:1].lower() == "x" or line.startswith(".subckt")]


def test_open_core_follows_lna_core():
    core = instances("spice/lna_core.spice")
    opened = instances("benches/lna_core_open.spice")
    bias = [index for index, words in enumerate(core) if words[0] == "xbias"]
    assert len(bias) == 1
    index = bias[0]
    assert core[index][8:10] == ["pg", "pg"]
    assert opened[index][8:10] == ["ota", "pg"]
    opened[index][8] = "pg"
    assert opened == core
