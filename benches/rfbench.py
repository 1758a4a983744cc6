#!/usr/bin/env python3
"""Command benches of the whole amplifier: trim search, then one measurement on the same die."""

import math
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna import loop, model, search, wakeup  # noqa: E402
from lna import compression  # noqa: E402
from lna.errors import MeasurementError  # noqa: E402
from lna.ngspice import read_wrdata, values_from_log  # noqa: E402
from lna.noise import worst_noise_figure  # noqa: E402
from lna.sparam import (forward_s21_db, gain_step_db, network_from_drives,  # noqa: E402
                        sparameter_figures, stability_figures, worst_stability)
from lna.taylor import taylor_coefficients  # noqa: E402
from lna.twotone import block_two_tone, tone_gain_db, two_tone_iip3  # noqa: E402
from lna.trim import choose_gain_code  # noqa: E402
from lna.units import BOLTZMANN, RS, T0  # noqa: E402

SETTLE = 20e-9
RECORD = 100e-9
VOD_SPAN = 0.05
VOD_STEPS = 10

# largest transient step: 4 ps moved IIP3 by under 0.01 dB against 2 ps (make twotone-step)
TRAN_STEP = "4p"

# loop opened between ota and pg, injection of 1 V or 1 A
OPEN_CORE = ROOT / "benches/lna_core_open.spice"
CORE = search.CORE
INJECTED = 1.0


def tone_emf(power_dbm):
    """Peak source EMF that makes the available power from 50 ohm."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (power_dbm / 10))


def input_power_dbm():
    """Tone power per tone: -30 dBm, or the bench parameter pin_dbm of a recorded run."""
    return float(os.environ.get("SIGNOFF_PIN_DBM", "-30"))


def corner():
    """The corner that signoff runs this command at."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise MeasurementError(f"not run by signoff: {missing} is not set") from None


def run_deck(workdir, name, text, timeout=1500):
    """Runs one deck; its printed figures go to NAME.log and ngspice's notes to NAME.err."""
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    log, err = workdir / f"{name}.log", workdir / f"{name}.err"
    with open(log, "w") as out, open(err, "w") as notes:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=out,
                                stderr=notes, timeout=timeout)
    printed = log.read_text(errors="replace")
    problems = [line for line in (printed + err.read_text(errors="replace")).splitlines()
                if "error" in line.lower()]
    if result.returncode != 0 or problems:
        raise MeasurementError(f"ngspice failed on {deck}: {' / '.join(problems[:3]) or result.returncode}")
    return printed


def measurement_deck(where, code, control, core_include=None, extra=""):
    """The bench circuit, identical to the search's, with one measurement's control block."""
    return (search.bench_circuit(where, code, core_include=core_include) + extra + ".control\n"
            + search.CONTROL_SETUP + search.same_die_check(code) + control + ".endc\n.end\n")


def check_same_die(where, log, choice, report=True):
    """The measurement's own operating point at 27 C and 1.2 V must be the search's; report
    prints the differences as figures."""
    values = values_from_log(log, ("check_va", "check_im1"))
    va, im1 = choice.operating_point
    if abs(values["check_va"] - va) > 1e-4 or abs(values["check_im1"] / im1 - 1) > 1e-3:
        raise MeasurementError(
            f"measurement die differs from the search's: V_A {values['check_va']:.6f} against "
            f"{va:.6f} V, M1 {values['check_im1'] * 1e3:.5f} against {im1 * 1e3:.5f} mA")
    if not report:
        return
    print(f"same_die_va_diff_mv = {(values['check_va'] - va) * 1e3:.6f}")
    print(f"same_die_im1_diff_pct = {(values['check_im1'] / im1 - 1) * 100:.6f}")


def at_corner(where, extra=""):
    return (f"alterparam vsup={where['vdd']}\n{extra}reset\n"
            f"option temp={where['temp']}\n")


def sparam_control(where, band=True):
    """Both drives at every code from 0.1 to 20 GHz, and with band also 2.40 to 2.48 GHz."""
    lines = []
    for sweep_code in search.CODES:
        lines.append(f"alterparam code={sweep_code}\n")
        lines.append(at_corner(where, "alterparam acin=1\nalterparam acout=0\n"))
        lines.append("ac dec 100 100meg 20g\n")
        lines.append(f"wrdata forward_{sweep_code}.txt v(rfin) v(rfout)\n")
        if band:
            lines.append("ac lin 17 2.40g 2.48g\n")
            lines.append(f"wrdata band_forward_{sweep_code}.txt v(rfin) v(rfout)\n")
        lines.append(at_corner(where, "alterparam acin=0\nalterparam acout=1\n"))
        lines.append("ac dec 100 100meg 20g\n")
        lines.append(f"wrdata reverse_{sweep_code}.txt v(rfin) v(rfout)\n")
        if band:
            lines.append("ac lin 17 2.40g 2.48g\n")
            lines.append(f"wrdata band_reverse_{sweep_code}.txt v(rfin) v(rfout)\n")
    return "".join(lines)


