"""Trim search on the die that is measured next."""

import dataclasses
import pathlib
import re

import numpy as np

from lna.errors import MeasurementError
from lna.ngspice import read_wrdata, values_from_log
from lna.taylor import predicted_iip3_dbm, refer_to_input, taylor_coefficients
from lna.trim import choose_gain_code

IREF = 20e-6
SEARCH_SPAN = 0.3
SEARCH_STEP = 0.5e-6
SEARCH_TEMP = 27
SEARCH_VDD = 1.2
CODES = range(8)
ROOT = pathlib.Path(__file__).resolve().parent.parent

# probes through the package (xpkg) into lna_top (xtop); the pads g1, s1 and d1 are nets of
# the package
PACKAGE = "xpkg"
TOP = f"{PACKAGE}.xtop"
DIE = f"{TOP}.xdie"
CORE = f"{DIE}.xcore"
VA_NODE = f"{CORE}.va"
GATE_NODE = f"{CORE}.xstage1.gate"
SOURCE_NODE = f"{PACKAGE}.s1"
M1_CURRENT = f"i(l.{TOP}.xls.l1)"

# The amplifier's gain at 2.44 GHz on the typical die at code 4, 27 C and 1.2 V (dB),
# printed by `make trim-target` and frozen here. Code 4 is the centre, so that the typical
# die sits on no tie.
TARGET_GAIN_DB = 15.1580

CONTROL_SETUP = "set numdgt=10\n"


@dataclasses.dataclass
class CodeFigures:
    code: int
    va: float
    im1: float
    gm_id: float
    c1: float
    c3: float
    match_gain: float
    predicted_iip3_dbm: float
    gain_db: float


@dataclasses.dataclass
class TrimChoice:
    code: int
    residual: float
    at_end: bool
    figures: list

    @property
    def operating_point(self):
        chosen = self.figures[self.code]
        return chosen.va, chosen.im1


def source_line(temp):
    """The 50 ohm source, making its noise at 290 K whatever the circuit's temperature."""
    return f"Rsource tone2 rfin 50 dtemp={16.85 - float(temp):.4f}\n"


def bench_circuit(where, code, core_include=None, drawn_die=False):
    """lna_top in its package, between a 50 ohm source and a 50 ohm load, with its reference
    current and trim pins. With drawn_die, lna_die comes whole from the signoff netlist."""
    core = core_include or ROOT / "spice/lna_core.spice"
    levels = "" if drawn_die else f".include {core}\n.include {ROOT}/spice/lna_die.spice\n"
    return f"""* lna_top in its package and 50 ohm bench
.include {where['header']}
.include {where['netlist']}
.include {ROOT}/spice/coil.spice
{levels}.include {ROOT}/spice/lna_top.spice
.include {ROOT}/spice/package.spice
.options method=gear reltol=1e-4
.param code={code} vsup={where['vdd']} iref={IREF}
.param acin=1 acout=0 atone1=0 ftone1=2.43g atone2=0 ftone2=2.45g
.param enable=1 lowgain=0

* board supply for the package's two supply pins, and the bench's own for the reference
Vsupply board 0 {{vsup}}
Vbench bench 0 {{vsup}}
Iref bench iref {{iref}}
Rref bench iref 100meg

* trim pins, driven through 1 kohm
Vtrim0 pin0 0 {{vsup*(code-2*floor(code/2))}}
Vtrim1 pin1 0 {{vsup*(floor(code/2)-2*floor(code/4))}}
Vtrim2 pin2 0 {{vsup*floor(code/4)}}
Rtrim0 pin0 t0 1k
Rtrim1 pin1 t1 1k
Rtrim2 pin2 t2 1k

* mode pins, driven through 1 kohm like the trim pins: normal mode is en high, lg low
Ven pinen 0 {{vsup*enable}}
Vlg pinlg 0 {{vsup*lowgain}}
Ren pinen en 1k
Rlg pinlg lg 1k

* source at 290 K and noiseless load
Vtone1 tone1 0 dc 0 ac {{acin}} sin(0 {{atone1}} {{ftone1}})
Vtone2 tone2 tone1 dc 0 sin(0 {{atone2}} {{ftone2}})
{source_line(where['temp'])}xpkg rfin rfout iref t0 t1 t2 en lg board board 0 package
Rload rfout load 50 noisy=0
Vload load 0 dc 0 ac {{acout}}
"""


