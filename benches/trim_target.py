#!/usr/bin/env python3
"""Prints the frozen trim target: the gain of the typical die at code 4."""

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna import kit, search  # noqa: E402


def run_deck(workdir, name, text):
    (workdir / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, capture_output=True,
                            text=True, timeout=1500)
    if result.returncode != 0:
        sys.exit(f"ngspice failed in {workdir}")
    return result.stdout


def main():
    workdir = ROOT / "build" / "trim_target"
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "header.spice").write_text(kit.header())
    # the drawn leaves as the benches see them, extracted with fingers merged
    netlist = "".join(((ROOT / "build/merged" / f"{cell}.spice")
                       if (ROOT / "build/merged" / f"{cell}.spice").exists()
                       else (ROOT / "build/netlist" / f"{cell}.spice")).read_text()
                      for cell in kit.CELLS)
    (workdir / "cells.spice").write_text(netlist)
    (workdir / ".spiceinit").write_text(kit.spiceinit())
    where = {"header": workdir / "header.spice", "netlist": workdir / "cells.spice",
             "dir": workdir, "vdd": 1.2, "temp": 27}
    choice = search.trim_search(where, run_deck, target=0.0)
    for item in choice.figures:
        print(f"code {item.code}: V_A {item.va:.5f} V, M1 {item.im1 * 1e3:.4f} mA, "
              f"gm/I_D {item.gm_id:.5f} 1/V, predicted stage 1 IIP3 {item.predicted_iip3_dbm:.2f} dBm, "
              f"match gain {item.match_gain:.3f}, gain {item.gain_db:.4f} dB")
    target = choice.figures[4].gain_db
    print(f"TARGET_GAIN_DB = {target:.4f}")


if __name__ == "__main__":
    main()
