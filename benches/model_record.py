#!/usr/bin/env python3
"""Table of model bench figures, one line a run folder; a failed run is printed as failed."""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna.errors import MeasurementError  # noqa: E402
from lna.ngspice import values_from_log  # noqa: E402

FIGURES = ("code", "measured_code", "model_code", "model_iip3_dbm", "twotone_iip3_dbm",
           "iip3_error_db", "model_nf_db", "noise_nf_db", "model_s21_db", "ac_s21_db")


def sort_key(folder):
    # corner first, then the swept value as a number
    match = re.match(r"^(.*)_([a-z]+)_(-?[\d.]+)$", folder.name)
    if match:
        return match.group(1), float(match.group(3))
    return folder.name, 0.0


def main(argv):
    if len(argv) != 2:
        print("usage: model_record.py RUNS/spec/model", file=sys.stderr)
        return 2
    root = pathlib.Path(argv[1])
    folders = sorted((path for path in root.iterdir() if path.is_dir()), key=sort_key) \
        if root.is_dir() else []
    if not folders:
        print(f"no runs under {root}", file=sys.stderr)
        return 1

    print("run " + " ".join(FIGURES))
    failed = 0
    for folder in folders:
        log = folder / "command.log"
        try:
            values = values_from_log(log.read_text(errors="replace") if log.is_file() else "",
                                     FIGURES)
        except MeasurementError as missing:
            failed += 1
            tail = log.read_text(errors="replace").strip().splitlines()[-1:] if log.is_file() else []
            print(f"{folder.name} failed: {missing}; {' '.join(tail)}")
            continue
        print(folder.name + " " + " ".join(f"{values[name]:g}" for name in FIGURES))
    print(f"{len(folders)} runs, {failed} failed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
