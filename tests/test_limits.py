"""The reader of the specification's limits."""

import pytest

from lna.errors import MeasurementError
from lna.limits import spec_limit

ROWS = """
[[spec]]
name = "gain"
figure = "bench.gain_db"
min = 11
"""


def test_reads_the_bound_of_a_row(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(ROWS)
    assert spec_limit("gain", "min", path) == 11


@pytest.mark.parametrize("name, bound", [("noise", "max"), ("gain", "max")])
def test_missing_row_or_bound_fails(tmp_path, name, bound):
    path = tmp_path / "limits.toml"
    path.write_text(ROWS)
    with pytest.raises(MeasurementError):
        spec_limit(name, bound, path)


def test_locked_file_has_the_rows_the_scripts_read():
    for name, bound in (("s21", "min"), ("s11", "max"), ("nf", "max"), ("nf_typical", "max"),
                        ("iip3", "min")):
        assert isinstance(spec_limit(name, bound), (int, float))