def at_search_point(code):
    """One code at 27 C and 1.2 V, as the search runs it."""
    return (f"alterparam code={code}\nalterparam vsup={SEARCH_VDD}\nreset\n"
            f"option temp={SEARCH_TEMP}\n")


def nominal_point(code, prefix):
    """Operating point at 27 C and 1.2 V for one code, printed under prefix."""
    return (at_search_point(code) + "op\n"
            f"let {prefix}_va = v({VA_NODE})\nlet {prefix}_im1 = {M1_CURRENT}\n"
            f"print {prefix}_va {prefix}_im1\n")


def same_die_check(code):
    return nominal_point(code, "check")


def search_control():
    low, high = IREF * (1 - SEARCH_SPAN), IREF * (1 + SEARCH_SPAN)
    lines = [CONTROL_SETUP]
    for code in CODES:
        # the sweep passes through I_REF, so it gives the operating point too
        lines.append(at_search_point(code))
        lines.append(f"dc Iref {low:.4g} {high:.4g} {SEARCH_STEP:.4g}\n")
        lines.append(f"wrdata sweep_{code}.txt v({VA_NODE}) {M1_CURRENT}\n")
        lines.append("ac lin 1 2.44g 2.44g\n")
        lines.append(f"let match_{code} = mag(v({GATE_NODE}) - v({SOURCE_NODE})) / mag(v(rfin))\n")
        lines.append(f"let gain_{code} = db(2 * mag(v(rfout)) / mag(v(tone1)))\n")
        lines.append(f"print match_{code} gain_{code}\n")
    return "".join(lines)


def code_figures(workdir, log, code):
    printed = values_from_log(log, (f"match_{code}", f"gain_{code}"))
    reference, (sweep_va, sweep_im1) = read_wrdata(workdir / f"sweep_{code}.txt", 2)
    nominal = int(np.argmin(np.abs(reference - IREF)))
    if abs(reference[nominal] / IREF - 1) > 1e-6:
        raise MeasurementError(f"sweep of code {code} does not pass through I_REF")
    va, im1 = sweep_va[nominal], sweep_im1[nominal]
    order = np.argsort(sweep_va)
    fit = taylor_coefficients(sweep_va[order], sweep_im1[order], va)
    # the measured gain from the matched input to M1's gate-source is 2 Q_in
    gain = printed[f"match_{code}"]
    c1, c3 = refer_to_input(fit.c1, fit.c3, q_in=gain / 2)
    return CodeFigures(code=code, va=va, im1=im1, gm_id=fit.c1 / im1, c1=fit.c1, c3=fit.c3,
                       match_gain=gain, predicted_iip3_dbm=predicted_iip3_dbm(c1, c3),
                       gain_db=printed[f"gain_{code}"])


def trim_search(where, run_deck, target=None, core_include=None):
    """Steps the code at 27 C and 1.2 V and picks the one whose gain at 2.44 GHz is nearest
    the target."""
    target = TARGET_GAIN_DB if target is None else target
    deck = (bench_circuit(where, 4, core_include=core_include) + ".control\n" + search_control()
            + ".endc\n.end\n")
    log = run_deck(where["dir"], "search", deck)
    figures = [code_figures(where["dir"], log, code) for code in CODES]
    picked = choose_gain_code([item.gain_db for item in figures], target)
    return TrimChoice(code=picked.code, residual=picked.residual, at_end=picked.at_end,
                      figures=figures)


def report(choice):
    """Prints the choice as figures that signoff records."""
    chosen = choice.figures[choice.code]
    print(f"code = {choice.code}")
    print(f"trim_residual_db = {choice.residual:.4f}")
    print(f"trim_at_end = {int(choice.at_end)}")
    print(f"trim_va = {chosen.va:.6f}")
    print(f"trim_im1_ma = {chosen.im1 * 1e3:.5f}")
    print(f"trim_gain_db = {chosen.gain_db:.4f}")
    print(f"trim_gm_id = {chosen.gm_id:.5f}")
    print(f"predicted_iip3_stage1_dbm = {chosen.predicted_iip3_dbm:.3f}")
    if choice.at_end:
        print(f"trim code {choice.code} is at an end of the range", flush=True)
