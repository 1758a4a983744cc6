"""The kit's ngspice models, for decks that run outside signoff."""

import os
import pathlib

MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
CELLS = ("lna_stage1", "lna_stage2", "lna_buffer", "lna_bias", "lna_startup", "lna_decap",
         "lna_decap_buffer")


def spiceinit():
    """A .spiceinit that loads the kit's compiled models and finds its libraries."""
    lines = ["set num_threads=1", "set ng_nomodcheck", f"setcs sourcepath = ( {MODELS} )"]
    lines += [f"osdi {MODELS.parent}/osdi/{name}.osdi" for name in OSDI]
    return "\n".join(lines) + "\n"


def header(process="tt", mismatch=False, seed=1, temp=27, vdd=1.2):
    """Corner sections as signoff writes them; passives follow the transistors."""
    suffix = "_mismatch" if mismatch else ""
    passive = {"tt": "typ", "ss": "wcs", "ff": "bcs"}[process]
    return (f"* {process}{suffix}, seed {seed}\n"
            f".lib {MODELS}/cornerMOSlv.lib mos_{process}{suffix}\n"
            f".lib {MODELS}/cornerRES.lib res_{passive}{suffix}\n"
            f".lib {MODELS}/cornerCAP.lib cap_{passive}{suffix}\n"
            f".option seed={seed}\n.temp {temp}\n.param vdd={vdd}\n")