def sparam(where, choice):
    log = run_deck(where["dir"], "sparam", measurement_deck(where, choice.code,
                                                              sparam_control(where)))
    check_same_die(where, log, choice)
    networks = [network(where["dir"], "", code) for code in search.CODES]
    trimmed = sparameter_figures(network(where["dir"], "band_", choice.code),
                                 stability_band=(2.40e9, 2.48e9))
    stability = worst_stability(networks)
    print(f"s21_db = {trimmed.s21_min_db:.4f}")
    print(f"s11_db = {trimmed.s11_max_db:.4f}")
    print(f"k_min = {stability.k_min:.5f}")
    print(f"delta_max = {stability.delta_max:.5f}")
    print(f"k_min_code = {stability.k_index}")


def network(workdir, prefix, code):
    frequency, forward = read_wrdata(workdir / f"{prefix}forward_{code}.txt", 2, complex_values=True)
    reverse_frequency, reverse = read_wrdata(workdir / f"{prefix}reverse_{code}.txt", 2,
                                             complex_values=True)
    if not np.array_equal(frequency.real, reverse_frequency.real):
        raise MeasurementError("forward and reverse runs differ in frequency")
    return network_from_drives(frequency.real, forward, reverse, z0=50.0)


# low gain: lg high through its 1 kohm, same die and code as the high-gain search
LOWGAIN = "alterparam lowgain=1\n"
FORWARD = "alterparam acin=1\nalterparam acout=0\n"
REVERSE = "alterparam acin=0\nalterparam acout=1\n"


def lowgain_control(where, code):
    return (at_corner(where, FORWARD) + "ac lin 17 2.40g 2.48g\n"
            "wrdata high_band_forward.txt v(rfin) v(rfout)\n"
            + at_corner(where, LOWGAIN + FORWARD)
            + "ac dec 100 100meg 20g\n"
            f"wrdata lg_forward_{code}.txt v(rfin) v(rfout)\n"
            "ac lin 17 2.40g 2.48g\n"
            f"wrdata lg_band_forward_{code}.txt v(rfin) v(rfout)\n"
            "noise v(rfout) vtone1 lin 17 2.40g 2.48g\n"
            "setplot previous\nwrdata lg_noise.txt inoise_spectrum\n"
            + at_corner(where, LOWGAIN + REVERSE)
            + "ac dec 100 100meg 20g\n"
            f"wrdata lg_reverse_{code}.txt v(rfin) v(rfout)\n"
            "ac lin 17 2.40g 2.48g\n"
            f"wrdata lg_band_reverse_{code}.txt v(rfin) v(rfout)\n")


def lowgain_bench(where, choice):
    code = choice.code
    log = run_deck(where["dir"], "lowgain", measurement_deck(where, code,
                                                             lowgain_control(where, code)))
    check_same_die(where, log, choice)
    frequency, forward = read_wrdata(where["dir"] / "high_band_forward.txt", 2,
                                     complex_values=True)
    high_s21 = forward_s21_db(frequency.real, forward)
    band = sparameter_figures(network(where["dir"], "lg_band_", code),
                              stability_band=(2.40e9, 2.48e9))
    k_min, delta_max = stability_figures(network(where["dir"], "lg_", code))
    noise_frequency, (inoise,) = read_wrdata(where["dir"] / "lg_noise.txt", 1)
    print(f"lg_high_s21_db = {high_s21:.4f}")
    print(f"lg_step_db = {gain_step_db(high_s21, band.s21_min_db):.4f}")
    print(f"lg_s21_db = {band.s21_min_db:.4f}")
    print(f"lg_s11_db = {band.s11_max_db:.4f}")
    print(f"lg_k_min = {k_min:.5f}")
    print(f"lg_delta_max = {delta_max:.5f}")
    print(f"lg_nf_db = {worst_noise_figure(noise_frequency, inoise):.4f}")


def noise(where, choice):
    control = (at_corner(where) + "noise v(rfout) vtone1 lin 17 2.40g 2.48g\n"
               "setplot noise1\nwrdata noise.txt inoise_spectrum\n")
    log = run_deck(where["dir"], "noise", measurement_deck(where, choice.code, control))
    check_same_die(where, log, choice)
    frequency, (inoise,) = read_wrdata(where["dir"] / "noise.txt", 1)
    print(f"nf_db = {worst_noise_figure(frequency, inoise):.4f}")


def tran_line(stop, step=TRAN_STEP):
    return f"tran {step} {stop} 0 {step}\n"


def transient_control(where, tones, stop, record="tran.txt", step=TRAN_STEP):
    sources = "".join(f"alterparam {name}={value}\n" for name, value in tones.items())
    return at_corner(where, sources) + tran_line(stop, step) + f"wrdata {record} v(rfout)\n"


def two_tones(power):
    return {"atone1": tone_emf(power), "ftone1": 2.43e9, "atone2": tone_emf(power), "ftone2": 2.45e9}


TWO_TONE_STOP = f"{(SETTLE + RECORD) * 1e9 + 0.5:g}n"


def two_tone_result(path, power):
    time, (output,) = read_wrdata(path, 1)
    return two_tone_iip3(time, output, 2.43e9, 2.45e9, power, load=50.0,
                         settle=SETTLE, record=RECORD)


