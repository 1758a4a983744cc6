"""The largest value of a swept package element that keeps a figure above its bound."""

import csv
import math
import re

from lna.errors import MeasurementError
from lna.units import spice_number


def read_sweep(path, row, parameter):
    """{corner: {parameter value: figure}} for one row of signoff's values.csv."""
    sweep = {}
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasurementError(f"no values file: {error}") from None
    for record in records:
        if record.get("row") != row:
            continue
        where = record.get("where") or ""
        setting = re.search(rf"\b{parameter}=(\S+?)(?:[,\s)]|$)", where)
        if not setting:
            raise MeasurementError(f"{path}: {where!r} names no {parameter}")
        corner = where.split()[0]
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise MeasurementError(f"{path}: {row} at {where!r} is {record.get('value')!r}") from None
        # rounded, so that 0.1n and 1e-10 are one key
        sweep.setdefault(corner, {})[float(f"{spice_number(setting.group(1)):.12g}")] = value
    if not sweep:
        raise MeasurementError(f"{path}: no {row} figures")
    return sweep


def largest_holding(sweep, bound):
    """The largest swept value up to which the figure stays above bound at every corner, and
    the next value swept (None where every value holds). Every corner must have every value."""
    values = sorted({value for figures in sweep.values() for value in figures})
    for corner, figures in sweep.items():
        missing = [value for value in values if value not in figures]
        if missing:
            raise MeasurementError(f"{corner} has no figure at {missing}")
        if any(math.isnan(figure) for figure in figures.values()):
            raise MeasurementError(f"{corner} has a figure that is not a number")
    holding = None
    for index, value in enumerate(values):
        if all(figures[value] > bound for figures in sweep.values()):
            holding = value
            continue
        return holding, value
    return holding, None
