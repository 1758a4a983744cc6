"""Running small decks on the kit's models from the tests."""

import os
import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")


def prepare(folder):
    """A .spiceinit that loads the kit's compiled models and finds its libraries."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    lines = ["set num_threads=1", "set ng_nomodcheck", f"setcs sourcepath = ( {MODELS} )"]
    lines += [f"osdi {MODELS.parent}/osdi/{name}.osdi" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, deck_name):
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise RuntimeError(f"ngspice failed on {deck_name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def header(process="tt", mismatch=False, seed=1, temp=27, vdd=1.2):
    suffix = "_mismatch" if mismatch else ""
    passive = "typ" if process == "tt" else "wcs"
    return (f"* {process}{suffix}, seed {seed}\n"
            f".lib {MODELS}/cornerMOSlv.lib mos_{process}{suffix}\n"
            f".lib {MODELS}/cornerRES.lib res_{passive}{suffix}\n"
            f".lib {MODELS}/cornerCAP.lib cap_{passive}{suffix}\n"
            f".option seed={seed}\n.temp {temp}\n.param vdd={vdd}\n")


def cell_netlists():
    names = ("lna_stage1", "lna_stage2", "lna_buffer", "lna_bias", "lna_startup")
    paths = [ROOT / "build/netlist" / f"{name}.spice" for name in names]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise RuntimeError(f"run `make netlists` first: missing {', '.join(missing)}")
    return "".join(path.read_text() for path in paths)