def tran(where, choice):
    tones = {"atone1": tone_emf(-30), "ftone1": 2.44e9, "atone2": 0}
    control = transient_control(where, tones, "70.5n")
    log = run_deck(where["dir"], "tran", measurement_deck(where, choice.code, control))
    check_same_die(where, log, choice)
    time, (output,) = read_wrdata(where["dir"] / "tran.txt", 1)
    gain = tone_gain_db(time, output, 2.44e9, -30.0, load=50.0, settle=SETTLE, record=50e-9)
    print(f"gain_db = {gain:.4f}")


def twotone(where, choice):
    power = input_power_dbm()
    control = transient_control(where, two_tones(power), TWO_TONE_STOP)
    log = run_deck(where["dir"], "twotone", measurement_deck(where, choice.code, control))
    check_same_die(where, log, choice)
    result = two_tone_result(where["dir"] / "tran.txt", power)
    print(f"iip3_dbm = {result.iip3_dbm:.4f}")
    print(f"gain_db = {result.gain_db:.4f}")
    print(f"iip3_lower_dbm = {result.iip3_lower_dbm:.4f}")
    print(f"iip3_upper_dbm = {result.iip3_upper_dbm:.4f}")
    print(f"im3_lower_dbm = {result.im3_dbm[0]:.4f}")


def stage1_input_device(netlist):
    """Instance name of M1 in lna_stage1 of the simulated netlist, found by its nets: the NMOS
    whose gate is the net gate and one of whose ends is s1."""
    text = pathlib.Path(netlist).read_text(errors="replace")
    inside, found = False, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "lna_stage1"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) > 5 and words[5] == "sg13_lv_nmos" \
                and words[2] == "gate" and "s1" in (words[1], words[3]):
            found.append(words[0])
    if len(found) != 1:
        raise MeasurementError(f"{netlist}: expected one M1 in lna_stage1, found {found or 'none'}")
    return f"@n.{CORE}.xstage1.{found[0].lower()}.nsg13_lv_nmos"


def vod(where, choice):
    """M1's overdrive V_GS - V_th at -40, 27 and 85 C at the corner's supply, code held.

    M1 is found by its nets, because an extracted leaf names its devices afresh. 2 I_D / g_m,
    from the slope of M1's current against va over a narrow sweep of I_REF, is printed
    beside it."""
    device = stage1_input_device(where["netlist"])
    temperatures = {"cold": -40, "room": 27, "hot": 85}
    low, high = search.IREF * (1 - VOD_SPAN), search.IREF * (1 + VOD_SPAN)
    control = ""
    for name, temperature in temperatures.items():
        control += (f"alterparam vsup={where['vdd']}\nreset\noption temp={temperature}\nop\n"
                    f"let vod_{name} = v({search.GATE_NODE}) - v({search.SOURCE_NODE}) - {device}[vth]\n"
                    f"let vod_va_{name} = v({search.VA_NODE})\n"
                    f"let vod_id_{name} = {search.M1_CURRENT}\n"
                    f"print vod_{name} vod_va_{name} vod_id_{name}\n"
                    f"dc Iref {low:.4g} {high:.4g} {(high - low) / VOD_STEPS:.4g}\n"
                    f"wrdata vod_{name}.txt v({search.VA_NODE}) {search.M1_CURRENT}\n")
    log = run_deck(where["dir"], "vod", measurement_deck(where, choice.code, control))
    check_same_die(where, log, choice)
    printed = values_from_log(log, [f"vod_{kind}{name}" for name in temperatures
                                    for kind in ("", "va_", "id_")])
    overdrive, slope_overdrive = {}, {}
    for name in temperatures:
        overdrive[name] = printed[f"vod_{name}"]
        _, (va, current) = read_wrdata(where["dir"] / f"vod_{name}.txt", 2)
        order = np.argsort(va)
        fit = taylor_coefficients(va[order], current[order], printed[f"vod_va_{name}"], degree=3)
        slope_overdrive[name] = 2 * printed[f"vod_id_{name}"] / fit.c1
        print(f"vod_{name}_mv = {overdrive[name] * 1e3:.3f}")
        print(f"vod_gm_{name}_mv = {slope_overdrive[name] * 1e3:.3f}")

    def drift(values):
        return max(abs(values[name] / values["room"] - 1) for name in ("cold", "hot")) * 100

    print(f"vod_drift_pct = {drift(overdrive):.3f}")
    print(f"vod_gm_drift_pct = {drift(slope_overdrive):.3f}")


def injection(voltage, current):
    return f"alterparam inject_v={voltage}\nalterparam inject_i={current}\n"


def loop_control(where, codes):
    lines = []
    for label, code in codes.items():
        lines.append(f"alterparam code={code}\n")
        lines.append(at_corner(where, injection(0, 0)))
        lines.append("op\n")
        lines.append(f"let balance_mv_{label} = (v({CORE}.va) - v({CORE}.xbias.r)) * 1000\n")
        lines.append(f"print balance_mv_{label}\n")
        lines.append(at_corner(where, injection(INJECTED, 0)))
        lines.append("ac dec 100 10 10g\n")
        lines.append(f"wrdata voltage_{label}.txt v({CORE}.ota) v({CORE}.pg)\n")
        lines.append(at_corner(where, injection(0, INJECTED)))
        lines.append("ac dec 100 10 10g\n")
        lines.append(f"wrdata current_{label}.txt i(v.{CORE}.vinject)\n")
    return "".join(lines)


