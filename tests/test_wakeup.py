import math
import sys

import numpy as np
import pytest

from kit import ROOT
from lna import MeasurementError
from lna import search, wakeup

sys.path.insert(0, str(ROOT / "benches"))
import rfbench  # noqa: E402

TAU = 100e-9
BOUNDS = {"m1": 0.05, "m3": 0.02, "m5": 0.1}
SETTLED = {"m1": 7e-3, "m3": 7e-3, "m5": 12e-3}


def exponential_rise(time, start, tau, final):
    """First-order rise from 0 to final, starting at start."""
    elapsed = np.clip(time - start, 0, None)
    return final * (1 - np.exp(-elapsed / tau))


def bias_record(taus, second_taus=None, step=1e-9):
    """A synthetic enable record on the bias schedule with known time constants."""
    schedule = wakeup.BIAS
    second_taus = second_taus or taus
    time = np.arange(0, schedule.stop + step / 2, step)
    on_first = (time >= schedule.first_rise) & (time < schedule.fall)
    on_second = time >= schedule.second_rise
    currents = {}
    for name in wakeup.PROBES:
        first = exponential_rise(time, schedule.first_rise, taus[name], SETTLED[name])
        second = exponential_rise(time, schedule.second_rise, second_taus[name], SETTLED[name])
        currents[name] = np.where(on_first, first, np.where(on_second, second, 1e-9))
    # the amplifier answers en some tens of ns after the edge starts
    off = time < schedule.first_rise + 20e-9
    supply = -np.where(off, 0.4e-6, 28e-3)
    bench = np.full_like(time, -20.012e-6)
    iref = np.where(off, 0.012, 0.41)
    return time, supply, bench, iref, currents


def settle_expected(tau, bound):
    return tau * math.log(1 / bound)


# settling against a known answer

def test_first_order_rise_settles_at_known_time():
    time = np.linspace(0, 3e-6, 30001)
    values = exponential_rise(time, 0.5e-6, TAU, 1.0)
    measured = wakeup.settling_time(time, values, 0.5e-6, 3e-6, 0.95, 1.05)
    assert measured == pytest.approx(settle_expected(TAU, 0.05), rel=1e-3)


def test_fall_from_above_settles_at_known_time():
    time = np.linspace(0, 3e-6, 30001)
    values = 1.0 + 0.5 * np.exp(-time / TAU)
    measured = wakeup.settling_time(time, values, 0.0, 3e-6, 0.99, 1.01)
    assert measured == pytest.approx(TAU * math.log(0.5 / 0.01), rel=1e-3)


def test_record_inside_from_the_start_settles_at_once():
    time = np.linspace(0, 1e-6, 101)
    assert wakeup.settling_time(time, np.ones_like(time), 0, 1e-6, 0.9, 1.1) == 0.0


def test_ringing_counts_its_last_excursion():
    time = np.linspace(0, 3e-6, 30001)
    values = 1.0 + 0.2 * np.exp(-time / 400e-9) * np.cos(2 * np.pi * time / 200e-9)
    measured = wakeup.settling_time(time, values, 0, 3e-6, 0.98, 1.02)
    last_out = time[np.flatnonzero(np.abs(values - 1) > 0.02)[-1]]
    assert last_out < measured + 1e-12 < last_out + 1e-9


def test_trace_that_never_settles_fails():
    time = np.linspace(0, 3e-6, 3001)
    ramp = time / 3e-6
    with pytest.raises(MeasurementError, match="does not settle"):
        wakeup.settling_time(time, ramp, 0, 3e-6, 0.95, 1.05)


def test_trace_settling_inside_the_hold_fails():
    time = np.linspace(0, 3e-6, 3001)
    values = np.where(time < 2.8e-6, 0.5, 1.0)
    with pytest.raises(MeasurementError, match="does not settle"):
        wakeup.settling_time(time, values, 0, 3e-6, 0.95, 1.05, hold=0.5e-6)


def test_window_outside_the_record_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError, match="outside"):
        wakeup.settling_time(time, np.ones_like(time), 0, 2e-6, 0.9, 1.1)


