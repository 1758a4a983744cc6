#!/usr/bin/env python3
"""Prints the frozen trim target: M1's gm/I_D on the typical die at code 4."""

import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna import search  # noqa: E402

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
HEADER = f"""* typical die, no mismatch
.lib {KIT}/cornerMOSlv.lib mos_tt
.lib {KIT}/cornerRES.lib res_typ
.lib {KIT}/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
"""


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
    (workdir / "header.spice").write_text(HEADER)
    netlist = "".join((ROOT / "build/netlist" / f"{cell}.spice").read_text()
                      for cell in ("lna_stage1", "lna_stage2", "lna_buffer", "lna_bias", "lna_startup"))
    (workdir / "cells.spice").write_text(netlist)
    spiceinit = pathlib.Path(workdir / ".spiceinit")
    spiceinit.write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {KIT.parent}/osdi/{name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    where = {"header": workdir / "header.spice", "netlist": workdir / "cells.spice",
             "dir": workdir, "vdd": 1.2, "temp": 27}
    choice = search.trim_search(where, run_deck, target=0.0)
    for item in choice.figures:
        print(f"code {item.code}: V_A {item.va:.5f} V, M1 {item.im1 * 1e3:.4f} mA, "
              f"gm/I_D {item.gm_id:.5f} 1/V, predicted stage 1 IIP3 {item.predicted_iip3_dbm:.2f} dBm, "
              f"match gain {item.match_gain:.3f}")
    target = choice.figures[4].gm_id
    print(f"TARGET_GM_ID = {target:.5f}")


if __name__ == "__main__":
    main()