def loop_gain(workdir, label):
    """T by double injection, from the voltage run and the current run of one code."""
    frequency, (v_driver, v_load) = read_wrdata(workdir / f"voltage_{label}.txt", 2,
                                                complex_values=True)
    current_frequency, (probe,) = read_wrdata(workdir / f"current_{label}.txt", 1,
                                              complex_values=True)
    if not np.array_equal(frequency, current_frequency):
        raise MeasurementError(f"voltage and current runs of {label} differ in frequency")
    tv = loop.voltage_ratio(v_driver, v_load)
    ti = loop.current_ratio(*loop.injection_currents(probe, INJECTED))
    return frequency.real, loop.double_injection(tv, ti)


def loop_bench(where, choice):
    codes = {"code0": 0, "code7": 7, "trimmed": choice.code}
    log = run_deck(where["dir"], "loop", measurement_deck(where, choice.code,
                                                          loop_control(where, codes),
                                                          core_include=OPEN_CORE))
    check_same_die(where, log, choice)
    balance = values_from_log(log, [f"balance_mv_{label}" for label in codes])
    margins = {}
    for label in codes:
        crossing = loop.unity_crossing(*loop_gain(where["dir"], label))
        margins[label] = crossing.margin_deg
        print(f"margin_deg_{label} = {crossing.margin_deg:.3f}")
        print(f"balance_mv_{label} = {balance[f'balance_mv_{label}']:.5f}")
        print(f"unity_hz_{label} = {crossing.frequency:.5g}")
    _, lowest = loop.lowest_margin(margins)
    print(f"phase_margin_deg = {lowest:.3f}")


# Block benches of the model. Stage 2 is driven from the tank and the buffer from o2 by two
# tones of current into the node, so each sees the impedance that feeds it in the amplifier.
D1 = f"{search.PACKAGE}.d1"
O2 = f"{search.DIE}.o2"
EMF = "tone2"
BLOCK_DRIVES = f"""
* Norton drives of the block benches, off unless set
.param acd1=0 ad1a=0 ad1b=0 aco2=0 ao2a=0 ao2b=0
Id1a 0 {D1} dc 0 ac {{acd1}} sin(0 {{ad1a}} {{ftone1}})
Id1b 0 {D1} dc 0 sin(0 {{ad1b}} {{ftone2}})
Io2a 0 {O2} dc 0 ac {{aco2}} sin(0 {{ao2a}} {{ftone1}})
Io2b 0 {O2} dc 0 sin(0 {{ao2b}} {{ftone2}})
"""
BLOCK_INPUTS = {"amplifier": (1, 0, 0), "stage2": (0, 1, 0), "buffer": (0, 0, 1)}
BLOCK_NODES = {"amplifier": f"v({EMF}) v({D1}) v({O2}) v(rfout)",
               "stage2": f"v({D1}) v({O2})", "buffer": f"v({O2}) v(rfout)"}
NOISE_NODES = {"d1": D1, "o2": O2, "rfout": "rfout"}
TONES = (2.43e9, 2.45e9)


def block_input(block):
    acin, acd1, aco2 = BLOCK_INPUTS[block]
    return f"alterparam acin={acin}\nalterparam acd1={acd1}\nalterparam aco2={aco2}\n"


def model_search_control():
    """The three block gains at 2.44 GHz for every code, at 27 C and 1.2 V."""
    lines = []
    ratios = {"amplifier": f"mag(v({D1}) / v({EMF}))", "stage2": f"mag(v({O2}) / v({D1}))",
              "buffer": f"mag(v(rfout) / v({O2}))"}
    for code in search.CODES:
        for block, ratio in ratios.items():
            lines.append(f"alterparam code={code}\n{block_input(block)}"
                         f"alterparam vsup={search.SEARCH_VDD}\nreset\n"
                         f"option temp={search.SEARCH_TEMP}\nac lin 1 2.44g 2.44g\n"
                         f"let block_{block}_{code} = {ratio}\nprint block_{block}_{code}\n")
    return "".join(lines)


def model_small_signal_control(where, code):
    """Band AC of each block and the noise at every stage's output, at the corner."""
    lines = [model_search_control(), f"alterparam code={code}\n"]
    for block in BLOCK_INPUTS:
        lines.append(at_corner(where, block_input(block)) + "ac lin 17 2.40g 2.48g\n"
                     f"wrdata ac_{block}.txt {BLOCK_NODES[block]}\n")
    lines.append(at_corner(where, block_input("amplifier")))
    # the spectrum is the plot before the integrated noise that .noise leaves current
    for name, node in NOISE_NODES.items():
        lines.append(f"noise v({node}) vtone1 lin 17 2.40g 2.48g\nsetplot previous\n"
                     f"wrdata noise_{name}.txt onoise_spectrum inoise_spectrum\n")
    return "".join(lines)


