#!/usr/bin/env python3
"""Touchstone files of both modes at every corner, from the sparam and lowgain benches' own runs."""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import rfbench  # noqa: E402
from lna import touchstone  # noqa: E402
from lna.bands import SIGNAL_BAND  # noqa: E402
from lna.errors import MeasurementError  # noqa: E402
from lna.ngspice import values_from_log  # noqa: E402

CENTRE = 2.44e9
CONFIG = "signoff/lna.toml"


def run_folder(runs, bench, corner_name):
    """Where `signoff sim ... --out RUNS/BENCH-CORNER` leaves one bench's files."""
    return pathlib.Path(runs) / f"{bench}-{corner_name}" / "spec" / bench / corner_name


def trimmed_code(folder, bench):
    """The trimmed code from the bench's log, which must also hold the bench's last figure."""
    log = folder / "command.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no such file")
    printed = values_from_log(log.read_text(errors="replace"),
                              ("code", touchstone.LAST_FIGURE[bench]))
    code = printed["code"]
    if code != int(code) or int(code) not in touchstone.CODES:
        raise MeasurementError(f"{log}: code {code} is not a trim code")
    return int(code)


def command(bench, corner_name):
    return f"signoff sim {CONFIG} {bench} --corner {corner_name} --samples 0"


def band_s21_db(folder, prefix, code):
    """S21 at 2.44 GHz from the bench's own band sweep, which has a point there."""
    network = rfbench.network(folder, f"{prefix}band_", code)
    index = int(np.argmin(np.abs(network.f - CENTRE)))
    if abs(network.f[index] - CENTRE) > 1e3:
        raise MeasurementError(f"{folder}: the band sweep has no point at 2.44 GHz")
    return float(network.s_db[index, 1, 0])


def write_corner(runs, out, corner, commit):
    """Writes both modes of one corner and returns their rows, read back from the files."""
    codes = {mode: trimmed_code(run_folder(runs, bench, corner.name), bench)
             for mode, (bench, _) in touchstone.MODES.items()}
    if len(set(codes.values())) != 1:
        raise MeasurementError(f"{corner.name}: the benches trimmed to different codes {codes}")

    rows = {}
    for mode, (bench, prefix) in touchstone.MODES.items():
        folder = run_folder(runs, bench, corner.name)
        code = codes[mode]
        network = rfbench.network(folder, prefix, code)
        path = touchstone.write(network, pathlib.Path(out) / touchstone.file_name(corner.name, mode),
                                touchstone.comment_lines(corner, code, mode, commit,
                                                         command(bench, corner.name)))

        written, comments = touchstone.read(path)
        if comments["corner"] != corner.name or comments["mode"] != mode \
                or int(comments["code"]) != code:
            raise MeasurementError(f"{path}: comment lines do not match the run")
        if not (np.array_equal(written.f, network.f) and np.allclose(written.s, network.s,
                                                                     rtol=1e-12, atol=0)):
            raise MeasurementError(f"{path}: read back differs from the bench's network")
        if not touchstone.covers(written, SIGNAL_BAND):
            raise MeasurementError(f"{path}: does not cover 2.40 to 2.48 GHz")
        rows[mode] = {"path": path, "code": code, "points": len(written.f),
                      "start": written.f[0], "stop": written.f[-1],
                      "s21": touchstone.s21_db_at(written, CENTRE),
                      "band_s21": band_s21_db(folder, prefix, code)}
    return rows


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=pathlib.Path, required=True,
                        help="folder of the signoff sim runs, one BENCH-CORNER folder each")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--commit", required=True, help="git describe of the tree before the runs")
    arguments = parser.parse_args(argv)

    corners = touchstone.read_corners()
    table = [
        "| corner | process | vdd | temp | res, cap | code | S21 high | S21 low | step "
        "| band run, high | band run, low |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners.values():
        rows = write_corner(arguments.runs, arguments.out, corner, arguments.commit)
        high, low = rows["high"], rows["low"]
        table.append(
            f"| {corner.name} | {corner.process} | {corner.vdd:g} V | {corner.temp:g} C "
            f"| {corner.res}, {corner.cap} | {high['code']} | {high['s21']:.2f} dB "
            f"| {low['s21']:.2f} dB | {high['s21'] - low['s21']:.2f} dB "
            f"| {high['band_s21']:.2f} dB | {low['band_s21']:.2f} dB |")
        for row in rows.values():
            print(f"wrote {row['path']} ({row['points']} points, {row['start'] / 1e9:g} to "
                  f"{row['stop'] / 1e9:g} GHz)")
    print()
    print("S21 at 2.44 GHz read back from each file, interpolated between its two nearest points,")
    print("beside the bench's own 2.40 to 2.48 GHz sweep at 2.44 GHz (band run):")
    print()
    print("\n".join(table))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasurementError as failure:
        print(f"touchstone failed: {failure}", file=sys.stderr)
        sys.exit(1)
