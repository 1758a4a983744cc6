"""Limits of the specification, read from the locked limits file."""

import pathlib
import tomllib

from .errors import MeasurementError

LIMITS_FILE = pathlib.Path(__file__).resolve().parent.parent / "signoff/lna.limits.toml"


def spec_limit(name, bound, path=LIMITS_FILE):
    """The `bound` ("min" or "max") of the [[spec]] row `name`."""
    rows = {row["name"]: row for row in tomllib.loads(pathlib.Path(path).read_text())["spec"]}
    try:
        return rows[name][bound]
    except KeyError as missing:
        raise MeasurementError(f"{path}: no limit {missing} for the row {name}") from None