def model_trim(log):
    """The model's own trim search: the code whose cascade S21 is nearest the target."""
    names = [f"block_{block}_{code}" for code in search.CODES for block in BLOCK_INPUTS]
    printed = values_from_log(log, names)
    gains = [model.cascade_s21_db([printed[f"block_{block}_{code}"] for block in BLOCK_INPUTS])
             for code in search.CODES]
    return choose_gain_code(gains, search.TARGET_GAIN_DB), gains


def band_runs(workdir):
    frequency, (emf, d1, o2, rfout) = read_wrdata(workdir / "ac_amplifier.txt", 4,
                                                  complex_values=True)
    runs = {"g1": d1 / emf, "s21": 2 * rfout / emf}
    for block, name in (("stage2", "g2"), ("buffer", "g3")):
        block_frequency, (node_in, node_out) = read_wrdata(workdir / f"ac_{block}.txt", 2,
                                                           complex_values=True)
        if not np.array_equal(block_frequency, frequency):
            raise MeasurementError(f"{block} band differs from the amplifier's")
        runs[name] = node_out / node_in
        runs[f"z_{name}"] = node_in
    for name in NOISE_NODES:
        noise_frequency, (onoise, inoise) = read_wrdata(workdir / f"noise_{name}.txt", 2)
        if not np.allclose(noise_frequency, frequency.real):
            raise MeasurementError(f"noise at {name} differs in frequency from the band")
        runs[f"noise_{name}"] = onoise**2
        runs[f"inoise_{name}"] = inoise
    runs["frequency"] = frequency.real
    return runs


def stage_noise(runs):
    """Each stage's own noise referred to its input, from the noise at its input and output."""
    source = 4 * BOLTZMANN * T0 * RS
    gains = [np.abs(runs[name]) for name in ("g1", "g2", "g3")]
    return [runs["noise_d1"] / gains[0]**2 - source,
            runs["noise_o2"] / gains[1]**2 - runs["noise_d1"],
            runs["noise_rfout"] / gains[2]**2 - runs["noise_o2"]], gains


def at(runs, array, frequency):
    """The value of a band array at the band point nearest a frequency."""
    return array[int(np.argmin(np.abs(runs["frequency"] - frequency)))]


def block_drives(runs, power):
    """Tone currents into d1 and o2 that give each node its amplitude in the amplifier."""
    emf = tone_emf(power)
    drives = {}
    for name, node_gain, impedance in (("d1", runs["g1"], runs["z_g2"]),
                                       ("o2", runs["g1"] * runs["g2"], runs["z_g3"])):
        for tone, suffix in zip(TONES, "ab"):
            drives[f"a{name}{suffix}"] = (emf * abs(at(runs, node_gain, tone))
                                           / abs(at(runs, impedance, tone)))
    return drives


def model_transient_control(where, power, drives):
    silent = {**two_tones(power), "atone1": 0, "atone2": 0, **{name: 0 for name in drives}}
    cases = {"amplifier": two_tones(power),
             "stage2": {**silent, "ad1a": drives["ad1a"], "ad1b": drives["ad1b"]},
             "buffer": {**silent, "ao2a": drives["ao2a"], "ao2b": drives["ao2b"]}}
    lines = []
    for block, values in cases.items():
        sources = "".join(f"alterparam {name}={value:.6g}\n" for name, value in values.items())
        lines.append(at_corner(where, block_input("amplifier") + sources)
                     + tran_line(TWO_TONE_STOP) + f"wrdata tran_{block}.txt {BLOCK_NODES[block]}\n")
    return "".join(lines)


# The low-gain two-tone is driven 10 dB harder than the high-gain one, so that its IM3
# products stay as far above the simulator's floor.
LOWGAIN_TONE_STEP_DB = 10.0


def lowgain_transient_control(where, power):
    sources = "".join(f"alterparam {name}={value:.6g}\n" for name, value in two_tones(power).items())
    return (at_corner(where, LOWGAIN + block_input("amplifier") + sources)
            + tran_line(TWO_TONE_STOP) + f"wrdata tran_lowgain.txt {BLOCK_NODES['amplifier']}\n")


def lowgain_model(where, choice, code, sides):
    """Stage 1 from the amplifier's own two-tone in low gain, stage 2 and the buffer as in
    high gain (lg does not reach them), and the cascade against the same two-tone."""
    power = input_power_dbm() + LOWGAIN_TONE_STEP_DB
    log = run_deck(where["dir"], "model_lowgain", measurement_deck(
        where, choice.code, f"alterparam code={code}\n" + lowgain_transient_control(where, power),
        extra=BLOCK_DRIVES))
    check_same_die(where, log, choice, report=False)
    time, (emf, d1, _, rfout) = read_wrdata(where["dir"] / "tran_lowgain.txt", 4)
    amplifier = two_tone_iip3(time, rfout, *TONES, power, load=50.0, settle=SETTLE, record=RECORD)
    first = block_two_tone(time, emf, d1, *TONES)
    lowgain_sides = {side: [model.Stage("stage1", first.gain[side], iip3_v=first.iip3_v[side]),
                            *sides[side][1:]]
                     for side in model.SIDES}
    estimate = model.cascade_iip3_dbm(lowgain_sides)
    print(f"lg_iip3_dbm = {amplifier.iip3_dbm:.4f}")
    print(f"lg_model_iip3_dbm = {estimate:.4f}")
    print(f"lg_iip3_error_db = {abs(estimate - amplifier.iip3_dbm):.4f}")
    print(f"lg_gain_db = {amplifier.gain_db:.4f}")
    print(f"lg_stage1_gain_db = {20 * np.log10(min(first.gain.values())):.4f}")
    print(f"lg_stage1_iip3_dbm = {model.emf_to_dbm(min(first.iip3_v.values())):.4f}")


