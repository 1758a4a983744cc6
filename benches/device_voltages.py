#!/usr/bin/env python3
"""Largest terminal voltages of every MOS device over both mode changes, trimmed die."""

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import rfbench  # noqa: E402
from lna import ratings, search  # noqa: E402
from lna.errors import MeasurementError  # noqa: E402
from lna.ngspice import read_wrdata  # noqa: E402

# lg high from 1 to 2 us, en low from 3 to 4 us, 1 ns edges at the pins
LG_HIGH, LG_LOW, EN_LOW, EN_HIGH, STOP = 1e-6, 2e-6, 3e-6, 4e-6, 5.5e-6
EDGE = 1e-9
CHUNK = 40
HIERARCHY = ("spice/coil.spice", "spice/lna_core.spice", "spice/lna_die.spice",
             "spice/lna_top.spice", "spice/package.spice")
TOP_LINE = re.compile(r"^xpkg .* package$", re.MULTILINE)
LOWGAIN_LINE = "Vlg pinlg 0 {vsup*lowgain}\n"


def pulse(name, node, first, second, starts_high):
    high, low = "{vsup}", "0"
    before, during = (high, low) if starts_high else (low, high)
    return (f"{name} {node} 0 pwl(0 {before} {first:.4g} {before} {first + EDGE:.4g} {during} "
            f"{second:.4g} {during} {second + EDGE:.4g} {before})\n")


def with_mode_steps(deck):
    sources = {rfbench.ENABLE_LINE: pulse("Ven", "pinen", EN_LOW, EN_HIGH, True),
               LOWGAIN_LINE: pulse("Vlg", "pinlg", LG_HIGH, LG_LOW, False)}
    for line, replacement in sources.items():
        if deck.count(line) != 1:
            raise MeasurementError(f"bench circuit has no single line {line.strip()!r}")
        deck = deck.replace(line, replacement)
    return deck


def devices_of(where, deck):
    top = TOP_LINE.findall(deck)
    if len(top) != 1:
        raise MeasurementError("bench circuit has no single package instance")
    text = pathlib.Path(where["netlist"]).read_text(errors="replace")
    text += "".join((ROOT / name).read_text() for name in HIERARCHY)
    return ratings.mos_devices(ratings.subcircuits(text), top[0])


def main():
    where = rfbench.corner()
    choice = search.trim_search(where, rfbench.run_deck)
    search.report(choice)

    plain = rfbench.measurement_deck(where, choice.code, "")
    devices = devices_of(where, plain)
    nodes = ratings.probed_nodes(devices)
    chunks = [nodes[start:start + CHUNK] for start in range(0, len(nodes), CHUNK)]
    control = rfbench.at_corner(where) + f"tran 0.1n {STOP:.4g} 0 0.5n\n"
    for index, chunk in enumerate(chunks):
        control += f"wrdata nodes_{index}.txt " + " ".join(f"v({node})" for node in chunk) + "\n"
    deck = with_mode_steps(rfbench.measurement_deck(where, choice.code, control))
    log = rfbench.run_deck(where["dir"], "devices", deck)
    rfbench.check_same_die(where, log, choice)

    voltages, time = {}, None
    for index, chunk in enumerate(chunks):
        scale, waves = read_wrdata(where["dir"] / f"nodes_{index}.txt", len(chunk))
        if time is not None and not (len(scale) == len(time) and (scale == time).all()):
            raise MeasurementError(f"nodes_{index}.txt has another time scale")
        time = scale
        voltages.update(zip(chunk, waves))

    stresses = ratings.device_stress(devices, voltages)
    worst = ratings.worst_by_pair(stresses)
    print(f"devices_checked = {len(stresses)}")
    print(f"rating_v = {ratings.RATING_V:.2f}")
    for pair, (path, value) in worst.items():
        print(f"worst_v{pair} = {value:.4f}")
    for pair, (path, value) in worst.items():
        print(f"largest V{pair.upper()} {value:.3f} V at {path}")
    over = [stress for stress in stresses if stress.worst[1] > ratings.RATING_V]
    print(f"devices_over_rating = {len(over)}")
    for stress in over:
        pair, value = stress.worst
        print(f"over rating: {stress.path} V{pair.upper()} {value:.3f} V")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, subprocess.TimeoutExpired) as failure:
        print(f"bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
