#!/usr/bin/env python3
"""Gain split between stage 1 and stage 2 on the cascade model, from recorded block figures."""

import argparse
import pathlib
import sys

import numpy as np
from scipy.optimize import brentq, minimize_scalar

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna import model  # noqa: E402
from lna.errors import MeasurementError  # noqa: E402
from lna.limits import spec_limit  # noqa: E402
from lna.ngspice import values_from_log  # noqa: E402

SHIFTS_DB = np.arange(-6.0, 6.01, 1.0)
# the rows that bound the split, as the specification holds them
LIMITS = {"iip3_dbm": spec_limit("iip3", "min"), "nf_db": spec_limit("nf", "max"),
          "s21_db": spec_limit("s21", "min")}


def figures_at(blocks, shift_db):
    sides, band = blocks
    return model.model_figures({side: model.split_gain(stages, shift_db)
                                for side, stages in sides.items()},
                               [model.split_gain(stages, shift_db) for stages in band])


def merit(blocks, shift_db):
    figures = figures_at(blocks, shift_db)
    return figures.iip3_dbm - figures.nf_db


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no block figures")
    return model.blocks_from_json(path.read_text(), where=str(path))


def edge(blocks, figure, limit, low, high):
    """The shift in [low, high] where a figure crosses its limit, or None."""
    def margin(shift):
        value = getattr(figures_at(blocks, shift), figure)
        return value - limit if figure != "nf_db" else limit - value

    if margin(low) * margin(high) > 0:
        return None
    return brentq(margin, low, high, xtol=1e-6)


def run_figures(folder):
    log = pathlib.Path(folder) / "command.log"
    if not log.is_file():
        raise MeasurementError(f"{folder}: no command log")
    return values_from_log(log.read_text(errors="replace"),
                           ("stage1_gain_db", "stage2_gain_db", "twotone_iip3_dbm", "noise_nf_db",
                            "code"))


def check(base, shifted):
    """Transistor runs with the gain moved, against the model of the unmoved design."""
    blocks = load(pathlib.Path(base) / "blocks.json")
    reference = run_figures(base)
    design = reference["twotone_iip3_dbm"] - reference["noise_nf_db"]
    print("Transistor runs with R_P and R_L2 rescaled, against the model of the design run.")
    print(f"{'run':>14} {'shift':>6} {'S1+S2':>6} {'code':>4} {'IIP3':>8} {'NF':>6} "
          f"{'merit':>7} {'change':>7} {'model change':>12}")
    for folder in [base, *shifted]:
        figures = run_figures(folder)
        shift = figures["stage1_gain_db"] - reference["stage1_gain_db"]
        total = figures["stage1_gain_db"] + figures["stage2_gain_db"]
        merit_db = figures["twotone_iip3_dbm"] - figures["noise_nf_db"]
        predicted = merit(blocks, shift) - merit(blocks, 0.0)
        print(f"{pathlib.Path(folder).parent.parent.parent.name:>14} {shift:6.2f} "
              f"{total:6.2f} {figures['code']:4.0f} {figures['twotone_iip3_dbm']:8.3f} "
              f"{figures['noise_nf_db']:6.3f} {merit_db:7.3f} {merit_db - design:7.3f} "
              f"{predicted:12.3f}")
    return 0


def main(argv):
    if len(argv) > 1 and argv[1] == "--check":
        if len(argv) < 4:
            print("usage: gain_split.py --check BASE_RUN SHIFTED_RUN...", file=sys.stderr)
            return 2
        return check(argv[2], argv[3:])
    parser = argparse.ArgumentParser()
    parser.add_argument("typical", help="blocks.json of the typical corner")
    parser.add_argument("worst", nargs="+", metavar="CORNER=PATH",
                        help="blocks.json of the corners that bound the rows")
    options = parser.parse_args(argv[1:])
    typical = load(options.typical)
    corners = {}
    for item in options.worst:
        name, _, path = item.partition("=")
        if not path:
            parser.error(f"{item}: expected CORNER=PATH")
        corners[name] = load(path)

    print("Shift moves gain from stage 2 into stage 1 at constant total gain, each stage's")
    print("output IIP3 and input noise held. Model figures, IIP3 in dBm, NF and S21 in dB.")
    print()
    print("== tt")
    print(f"{'shift':>6} {'IIP3':>8} {'NF':>7} {'S21':>7} {'IIP3-NF':>8}")
    for shift in SHIFTS_DB:
        figures = figures_at(typical, shift)
        print(f"{shift:6.1f} {figures.iip3_dbm:8.3f} {figures.nf_db:7.3f} {figures.s21_db:7.3f} "
              f"{figures.iip3_dbm - figures.nf_db:8.3f}")
    best = minimize_scalar(lambda shift: -merit(typical, shift), bounds=(SHIFTS_DB[0], SHIFTS_DB[-1]),
                           method="bounded", options={"xatol": 0.01})
    print()
    print(f"optimum_shift_db = {best.x:.2f}")
    print(f"optimum_merit_db = {-best.fun:.3f}")
    print(f"design_merit_db = {merit(typical, 0.0):.3f}")
    print(f"design_below_optimum_db = {-best.fun - merit(typical, 0.0):.3f}")

    for name, blocks in corners.items():
        print()
        print(f"== {name}")
        print(f"{'shift':>6} {'IIP3':>8} {'NF':>7} {'S21':>7}")
        for shift in SHIFTS_DB:
            figures = figures_at(blocks, shift)
            print(f"{shift:6.1f} {figures.iip3_dbm:8.3f} {figures.nf_db:7.3f} {figures.s21_db:7.3f}")
        for figure, limit in LIMITS.items():
            crossing = edge(blocks, figure, limit, SHIFTS_DB[0] - 14, SHIFTS_DB[-1] + 14)
            where = "none within -20 to +20 dB" if crossing is None else f"{crossing:.2f} dB"
            print(f"{name}_{figure}_limit_shift = {where}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasurementError as failure:
        print(f"gain split failed: {failure}", file=sys.stderr)
        sys.exit(1)
