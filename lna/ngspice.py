"""Readers for ngspice wrdata files and for echo/print lines."""

import math
import re
from pathlib import Path

import numpy as np

from .errors import MeasurementError

VALUE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def _read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = path.read_text()
    if not text.strip():
        raise MeasurementError(f"{path}: empty file")
    return text


def _finite(token, where):
    try:
        value = float(token)
    except ValueError:
        raise MeasurementError(f"{where}: not a number: {token!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: non-finite value {token!r}")
    return value


def read_wrdata(path, count, complex_values=False):
    """Read a wrdata file of `count` vectors.

    Returns (x, values) with values of shape (count, rows), complex when
    the vectors were written as real and imaginary pairs. The file must be
    written with wr_vecnames and wr_singlescale unset.
    """
    if count < 1:
        raise MeasurementError("at least one vector is needed")
    width = 3 if complex_values else 2
    columns = count * width
    text = _read_text(path)

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{path}:{number}"
        tokens = line.split()
        if len(tokens) != columns:
            raise MeasurementError(f"{where}: {len(tokens)} columns, expected {columns}")
        rows.append([_finite(token, where) for token in tokens])
    table = np.array(rows)

    # every vector repeats the scale column
    x = table[:, 0]
    for k in range(1, count):
        if not np.array_equal(table[:, k * width], x):
            raise MeasurementError(f"{path}: scale of vector {k + 1} differs from the first")

    if complex_values:
        values = table[:, 1::3] + 1j * table[:, 2::3]
    else:
        values = table[:, 1::2]
    return x, values.T


def _parse_value_line(line, where):
    match = VALUE_LINE.match(line)
    if not match:
        raise MeasurementError(f"{where}: not a 'name = number' line: {line.strip()!r}")
    return match.group(1), _finite(match.group(2), where)


def read_values(path):
    """Read a file made only of 'name = number' lines into a dict."""
    text = _read_text(path)
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        name, value = _parse_value_line(line, f"{path}:{number}")
        if name in values:
            raise MeasurementError(f"{path}:{number}: {name} given twice")
        values[name] = value
    return values


def values_from_log(text, names):
    """Pick 'name = number' lines for the given names out of an ngspice log.

    Every name must appear exactly once. Other lines are simulator chatter
    and are not looked at.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        head = line.split("=", 1)[0].strip()
        if head not in names:
            continue
        name, value = _parse_value_line(line, f"log line {number}")
        if name in found:
            raise MeasurementError(f"log line {number}: {name} printed twice")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"not in the log: {', '.join(missing)}")
    return found