def measured_code(choice):
    """The trimmed code, or the bench parameter code of a recorded sweep (same die)."""
    text = os.environ.get("SIGNOFF_CODE")
    if text is None:
        return choice.code
    try:
        code = int(float(text))
    except ValueError:
        raise MeasurementError(f"code {text!r} is not a number") from None
    if code not in search.CODES or code != float(text):
        raise MeasurementError(f"code {text!r} is not a trim code")
    return code


def model_bench(where, choice):
    power = input_power_dbm()
    code = measured_code(choice)
    print(f"measured_code = {code}")
    log = run_deck(where["dir"], "model_ac", measurement_deck(
        where, choice.code, model_small_signal_control(where, code), extra=BLOCK_DRIVES))
    check_same_die(where, log, choice)
    picked, model_gains = model_trim(log)
    runs = band_runs(where["dir"])
    noise, ac_gains = stage_noise(runs)

    log = run_deck(where["dir"], "model_tran", measurement_deck(
        where, choice.code, f"alterparam code={code}\n"
        + model_transient_control(where, power, block_drives(runs, power)), extra=BLOCK_DRIVES))
    check_same_die(where, log, choice)
    time, (emf, d1, o2, rfout) = read_wrdata(where["dir"] / "tran_amplifier.txt", 4)
    amplifier = two_tone_iip3(time, rfout, *TONES, power, load=50.0, settle=SETTLE, record=RECORD)
    blocks = [block_two_tone(time, emf, d1, *TONES)]
    for block in ("stage2", "buffer"):
        block_time, (node_in, node_out) = read_wrdata(where["dir"] / f"tran_{block}.txt", 2)
        blocks.append(block_two_tone(block_time, node_in, node_out, *TONES))

    sides = {side: [model.Stage(name, block.gain[side], float(at(runs, stage_noise_array, tone)),
                                block.iip3_v[side])
                    for name, block, stage_noise_array in zip(model.STAGES, blocks, noise)]
             for side, tone in zip(model.SIDES, TONES)}
    band = [[model.Stage(name, float(gain[index]), float(stage_noise_array[index]))
             for name, gain, stage_noise_array in zip(model.STAGES, ac_gains, noise)]
            for index in range(runs["frequency"].size)]
    (where["dir"] / "blocks.json").write_text(model.blocks_to_json(sides, band))
    figures = model.model_figures(sides, band)

    transistor_nf = worst_noise_figure(runs["frequency"], runs["inoise_rfout"])
    transistor_s21 = float(np.min(20 * np.log10(np.abs(runs["s21"]))))
    print(f"model_code = {picked.code}")
    print(f"model_trim_gain_db = {model_gains[picked.code]:.4f}")
    print(f"model_iip3_dbm = {figures.iip3_dbm:.4f}")
    print(f"twotone_iip3_dbm = {amplifier.iip3_dbm:.4f}")
    print(f"iip3_error_db = {abs(figures.iip3_dbm - amplifier.iip3_dbm):.4f}")
    print(f"model_nf_db = {figures.nf_db:.4f}")
    print(f"noise_nf_db = {transistor_nf:.4f}")
    print(f"model_s21_db = {figures.s21_db:.4f}")
    print(f"ac_s21_db = {transistor_s21:.4f}")
    for name, block, stage_noise_array in zip(model.STAGES, blocks, noise):
        print(f"{name}_gain_db = {20 * np.log10(min(block.gain.values())):.4f}")
        print(f"{name}_iip3_mv = {min(block.iip3_v.values()) * 1e3:.4f}")
        print(f"{name}_noise_nv = {np.sqrt(at(runs, stage_noise_array, 2.44e9)) * 1e9:.4f}")

    lowgain_model(where, choice, code, sides)


# one 2.44 GHz tone at each power, a coarse pass and then a fine one around its estimate
P1DB_FREQUENCY = 2.44e9
P1DB_RECORD = 50e-9
P1DB_STOP = f"{(SETTLE + P1DB_RECORD) * 1e9 + 0.5:g}n"


