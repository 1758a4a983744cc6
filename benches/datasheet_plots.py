#!/usr/bin/env python3
"""Datasheet plots: S-parameters and noise figure of the extracted leaves at tt, IIP3 against code."""

import argparse
import dataclasses
import math
import pathlib
import re
import subprocess
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import rfbench  # noqa: E402
from lna import kit, search  # noqa: E402
from lna.bands import SIGNAL_BAND  # noqa: E402
from lna.errors import MeasurementError  # noqa: E402
from lna.ngspice import read_wrdata  # noqa: E402
from lna.noise import noise_figure_db, worst_noise_figure  # noqa: E402
from lna.sparam import sparameter_figures  # noqa: E402

WORKDIR = ROOT / "build/datasheet"
PLOTS = ROOT / "doc/datasheet"
RECORD = ROOT / "doc/runs/datasheet_plots.txt"
IIP3_RECORD = ROOT / "doc/runs/iip3_by_code.txt"
LIMITS = ROOT / "signoff/lna.limits.toml"
EXTRACTED = ("lna_stage1", "lna_stage2", "lna_bias", "lna_startup", "lna_decap")
SCHEMATIC = ("lna_buffer",)

# 5 MHz steps, so that 2.40, 2.44 and 2.48 GHz fall on sweep points
AC_SWEEP = "lin 1101 0.5g 6g"
NOISE_SWEEP = "lin 601 1g 4g"
CENTRE = 2.44e9

FIGURE_SIZE = (6, 3.5)
DPI = 100
CODES = tuple(search.CODES)


# limits of the specification

def limits():
    specs = {spec["name"]: spec for spec in tomllib.loads(LIMITS.read_text())["spec"]}
    try:
        return {"s21": specs["s21"]["min"], "s11": specs["s11"]["max"], "nf": specs["nf"]["max"],
                "nf_stretch": specs["nf_typical"]["max"], "iip3": specs["iip3"]["min"]}
    except KeyError as missing:
        raise MeasurementError(f"{LIMITS}: no limit {missing}") from None


# recorded IIP3 per code

@dataclasses.dataclass(frozen=True)
class CornerSweep:
    iip3_dbm: tuple
    trimmed: int


@dataclasses.dataclass(frozen=True)
class CodeRecord:
    title: str
    corners: dict


IIP3_LINE = re.compile(r"^iip3_dbm_code(\d+) = (\S+)$")
TRIMMED = re.compile(r"(?:^|[\s,:])code=(\d+)(?=[,\s]|$)")