def test_nan_in_a_trace_fails():
    time = np.linspace(0, 1e-6, 11)
    values = np.ones_like(time)
    values[4] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        wakeup.settling_time(time, values, 0, 1e-6, 0.9, 1.1)


def test_time_average_of_a_ramp_on_an_uneven_step():
    time = np.array([0.0, 0.1, 0.15, 0.6, 1.0])
    assert wakeup.time_average(time, 2 * time, 0.2, 0.8) == pytest.approx(1.0)


# both wake-ups of a record, worst picked in both orders

@pytest.mark.parametrize("slow_second", [False, True])
def test_enable_figures_known_record(slow_second):
    taus = {"m1": 150e-9, "m3": 60e-9, "m5": 40e-9}
    second = {"m1": 300e-9, "m3": 60e-9, "m5": 40e-9} if slow_second else \
        {"m1": 50e-9, "m3": 60e-9, "m5": 40e-9}
    figures = wakeup.enable_figures(*bias_record(taus, second), bounds=BOUNDS)

    first_m1 = settle_expected(150e-9, BOUNDS["m1"])
    second_m1 = settle_expected(second["m1"], BOUNDS["m1"])
    # M3's bound is tighter, so it is the later of the two fast probes
    second_m3 = settle_expected(60e-9, BOUNDS["m3"])
    assert figures.first.latest == "m1"
    assert figures.first.time == pytest.approx(first_m1, rel=5e-3)
    assert figures.second.time == pytest.approx(max(second_m1, second_m3), rel=5e-3)
    assert figures.wakeup == pytest.approx(max(first_m1, second_m1, second_m3), rel=5e-3)
    assert figures.second.latest == ("m1" if slow_second else "m3")

    assert figures.off.off_current == pytest.approx(0.4e-6)
    assert figures.off.iref_off_current == pytest.approx(20.012e-6)
    assert figures.off.iref_off_voltage == pytest.approx(0.012)
    assert figures.supply_on == pytest.approx(28e-3)
    assert figures.settled["m5"] == pytest.approx(12e-3, rel=1e-6)


def test_later_in_both_orders():
    early = wakeup.WakeUp(times={"m1": 0.3e-6}, latest="m1")
    late = wakeup.WakeUp(times={"m3": 0.9e-6}, latest="m3")
    assert wakeup.later(early, late) == ("second", 0.9e-6)
    assert wakeup.later(late, early) == ("first", 0.9e-6)


def test_wake_up_without_a_bound_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError, match="no bound"):
        wakeup.wake_up(time, {"m2": np.ones_like(time)}, {"m2": 1.0}, BOUNDS, 0, 1e-6)


def test_wake_up_to_no_current_is_unsettled():
    time = np.linspace(0, 3e-6, 31)
    result = wakeup.wake_up(time, {"m1": np.zeros_like(time)}, {"m1": 0.0}, BOUNDS, 0, 3e-6)
    assert result.unsettled == ("m1",)
    assert result.time == pytest.approx(3e-6 - wakeup.HOLD)


def test_wake_up_that_never_settles_is_timed_past_the_limit():
    time = np.linspace(0, 3e-6, 3001)
    currents = {"m1": 7e-3 * time / 3e-6, "m3": np.full_like(time, 7e-3)}
    result = wakeup.wake_up(time, currents, SETTLED, BOUNDS, 0, 3e-6)
    assert result.unsettled == ("m1",)
    assert result.latest == "m1"
    assert result.times["m3"] == 0.0
    assert result.time == pytest.approx(3e-6 - wakeup.HOLD)


def test_unsettled_wake_up_fails_the_bias_schedule_limit():
    schedule = wakeup.BIAS
    time, supply, bench, iref, currents = bias_record({"m1": 150e-9, "m3": 60e-9, "m5": 40e-9})
    # M1 still rising at the end of the run: its second wake-up never settles
    ramp = SETTLED["m1"] * (time - schedule.second_rise) / (schedule.stop - schedule.second_rise)
    currents["m1"] = np.where(time >= schedule.second_rise, ramp, currents["m1"])
    figures = wakeup.enable_figures(time, supply, bench, iref, currents, bounds=BOUNDS)
    assert "m1" in figures.second.unsettled
    assert figures.wakeup > 2e-6


