import shutil

import pytest

from kit import ROOT, cell_netlists, header, prepare, run
from lna import search
from lna.errors import MeasurementError
from lna.ngspice import values_from_log

import sys
sys.path.insert(0, str(ROOT / "benches"))
import rfbench  # noqa: E402


def test_reset_keeps_the_mismatch_draw(tmp_path):
    prepare(tmp_path)
    shutil.copy(ROOT / "tests/cases/reset_mismatch.sp", tmp_path)
    values = values_from_log(run(tmp_path, "reset_mismatch.sp"),
                             ("first_m1", "first_m2", "again_m1", "again_m2"))

    # the two devices differ, so mismatch is drawn, and the draw survives reset
    assert abs(values["first_m1"] / values["first_m2"] - 1) > 1e-3
    assert values["again_m1"] == values["first_m1"]
    assert values["again_m2"] == values["first_m2"]


def die(folder, seed):
    folder.mkdir()
    prepare(folder)
    (folder / "header.spice").write_text(header(mismatch=True, seed=seed))
    (folder / "cells.spice").write_text(cell_netlists())
    return {"header": folder / "header.spice", "netlist": folder / "cells.spice", "dir": folder,
            "vdd": 1.2, "temp": 27, "name": "tt"}


def measured_check(where, code):
    deck = rfbench.measurement_deck(where, code, "")
    return rfbench.run_deck(where["dir"], "measurement", deck)


def test_search_and_measurement_share_one_die(tmp_path, capsys):
    where = die(tmp_path / "seed3", 3)
    choice = search.trim_search(where, rfbench.run_deck)
    rfbench.check_same_die(where, measured_check(where, choice.code), choice)
    # the search reads its point off the I_REF sweep, the measurement from an operating
    # point: they agree to the solver's tolerance, where another die is millivolts away
    printed = values_from_log(capsys.readouterr().out,
                              ("same_die_va_diff_mv", "same_die_im1_diff_pct"))
    assert abs(printed["same_die_va_diff_mv"]) < 1e-3
    assert abs(printed["same_die_im1_diff_pct"]) < 1e-3


def test_another_die_is_caught(tmp_path):
    searched = die(tmp_path / "seed3", 3)
    choice = search.trim_search(searched, rfbench.run_deck)
    other = die(tmp_path / "seed4", 4)
    with pytest.raises(MeasurementError, match="die differs"):
        rfbench.check_same_die(other, measured_check(other, choice.code), choice)


def test_open_core_is_the_same_die(tmp_path):
    # The loop bench searches and measures on its open core with the injection off. The
    # extra branch moves the solution by a few nV, another die by mV.
    closed = search.trim_search(die(tmp_path / "closed", 3), rfbench.run_deck)
    opened = search.trim_search(die(tmp_path / "opened", 3), rfbench.run_deck,
                                core_include=rfbench.OPEN_CORE)
    assert opened.code == closed.code
    for closed_code, opened_code in zip(closed.figures, opened.figures):
        assert opened_code.va == pytest.approx(closed_code.va, abs=1e-6)
        assert opened_code.im1 == pytest.approx(closed_code.im1, rel=1e-6)
