#!/usr/bin/env python3
"""Copies of the schematic netlists with gain moved between stage 1 and stage 2."""

import pathlib
import re
import shutil
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna.errors import MeasurementError  # noqa: E402
from lna.ngspice import read_wrdata  # noqa: E402

# sheet resistance (ohm/sq) and end resistance times width (ohm um), kit typical
SHEET = {"rsil": (7.0, 9.0), "rppd": (260.0, 70.0)}
RESISTOR = re.compile(r"^(X(\S+) .* (rsil|rppd) w=([\d.]+)u l=([\d.]+)u)(.*)$")


def node_resistance(run, block, frequency=2.44e9):
    """|Z| at the node that the block's Norton drive of 1 A feeds."""
    frequencies, (node, _) = read_wrdata(run / f"ac_{block}.txt", 2, complex_values=True)
    return float(abs(node[int(np.argmin(np.abs(frequencies.real - frequency)))]))


def resistance(model, width, length):
    sheet, end = SHEET[model]
    return sheet * length / width + end / width


def length_for(model, width, ohms):
    sheet, end = SHEET[model]
    length = (ohms - end / width) * width / sheet
    if length <= 0:
        raise MeasurementError(f"{model} of {ohms:.2f} ohm at w = {width} um is too short to draw")
    return length


def resistances(path, names):
    found = {}
    for line in path.read_text().splitlines():
        match = RESISTOR.match(line)
        if match and match.group(2) in names:
            found[match.group(2)] = resistance(match.group(3), float(match.group(4)),
                                               float(match.group(5)))
    missing = set(names) - set(found)
    if missing:
        raise MeasurementError(f"{path}: no resistor {', '.join(sorted(missing))}")
    return found


def rescale(path, names, factor):
    """Scales the named resistors of one netlist by factor; returns their old and new values."""
    lines, changed = [], {}
    for line in path.read_text().splitlines():
        match = RESISTOR.match(line)
        if match and match.group(2) in names:
            model, width, length = match.group(3), float(match.group(4)), float(match.group(5))
            old = resistance(model, width, length)
            new_length = length_for(model, width, old * factor)
            line = line.replace(f"l={match.group(5)}u", f"l={new_length:.3f}u")
            changed[match.group(2)] = (old, old * factor)
        lines.append(line)
    missing = set(names) - set(changed)
    if missing:
        raise MeasurementError(f"{path}: no resistor {', '.join(sorted(missing))}")
    path.write_text("\n".join(lines) + "\n")
    return changed


def scale_for(node, part, ratio):
    """Factor on a resistor `part` in parallel with the rest of a node of resistance `node`
    that moves the node to node * ratio.

    Stage 1's gain follows the tank's resistance at d1 and stage 2's the load at o2, as the
    model bench measures them with its Norton drives."""
    rest = 1 / (1 / node - 1 / part)
    target = node * ratio
    if target >= rest:
        raise MeasurementError(f"a node of {node:.1f} ohm cannot reach {target:.1f} ohm "
                               f"with {rest:.1f} ohm beside the resistor")
    return 1 / (1 / target - 1 / rest) / part


def main(argv):
    if len(argv) < 5:
        print("usage: split_check.py RUN NETLISTS OUT SHIFT_DB...", file=sys.stderr)
        return 2
    run, netlists, out = (pathlib.Path(item) for item in argv[1:4])
    tank, load = node_resistance(run, "stage2"), node_resistance(run, "buffer")
    print(f"node resistance at d1 {tank:.2f} ohm, at o2 {load:.2f} ohm")
    for text in argv[4:]:
        shift = float(text)
        ratio = 10 ** (shift / 20)
        folder = out / f"shift_{shift:g}"
        shutil.rmtree(folder, ignore_errors=True)
        shutil.copytree(netlists, folder)

        # R_P is rsil and rppd in series; both parts scale alike
        tank_part = sum(resistances(folder / "lna_stage1.spice", ("R_P", "R_P2")).values())
        load_part = resistances(folder / "lna_stage2.spice", ("R_L2",))["R_L2"]
        stage1 = rescale(folder / "lna_stage1.spice", ("R_P", "R_P2"),
                         scale_for(tank, tank_part, ratio))
        stage2 = rescale(folder / "lna_stage2.spice", ("R_L2",),
                         scale_for(load, load_part, 1 / ratio))
        values = ", ".join(f"{name} {old:.2f} to {new:.2f} ohm"
                           for name, (old, new) in {**stage1, **stage2}.items())
        print(f"shift {shift:g} dB: {values}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasurementError as failure:
        print(f"split check failed: {failure}", file=sys.stderr)
        sys.exit(1)
