"""Running small decks on the kit's models from the tests."""

import pathlib
import shutil
import subprocess

from lna.kit import CELLS, header, spiceinit  # noqa: F401

ROOT = pathlib.Path(__file__).resolve().parent.parent


def prepare(folder):
    """A .spiceinit that loads the kit's compiled models and finds its libraries."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    (folder / ".spiceinit").write_text(spiceinit())


def run(folder, deck_name):
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise RuntimeError(f"ngspice failed on {deck_name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def cell_netlists():
    paths = [ROOT / "build/netlist" / f"{name}.spice" for name in CELLS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise RuntimeError(f"run `make netlists` first: missing {', '.join(missing)}")
    return "".join(path.read_text() for path in paths)