def read_iip3_record(path):
    """IIP3 per code and the trimmed code of every corner in a `make code-sweep` record."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith("=="):
        raise MeasurementError(f"{path}: no header line naming the run")
    title = lines[0].strip()
    if "schematic" not in title and "extracted" not in title:
        raise MeasurementError(f"{path}: the header does not say whether the schematic or the "
                               f"extracted leaves were simulated: {title!r}")

    values, trimmed = {}, {}
    corner = None
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path}:{number}"
        text = line.strip()
        if text.startswith("=="):
            corner = text[2:].strip()
            if not corner or corner in values:
                raise MeasurementError(f"{where}: corner {corner!r} is empty or given twice")
            values[corner] = {}
            continue
        if corner is None or not text:
            continue

        if text.startswith("iip3"):
            match = IIP3_LINE.match(text)
            if not match:
                raise MeasurementError(f"{where}: garbled IIP3 line: {text!r}")
            code = int(match.group(1))
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{where}: not a number: {match.group(2)!r}") from None
            if code not in CODES or not math.isfinite(value):
                raise MeasurementError(f"{where}: code {code} or value {value} out of range")
            if code in values[corner]:
                raise MeasurementError(f"{where}: IIP3 of code {code} given twice at {corner}")
            values[corner][code] = value
            continue

        for found in TRIMMED.findall(text):
            code = int(found)
            if code not in CODES or trimmed.get(corner, code) != code:
                raise MeasurementError(f"{where}: trimmed code {code} out of range or a second one")
            trimmed[corner] = code

    if not values:
        raise MeasurementError(f"{path}: no '== corner' section")
    corners = {}
    for corner in values:
        missing = [str(code) for code in CODES if code not in values[corner]]
        if missing:
            raise MeasurementError(f"{path}: no IIP3 for code {', '.join(missing)} at {corner}")
        if corner not in trimmed:
            raise MeasurementError(f"{path}: no trimmed code (code=N) at {corner}")
        corners[corner] = CornerSweep(tuple(values[corner][code] for code in CODES), trimmed[corner])
    return CodeRecord(title, corners)


# simulation of the extracted leaves at tt

def prepare(workdir):
    sources = ([ROOT / "build/merged" / f"{cell}.spice" for cell in EXTRACTED]
               + [ROOT / "build/netlist" / f"{cell}.spice" for cell in SCHEMATIC])
    absent = [str(source.relative_to(ROOT)) for source in sources if not source.is_file()]
    if absent:
        raise MeasurementError(f"missing {', '.join(absent)}; run make extracted first")
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "cells.spice").write_text("".join(source.read_text() for source in sources))
    (workdir / "header.spice").write_text(kit.header("tt"))
    (workdir / ".spiceinit").write_text(kit.spiceinit())
    return {"name": "tt", "header": workdir / "header.spice", "netlist": workdir / "cells.spice",
            "dir": workdir, "vdd": search.SEARCH_VDD, "temp": search.SEARCH_TEMP}


def measurement_control(where, code):
    # The noise run goes first, as in the noise bench, because ngspice numbers the noise
    # plots after every earlier analysis and noise1 would not be found after the AC runs.
    return (rfbench.at_corner(where) + f"noise v(rfout) vtone1 {NOISE_SWEEP}\n"
            + "setplot noise1\nwrdata noise.txt inoise_spectrum\n"
            + f"alterparam code={code}\n"
            + rfbench.at_corner(where, "alterparam acin=1\nalterparam acout=0\n")
            + f"ac {AC_SWEEP}\nwrdata wide_forward_{code}.txt v(rfin) v(rfout)\n"
            + rfbench.at_corner(where, "alterparam acin=0\nalterparam acout=1\n")
            + f"ac {AC_SWEEP}\nwrdata wide_reverse_{code}.txt v(rfin) v(rfout)\n")


def centre_index(frequency):
    index = int(np.argmin(np.abs(frequency - CENTRE)))
    if abs(frequency[index] - CENTRE) > 1e6:
        raise MeasurementError(f"no sweep point at {CENTRE / 1e9:.2f} GHz")
    return index


def simulate(workdir):
    where = prepare(workdir)
    choice = search.trim_search(where, rfbench.run_deck)
    search.report(choice)

    deck = rfbench.measurement_deck(where, choice.code, measurement_control(where, choice.code))
    log = rfbench.run_deck(workdir, "datasheet", deck)
    rfbench.check_same_die(where, log, choice)

    network = rfbench.network(workdir, "wide_", choice.code)
    noise_frequency, (inoise,) = read_wrdata(workdir / "noise.txt", 1)
    if abs(noise_frequency[0] - 1e9) > 1e3 or abs(noise_frequency[-1] - 4e9) > 1e3:
        raise MeasurementError("noise.txt does not hold the 1 to 4 GHz noise sweep")
    return choice, network, noise_frequency, noise_figure_db(inoise), inoise


# plots

def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.3", ha="left", va="bottom")


def save(figure, name):
    PLOTS.mkdir(parents=True, exist_ok=True)
    path = PLOTS / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


def band(axes):
    axes.axvspan(SIGNAL_BAND[0] / 1e9, SIGNAL_BAND[1] / 1e9, color="0.85", zorder=0,
                 label="2.40 to 2.48 GHz")


def plot_sparameters(network, code, limit):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    frequency = network.f / 1e9
    band(axes)
    for (row, column), name, colour in (((1, 0), "S21", "C0"), ((0, 0), "S11", "C1"),
                                        ((1, 1), "S22", "C2")):
        axes.plot(frequency, network.s_db[:, row, column], color=colour, label=name)
    axes.axhline(limit["s21"], color="C0", linestyle="--", linewidth=0.9,
                 label=f"S21 at least {limit['s21']:g} dB in band")
    axes.axhline(limit["s11"], color="C1", linestyle="--", linewidth=0.9,
                 label=f"S11 at most {limit['s11']:g} dB in band")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB")
    axes.set_title("S-parameters", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower right", ncol=2)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, f"extracted leaves, tt, code {code}, make datasheet-plots")
    save(figure, "sparameters.png")


def plot_noise_figure(frequency, nf_db, code, limit):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    band(axes)
    axes.plot(frequency / 1e9, nf_db, color="C0", label="NF, source at 290 K")
    axes.axhline(limit["nf"], color="C3", linestyle="--", linewidth=0.9,
                 label=f"limit {limit['nf']:g} dB")
    axes.axhline(limit["nf_stretch"], color="C2", linestyle=":", linewidth=0.9,
                 label=f"stretch aim {limit['nf_stretch']:g} dB")
    axes.set_xlim(frequency[0] / 1e9, frequency[-1] / 1e9)
    axes.set_ylim(0, max(limit["nf"] + 1, float(np.max(nf_db)) + 0.5))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.set_title("Noise figure", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, f"extracted leaves, tt, code {code}, make datasheet-plots")
    save(figure, "noise_figure.png")


def plot_iip3(record, limit):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for index, (corner, sweep) in enumerate(record.corners.items()):
        colour = f"C{index % 10}"
        axes.plot(CODES, sweep.iip3_dbm, color=colour, marker=".", linewidth=1,
                  label=f"{corner}, code {sweep.trimmed}")
        axes.plot(sweep.trimmed, sweep.iip3_dbm[sweep.trimmed], marker="o", markersize=8,
                  markerfacecolor="none", markeredgecolor=colour, linestyle="none")
    axes.axhline(limit["iip3"], color="k", linestyle="--", linewidth=0.9,
                 label=f"limit {limit['iip3']:g} dBm")
    axes.set_xticks(CODES)
    axes.set_xlabel("trim code")
    axes.set_ylabel("IIP3 per tone (dBm)")
    axes.set_title("Two-tone IIP3 against trim code (circle: trimmed code)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6.5, loc="center left", bbox_to_anchor=(1.01, 0.5))
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    caption(figure, f"{record.title} Plotted by make datasheet-plots.")
    save(figure, "iip3_codes.png")


# record

def write_record(commit, choice, network, noise_frequency, nf_db, inoise):
    inband = sparameter_figures(network, stability_band=SIGNAL_BAND)
    centre = centre_index(network.f)
    noise_centre = centre_index(noise_frequency)
    s_db = network.s_db[centre]
    lines = [
        f"Generated by make datasheet-plots on commit {commit}, extracted leaves, tt.",
        f"Trim search at {search.SEARCH_TEMP} C and {search.SEARCH_VDD} V picked code {choice.code} "
        f"(residual {round(choice.residual, 4) + 0.0:+.4f} dB).",
        "",
        "| figure | at 2.44 GHz | worst from 2.40 to 2.48 GHz |",
        "|---|---|---|",
        f"| S21 | {s_db[1, 0]:.2f} dB | {inband.s21_min_db:.2f} dB (lowest) |",
        f"| S11 | {s_db[0, 0]:.2f} dB | {inband.s11_max_db:.2f} dB (highest) |",
        f"| S22 | {s_db[1, 1]:.2f} dB | |",
        f"| NF | {nf_db[noise_centre]:.2f} dB | "
        f"{worst_noise_figure(noise_frequency, inoise):.2f} dB (highest) |",
    ]
    RECORD.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--commit", required=True, help="git describe of the tree before the run")
    parser.add_argument("--iip3-record", type=pathlib.Path, default=IIP3_RECORD)
    arguments = parser.parse_args(argv)

    # a bad record fails before the simulation starts
    limit = limits()
    record = read_iip3_record(arguments.iip3_record)

    choice, network, noise_frequency, nf_db, inoise = simulate(WORKDIR)
    plot_sparameters(network, choice.code, limit)
    plot_noise_figure(noise_frequency, nf_db, choice.code, limit)
    plot_iip3(record, limit)
    write_record(arguments.commit, choice, network, noise_frequency, nf_db, inoise)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (MeasurementError, subprocess.TimeoutExpired) as failure:
        print(f"datasheet plots failed: {failure}", file=sys.stderr)
        sys.exit(1)
