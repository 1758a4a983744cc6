"""Merge the fingers of each transistor in a Magic-extracted netlist into one device.

Magic writes one MOS per finger, which makes the extracted benches many times slower
than the schematic. Fingers in parallel (same model, finger width and length, gate and
bulk, and the same pair of source/drain nets in either order) become one device with the summed width,
ng set to the finger count and the junction areas and perimeters summed per terminal.
Every other line, the wiring capacitance included, is kept as it is.
"""
import pathlib
import sys
from collections import OrderedDict

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from lna.units import spice_number as value  # noqa: E402

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}


def parameters(words):
    return OrderedDict(word.split("=", 1) for word in words)


def merge(lines):
    kept, groups = [], OrderedDict()
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5] in MOS_MODELS:
            drain, gate, source, bulk, model = words[1:6]
            params = parameters(words[6:])
            if "ng" in params and params["ng"] != "1":
                raise ValueError(f"already merged: {line.strip()}")
            key = (model, params["w"], params["l"], gate, bulk, frozenset((drain, source)))
            groups.setdefault(key, []).append((drain, source, params))
            if len(groups[key]) == 1:
                kept.append(key)
            continue
        kept.append(line.rstrip("\n"))

    out, index = [], 0
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model, _, length, gate, bulk, _ = item
        fingers = groups[item]
        drain, source = fingers[0][0], fingers[0][1]
        total = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for finger_drain, _, params in fingers:
            flip = finger_drain != drain
            total["w"] += value(params["w"])
            total["ad"] += value(params["as" if flip else "ad"])
            total["as"] += value(params["ad" if flip else "as"])
            total["pd"] += value(params["ps" if flip else "pd"])
            total["ps"] += value(params["pd" if flip else "ps"])
        out.append(f"XM{index} {drain} {gate} {source} {bulk} {model} "
                   f"w={total['w']:.6g} l={length} ng={len(fingers)} "
                   f"ad={total['ad']:.6g} as={total['as']:.6g} "
                   f"pd={total['pd']:.6g} ps={total['ps']:.6g} pre_layout=0")
        index += 1
    return out


if __name__ == "__main__":
    source, target = sys.argv[1:3]
    with open(source) as handle:
        merged = merge(handle.readlines())
    with open(target, "w") as handle:
        handle.write(f"* merged finger by finger by layout/merge_fingers.py from {source}\n")
        handle.write("\n".join(merged) + "\n")
