#!/usr/bin/env python3
"""Datasheet plot of S21 and S11 in both modes, from the Touchstone files of make touchstone."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna import touchstone  # noqa: E402
from lna.bands import SIGNAL_BAND  # noqa: E402
from lna.errors import MeasurementError  # noqa: E402
from lna.limits import spec_limit  # noqa: E402

TYPICAL = "tt"
SHOWN = (0.5e9, 6e9)
FIGURE_SIZE = (6, 5)
DPI = 100
COLOURS = {"high": "C0", "low": "C1"}
LABELS = {"high": "normal gain", "low": "low gain"}


def read_all(folder):
    """Every corner's file in both modes; all from one commit and on one frequency grid."""
    networks, commits = {}, set()
    for name in touchstone.read_corners():
        for mode in touchstone.MODES:
            network, comments = touchstone.read(pathlib.Path(folder) / touchstone.file_name(name, mode))
            if comments["corner"] != name or comments["mode"] != mode:
                raise MeasurementError(f"{name} {mode}: the file's comment lines name "
                                       f"{comments['corner']} {comments['mode']}")
            networks[name, mode] = (network, comments)
            commits.add(comments["commit"])
    if len(commits) != 1:
        raise MeasurementError(f"the files come from several commits: {', '.join(sorted(commits))}")
    grid = networks[TYPICAL, "high"][0].f
    if any(not np.array_equal(network.f, grid) for network, _ in networks.values()):
        raise MeasurementError("the files do not share one frequency grid")
    return networks, commits.pop()


def plot(networks, commit, path):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    frequency = networks[TYPICAL, "high"][0].f
    shown = (frequency >= SHOWN[0]) & (frequency <= SHOWN[1])
    gigahertz = frequency[shown] / 1e9

    for axes, (row, column), name in ((upper, (1, 0), "S21"), (lower, (0, 0), "S11")):
        axes.axvspan(SIGNAL_BAND[0] / 1e9, SIGNAL_BAND[1] / 1e9, color="0.85", zorder=0)
        for mode, colour in COLOURS.items():
            corners = np.array([network.s_db[shown, row, column]
                                for (_, each_mode), (network, _) in networks.items()
                                if each_mode == mode])
            axes.fill_between(gigahertz, corners.min(axis=0), corners.max(axis=0), color=colour,
                              alpha=0.2, linewidth=0)
            typical, comments = networks[TYPICAL, mode]
            axes.plot(gigahertz, typical.s_db[shown, row, column], color=colour,
                      label=f"{LABELS[mode]}, tt, code {comments['code']}")
        axes.set_ylabel(f"{name} (dB)")
        axes.grid(alpha=0.3)

    s21_limit, s11_limit = spec_limit("s21", "min"), spec_limit("s11", "max")
    upper.axhline(s21_limit, color="k", linestyle="--", linewidth=0.8,
                  label=f"at least {s21_limit:g} dB in band, normal gain")
    lower.axhline(s11_limit, color="k", linestyle="--", linewidth=0.8,
                  label=f"at most {s11_limit:g} dB in band")
    upper.legend(fontsize=7, loc="lower right")
    lower.legend(fontsize=7, loc="lower right")
    upper.set_title("S21 and S11 in both modes: tt (lines), seven corners (shaded)", fontsize=10)
    lower.set_xlim(SHOWN[0] / 1e9, SHOWN[1] / 1e9)
    lower.set_xlabel("frequency (GHz)")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.text(0.01, 0.01, f"make touchstone on commit {commit}, extracted leaves in the package, "
                "each corner at its trimmed code", fontsize=7, color="0.3")

    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="folder of the .s2p files")
    parser.add_argument("plot", type=pathlib.Path)
    arguments = parser.parse_args(argv)
    networks, commit = read_all(arguments.folder)
    path = plot(networks, commit, arguments.plot)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB) from the files of commit {commit}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasurementError as failure:
        print(f"modes plot failed: {failure}", file=sys.stderr)
        sys.exit(1)