def p1db_bench(where, choice):
    def run_pass(name, powers):
        control = "".join(
            transient_control(where, {"atone1": tone_emf(power), "ftone1": P1DB_FREQUENCY,
                                      "atone2": 0},
                              P1DB_STOP, record=f"p1db_{compression.power_label(power)}.txt")
            for power in powers)
        log = run_deck(where["dir"], name, measurement_deck(where, choice.code, control))
        return log, {power: where["dir"] / f"p1db_{compression.power_label(power)}.txt"
                     for power in powers}

    log, records = run_pass("p1db_coarse", compression.COARSE_DBM)
    check_same_die(where, log, choice)
    fine = compression.fine_powers(*compression.record_gains(
        records, P1DB_FREQUENCY, SETTLE, P1DB_RECORD))

    log, fine_records = run_pass("p1db_fine", fine)
    # the coarse deck's figures already carry these names
    check_same_die(where, log, choice, report=False)
    records.update(fine_records)
    result = compression.compression_point(
        *compression.record_gains(records, P1DB_FREQUENCY, SETTLE, P1DB_RECORD),
        widest_bracket_db=compression.WIDEST_BRACKET_DB)

    print(f"p1db_dbm = {result.p1db_dbm:.4f}")
    print(f"gain_small_db = {result.gain_small_db:.4f}")
    print(f"p1db_bracket_low_dbm = {result.bracket_dbm[0]:.2f}")
    print(f"p1db_bracket_high_dbm = {result.bracket_dbm[1]:.2f}")
    for power, gain in zip(result.powers_dbm, result.gains_db):
        print(f"gain_db_{compression.power_label(power)} = {gain:.4f}")
    drift = compression.settle_drift_db(records, P1DB_FREQUENCY, SETTLE, P1DB_RECORD)
    print(f"settle_drift_db = {drift:.4f}")


# Enable pin. en is driven by a PWL of its own; its DC level stays high, so the search's
# and the same-die check's operating points are the normal mode's.
PROBE_CORE = ROOT / "benches/lna_core_probe.spice"
ENABLE_LINE = "Ven pinen 0 {vsup*enable}\n"
WAKEUP_PROBES = {"m1": search.M1_CURRENT, "m3": f"i(v.{CORE}.vstage2)",
                 "m5": f"i(l.{search.PACKAGE}.lbond_vddb)"}
CALIBRATION_FACTORS = [step / 100 for step in range(90, 111)]


def enable_circuit(where, code, schedule, extra=""):
    """The bench circuit with the probe core, and en driven by the schedule's PWL unless the
    schedule is None.

    Only transients should drive en: when gmin stepping fails, ngspice's source stepping
    takes a PWL source at its t = 0 value, en low, and the operating point lands on the
    amplifier switched off."""
    circuit = search.bench_circuit(where, code, core_include=PROBE_CORE)
    if schedule is not None:
        if circuit.count(ENABLE_LINE) != 1:
            raise MeasurementError("the bench circuit has no single en source to drive")
        circuit = circuit.replace(ENABLE_LINE,
                                  f"Ven pinen 0 dc {{vsup*enable}} pwl({schedule.waveform()})\n")
    return (circuit + extra + ".control\n" + search.CONTROL_SETUP + search.same_die_check(code)
            + ".endc\n.end\n")


def with_control(deck, control):
    return deck.replace(".endc\n.end\n", control + ".endc\n.end\n")


def enable_bench(where, choice):
    schedule = wakeup.BIAS
    probes = " ".join(WAKEUP_PROBES[name] for name in wakeup.PROBES)
    control = (at_corner(where)
               + tran_line(f"{schedule.stop:g}", f"{wakeup.LARGEST_STEP:g}")
               + f"wrdata enable.txt i(vsupply) i(vbench) v(iref) {probes}\n")
    log = run_deck(where["dir"], "enable",
                   with_control(enable_circuit(where, choice.code, schedule), control))
    check_same_die(where, log, choice)

    record = wakeup.read_enable_record(where["dir"] / "enable.txt", schedule)
    # off figures first, so that they reach the log even if the wake-ups cannot be read
    off = wakeup.off_figures(*record[:4], schedule)
    print(f"off_current_ua = {off.off_current * 1e6:.4f}")
    print(f"iref_off_ua = {off.iref_off_current * 1e6:.4f}")
    print(f"iref_off_mv = {off.iref_off_voltage * 1e3:.4f}", flush=True)

    figures = wakeup.enable_figures(*record, schedule)
    print(f"wakeup_us = {figures.wakeup * 1e6:.4f}")
    print(f"wakeup_first_us = {figures.first.time * 1e6:.4f}")
    print(f"wakeup_second_us = {figures.second.time * 1e6:.4f}")
    for label, result in (("first", figures.first), ("second", figures.second)):
        for name in wakeup.PROBES:
            print(f"wakeup_{label}_{name}_us = {result.times[name] * 1e6:.4f}")
    for name in wakeup.PROBES:
        print(f"i_{name}_ma = {figures.settled[name] * 1e3:.5f}")
    print(f"supply_on_ma = {figures.supply_on * 1e3:.4f}")
    unsettled = [f"{label} {name}" for label, result in (("first", figures.first),
                                                         ("second", figures.second))
                 for name in result.unsettled]
    print(f"wakeup_unsettled = {len(unsettled)}")
    for entry in unsettled:
        print(f"did not settle: {entry}, timed at its window's length")


