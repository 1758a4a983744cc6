"""Touchstone files of the amplifier, with the run that made them in their comment lines."""

import dataclasses
import pathlib
import tomllib

import numpy as np
import skrf

from .bands import SIGNAL_BAND
from .errors import MeasurementError
from .limits import LIMITS_FILE
from .search import CODES

Z0 = 50.0

# mode name, the bench that sweeps it and the prefix of its wrdata files
MODES = {"high": ("sparam", ""), "low": ("lowgain", "lg_")}
LG_PIN = {"high": "low", "low": "high"}

# the last figure each bench prints, so that its presence shows the bench ran to the end
LAST_FIGURE = {"sparam": "k_min_code", "lowgain": "lg_nf_db"}

REQUIRED = ("corner", "process", "vdd_v", "temp_c", "res", "cap", "code", "mode", "z0_ohm",
            "commit", "netlists")
NETLISTS = "extracted leaves in the package"


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


def read_corners(path=LIMITS_FILE):
    """The corners of a limits file by name; passives without a section are typical."""
    path = pathlib.Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise MeasurementError(f"{path}: {problem}") from None
    corners = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                            float(entry["temp"]), entry.get("res", "typ"), entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as problem:
            raise MeasurementError(f"{path}: corner {entry.get('name', '?')}: {problem}") from None
        corners[corner.name] = corner
    if not corners:
        raise MeasurementError(f"{path}: no corners")
    return corners


def file_name(corner_name, mode):
    return f"lna_top_{corner_name}_{mode}.s2p"


def comment_lines(corner, code, mode, commit, command=None, z0=Z0):
    if mode not in MODES:
        raise MeasurementError(f"mode {mode!r} is not one of {', '.join(MODES)}")
    if code not in CODES:
        raise MeasurementError(f"code {code!r} is not a trim code")
    lines = [
        f"lna_top S-parameters, {mode} gain (en high, lg {LG_PIN[mode]}), code held from the trim at 27 C and 1.2 V",
        f"corner = {corner.name}",
        f"process = {corner.process}",
        f"vdd_v = {corner.vdd:g}",
        f"temp_c = {corner.temp:g}",
        f"res = {corner.res}",
        f"cap = {corner.cap}",
        f"code = {code}",
        f"mode = {mode}",
        f"z0_ohm = {z0:g}",
        f"commit = {commit}",
        f"netlists = {NETLISTS}",
    ]
    if command:
        lines.append(f"command = {command}")
    return lines


def write(network, path, comments):
    """Writes a two-port as Touchstone 1.0 in real and imaginary parts, full precision."""
    path = pathlib.Path(path)
    if path.suffix != ".s2p":
        raise MeasurementError(f"{path}: a two-port file must end in .s2p")
    if network.nports != 2:
        raise MeasurementError(f"{path}: the network has {network.nports} ports, not 2")
    if not np.allclose(network.z0, Z0):
        raise MeasurementError(f"{path}: the network is not referred to {Z0:g} ohm")
    if any("\n" in line for line in comments):
        raise MeasurementError("a comment line holds a line break")
    copy = network.copy()
    copy.frequency.unit = "hz"
    copy.comments = "\n".join(f" {line}" for line in comments)
    path.parent.mkdir(parents=True, exist_ok=True)
    copy.write_touchstone(str(path), form="ri")
    if not path.is_file():
        raise MeasurementError(f"{path}: not written")
    return path


def parse_comments(text):
    """The 'key = value' comment lines of a Touchstone file; every required key must be there."""
    found = {}
    for line in (text or "").splitlines():
        key, sign, value = line.strip().partition(" = ")
        if sign:
            if key in found:
                raise MeasurementError(f"comment {key} given twice")
            found[key] = value.strip()
    missing = [key for key in REQUIRED if key not in found]
    if missing:
        raise MeasurementError(f"no comment line for {', '.join(missing)}")
    if found["mode"] not in MODES:
        raise MeasurementError(f"mode {found['mode']!r} is not one of {', '.join(MODES)}")
    try:
        code = int(found["code"])
    except ValueError:
        raise MeasurementError(f"code {found['code']!r} is not a number") from None
    if code not in CODES:
        raise MeasurementError(f"code {code} is not a trim code")
    return found


def read(path):
    """The network of a Touchstone file written by `write`, and its comment lines."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        network = skrf.Network(str(path))
    except Exception as problem:
        # skrf raises several kinds on a bad file; every one of them is a failed read
        raise MeasurementError(f"{path}: not a Touchstone file: {problem}") from None
    if network.nports != 2 or len(network.f) < 2:
        raise MeasurementError(f"{path}: not a two-port sweep")
    if not np.all(np.isfinite(network.s)):
        raise MeasurementError(f"{path}: S-parameters hold NaN or inf")
    try:
        comments = parse_comments(network.comments)
    except MeasurementError as problem:
        raise MeasurementError(f"{path}: {problem}") from None
    return network, comments


def covers(network, band=SIGNAL_BAND):
    """True when the band lies inside the network's frequency range."""
    return bool(network.f[0] <= band[0] and band[1] <= network.f[-1])


def s21_db_at(network, frequency):
    """S21 in dB at one frequency, interpolated linearly in real and imaginary parts."""
    f = network.f
    if not f[0] <= frequency <= f[-1]:
        raise MeasurementError(f"{frequency / 1e9:g} GHz is outside the sweep")
    s21 = network.s[:, 1, 0]
    value = np.interp(frequency, f, s21.real) + 1j * np.interp(frequency, f, s21.imag)
    return float(20 * np.log10(np.abs(value)))