def test_wake_up_with_an_empty_bound_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError, match="no band"):
        wakeup.wake_up(time, {"m1": np.ones_like(time)}, {"m1": 1.0}, {"m1": 1.5}, 0, 1e-6)


# records written by the bench

def write_record(path, time, supply, bench, iref, currents):
    columns = [supply, bench, iref] + [currents[name] for name in wakeup.PROBES]
    path.write_text("".join(" ".join(f"{x:.9e} {value[index]:.9e}" for value in columns) + "\n"
                            for index, x in enumerate(time)))


def test_record_round_trip(tmp_path):
    taus = {"m1": 150e-9, "m3": 60e-9, "m5": 40e-9}
    record = bias_record(taus, step=5e-9)
    write_record(tmp_path / "enable.txt", *record)
    read = wakeup.read_enable_record(tmp_path / "enable.txt")
    assert np.allclose(read[0], record[0])
    assert np.allclose(read[4]["m5"], record[4]["m5"])


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        wakeup.read_enable_record(tmp_path / "enable.txt")


def test_garbled_record_fails(cases):
    with pytest.raises(MeasurementError):
        wakeup.read_enable_record(cases / "enable_garbled.txt")


def test_short_record_fails(tmp_path):
    taus = {"m1": 150e-9, "m3": 60e-9, "m5": 40e-9}
    time, supply, bench, iref, currents = bias_record(taus, step=5e-9)
    kept = time < 5e-6
    write_record(tmp_path / "enable.txt", time[kept], supply[kept], bench[kept], iref[kept],
                 {name: values[kept] for name, values in currents.items()})
    with pytest.raises(MeasurementError, match="record covers"):
        wakeup.read_enable_record(tmp_path / "enable.txt")


# calibration of the bounds

FACTORS = [step / 100 for step in range(90, 111)]


def power_law_gain(exponent):
    """Gain in dB of a stage chain whose gain goes as I_REF to the given power."""
    return [20 * exponent * math.log10(factor) for factor in FACTORS]