def wakeup_calibration(where, choice):
    """Gain at 2.44 GHz and the three stage currents over a step of I_REF, code held."""
    lines = []
    for index, factor in enumerate(CALIBRATION_FACTORS):
        names = " ".join(f"cal_{name}_{index}" for name in wakeup.PROBES)
        lines.append(at_corner(where, f"alterparam iref={search.IREF * factor:.6g}\n") + "op\n")
        lines.extend(f"let cal_{name}_{index} = {WAKEUP_PROBES[name]}\n" for name in wakeup.PROBES)
        lines.append(f"print {names}\nac lin 1 2.44g 2.44g\n"
                     f"let cal_gain_{index} = db(2 * mag(v(rfout)) / mag(v(tone1)))\n"
                     f"print cal_gain_{index}\n")
    log = run_deck(where["dir"], "calibration",
                   with_control(enable_circuit(where, choice.code, None), "".join(lines)))
    check_same_die(where, log, choice)
    count = len(CALIBRATION_FACTORS)
    printed = values_from_log(log, [f"cal_{name}_{index}" for index in range(count)
                                    for name in ("gain",) + wakeup.PROBES])
    gains = [printed[f"cal_gain_{index}"] for index in range(count)]
    currents = {name: [printed[f"cal_{name}_{index}"] for index in range(count)]
                for name in wakeup.PROBES}
    _, searched = choice.operating_point
    dead = [factor for factor, current in zip(CALIBRATION_FACTORS, currents["m1"])
            if current < searched / 4]
    if dead:
        raise MeasurementError(f"operating point with M1 off at I_REF factors {dead}")
    bounds = wakeup.current_bounds(CALIBRATION_FACTORS, gains, currents)
    centre = CALIBRATION_FACTORS.index(1.0)
    print(f"cal_gain_db = {gains[centre]:.4f}")
    for name in wakeup.PROBES:
        print(f"cal_i_{name}_ma = {currents[name][centre] * 1e3:.5f}")
        print(f"cal_bound_{name}_pct = {bounds[name] * 100:.4f}")


def rf_wakeup(where, choice):
    """One 2.44 GHz tone at -30 dBm through both wake-ups of the RF schedule, 2 ps steps."""
    schedule = wakeup.RF
    tones = {"atone1": tone_emf(-30), "ftone1": 2.44e9, "atone2": 0}
    control = transient_control(where, tones, f"{schedule.stop:g}", record="rf_wakeup.txt",
                                step="2p")
    # about 0.37 s of wall time per simulated ns, so longer than other decks may take
    log = run_deck(where["dir"], "rf_wakeup",
                   with_control(enable_circuit(where, choice.code, schedule), control),
                   timeout=3300)
    check_same_die(where, log, choice)
    time, (output,) = read_wrdata(where["dir"] / "rf_wakeup.txt", 1)
    ends, gain = wakeup.gain_envelope_db(time, output, 2.44e9, tone_emf(-30))
    final = float(np.mean(gain[ends > schedule.stop - wakeup.SETTLED_WINDOW]))
    low, high = final - wakeup.GAIN_ERROR_DB, final + wakeup.GAIN_ERROR_DB
    first = wakeup.settling_time(ends, gain, schedule.first_rise, schedule.fall, low, high,
                                 hold=wakeup.SETTLED_WINDOW)
    second = wakeup.settling_time(ends, gain, schedule.second_rise, ends[-1], low, high,
                                  hold=wakeup.SETTLED_WINDOW)
    print(f"rf_gain_db = {final:.4f}")
    print(f"rf_gain_off_db = {float(np.max(gain[ends < schedule.first_rise])):.4f}")
    print(f"rf_wakeup_first_us = {first * 1e6:.4f}")
    print(f"rf_wakeup_second_us = {second * 1e6:.4f}")
    print(f"rf_wakeup_us = {max(first, second) * 1e6:.4f}")


def die_stability(where):
    """K and |delta| of the drawn die at every code, no trim search."""
    deck = (search.bench_circuit(where, 4, drawn_die=True) + ".control\n" + search.CONTROL_SETUP
            + sparam_control(where, band=False) + ".endc\n.end\n")
    run_deck(where["dir"], "die_stability", deck)
    networks = [network(where["dir"], "", code) for code in search.CODES]
    stability = worst_stability(networks)
    print(f"die_k_min = {stability.k_min:.5f}")
    print(f"die_delta_max = {stability.delta_max:.5f}")
    print(f"die_k_min_code = {stability.k_index}")
    print(f"die_delta_max_code = {stability.delta_index}")


BENCHES = {"sparam": sparam, "noise": noise, "tran": tran, "twotone": twotone, "vod": vod,
           "loop": loop_bench, "model": model_bench, "p1db": p1db_bench,
           "lowgain": lowgain_bench, "enable": enable_bench,
           "wakeup_calibration": wakeup_calibration, "rf_wakeup": rf_wakeup}
CORES = {"loop": OPEN_CORE, "enable": PROBE_CORE, "wakeup_calibration": PROBE_CORE,
         "rf_wakeup": PROBE_CORE}


UNTRIMMED = {"die_stability": die_stability}


def main(argv):
    if len(argv) != 2 or (argv[1] not in BENCHES and argv[1] not in UNTRIMMED):
        print(f"usage: rfbench.py {'|'.join([*BENCHES, *UNTRIMMED])}", file=sys.stderr)
        return 2
    where = corner()
    if argv[1] in UNTRIMMED:
        UNTRIMMED[argv[1]](where)
        return 0
    choice = search.trim_search(where, run_deck, core_include=CORES.get(argv[1]))
    search.report(choice)
    BENCHES[argv[1]](where, choice)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (MeasurementError, subprocess.TimeoutExpired) as failure:
        print(f"bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