def test_bounds_of_a_known_power_law():
    # gain as I_REF squared; M1 follows I_REF, M3 its square, M5 does not move up as fast
    currents = {"m1": [7e-3 * f for f in FACTORS], "m3": [7e-3 * f**2 for f in FACTORS],
                "m5": [12e-3 * f**0.5 for f in FACTORS]}
    bounds = wakeup.current_bounds(FACTORS, power_law_gain(2), currents)
    # 0.5 dB is reached at 10^(-0.5/40) below and 10^(0.5/40) above; the lower side is nearer
    down = 1 - 10 ** (-0.5 / 40)
    assert bounds["m1"] == pytest.approx(down, rel=2e-3)
    assert bounds["m3"] == pytest.approx(1 - 10 ** (-0.5 / 20), rel=2e-3)
    assert bounds["m5"] == pytest.approx(1 - 10 ** (-0.5 / 80), rel=2e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_bounds_follow_the_gain_either_way(sign):
    currents = {"m1": [7e-3 * f for f in FACTORS]}
    bounds = wakeup.current_bounds(FACTORS, [sign * gain for gain in power_law_gain(1)], currents)
    assert bounds["m1"] == pytest.approx(1 - 10 ** (-0.5 / 20), rel=2e-3)


def test_bounds_need_a_gain_that_moves():
    currents = {"m1": [7e-3 * f for f in FACTORS]}
    with pytest.raises(MeasurementError, match="moves less"):
        wakeup.current_bounds(FACTORS, power_law_gain(0.1), currents)


def test_bounds_need_the_nominal_point():
    factors = [f for f in FACTORS if f != 1.0]
    with pytest.raises(MeasurementError, match="factor 1"):
        wakeup.current_bounds(factors, [20 * math.log10(f) for f in factors],
                              {"m1": [7e-3 * f for f in factors]})


def test_bounds_refuse_a_garbled_current():
    currents = {"m1": [7e-3 * f for f in FACTORS]}
    currents["m1"][3] = float("nan")
    with pytest.raises(MeasurementError, match="m1"):
        wakeup.current_bounds(FACTORS, power_law_gain(2), currents)


def test_calibrated_bounds_are_set():
    assert set(wakeup.CURRENT_BOUNDS) == set(wakeup.PROBES)
    assert all(0.01 < bound < 0.2 for bound in wakeup.CURRENT_BOUNDS.values())


# envelope of the RF record

def test_envelope_of_a_tone_step():
    frequency = 2.44e9
    time = np.arange(0, 400e-9, 2e-12)
    amplitude = np.where(time < 200e-9, 0.05, 0.1)
    voltage = amplitude * np.sin(2 * np.pi * frequency * time) + 0.02 * time / 400e-9
    ends, measured = wakeup.tone_envelope(time, voltage, frequency)
    assert np.all(np.diff(ends) > 0)
    assert measured[ends < 190e-9] == pytest.approx(0.05, rel=1e-3)
    assert measured[ends > 215e-9] == pytest.approx(0.1, rel=1e-3)


def test_envelope_refuses_a_coarse_step():
    time = np.arange(0, 100e-9, 50e-12)
    with pytest.raises(MeasurementError, match="too coarse"):
        wakeup.tone_envelope(time, np.sin(2 * np.pi * 2.44e9 * time), 2.44e9)


# the bench circuit

def test_bias_schedule_fits_the_limit():
    schedule = wakeup.BIAS
    # an unsettled wake-up is timed at its window's length, which must fail the 2 us limit
    assert schedule.fall - schedule.first_rise - wakeup.HOLD > 2e-6
    assert schedule.stop - schedule.second_rise - wakeup.HOLD > 2e-6
    assert 100e-9 <= schedule.second_rise - schedule.fall <= 1e-6


def test_enable_circuit_drives_en_by_its_waveform(tmp_path):
    where = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.08, "temp": 85,
             "dir": tmp_path}
    deck = rfbench.enable_circuit(where, 3, wakeup.BIAS)
    lines = [line for line in deck.splitlines() if line.startswith("Ven ")]
    assert lines == [f"Ven pinen 0 dc {{vsup*enable}} pwl({wakeup.BIAS.waveform()})"]
    assert "pwl(0 0 1e-06 0 1.01e-06 {vsup} 4e-06 {vsup} 4.01e-06 0 4.3e-06 0 4.31e-06 {vsup})" \
        in deck
    assert str(ROOT / "benches/lna_core_probe.spice") in deck
    assert rfbench.ENABLE_LINE in search.bench_circuit(where, 3)


def instances(path):
    text = (ROOT / path).read_text()
    return [line.split() for line in text.splitlines()
            if line[:1].lower() == "x" or line.startswith(".subckt")]


def test_probe_core_follows_lna_core():
    core = instances("spice/lna_core.spice")
    probed = instances("benches/lna_core_probe.spice")
    stage2 = [index for index, words in enumerate(core) if words[0] == "xstage2"]
    assert len(stage2) == 1
    index = stage2[0]
    assert core[index][4] == "vdd" and probed[index][4] == "vdd_stage2"
    probed[index][4] = "vdd"
    assert probed == core
    text = (ROOT / "benches/lna_core_probe.spice").read_text()
    assert "\nVstage2 vdd vdd_stage2 dc 0\n.ends lna_core" in text


def test_gain_envelope_of_a_tone_of_known_gain():
    frequency, emf = 2.44e9, 0.02
    time = np.arange(0, 200e-9, 1e-12)
    # 10 dB of gain into a matched load: the output carries half of 10^(10/20) times the EMF
    voltage = 0.5 * emf * 10 ** 0.5 * np.sin(2 * np.pi * frequency * time)
    ends, gain = wakeup.gain_envelope_db(time, voltage, frequency, emf)
    assert np.allclose(gain, 10.0, atol=0.01)
    assert ends[-1] <= time[-1] + 1e-12


def test_gain_envelope_of_a_silent_window_fails():
    time = np.arange(0, 200e-9, 1e-12)
    voltage = np.where(time < 100e-9, 0.0, 0.01 * np.sin(2 * np.pi * 2.44e9 * time))
    with pytest.raises(MeasurementError, match="vanishes"):
        wakeup.gain_envelope_db(time, voltage, 2.44e9, 0.02)
