import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import rfbench  # noqa: E402
from lna import MeasurementError  # noqa: E402

PROBE = "@n.xpkg.xtop.xdie.xcore.xstage1.{}.nsg13_lv_nmos"


def test_m1_found_by_its_nets_in_an_extraction(cases):
    assert rfbench.stage1_input_device(cases / "stage1_extracted.spice") == PROBE.format("xm7")


def test_m1_found_in_the_schematic_netlist_in_either_orientation(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lna_stage1 g1 s1 d1 vg1 vdd vss\n"
                       "XM2 d1 vdd casc vss sg13_lv_nmos w=200u l=0.13u ng=40\n"
                       "XM1 casc gate s1 vss sg13_lv_nmos w=150u l=0.13u ng=30\n.ends\n")
    assert rfbench.stage1_input_device(netlist) == PROBE.format("xm1")


def test_two_candidates_fail(cases):
    with pytest.raises(MeasurementError, match="expected one M1"):
        rfbench.stage1_input_device(cases / "stage1_two_inputs.spice")


def test_no_stage1_fails(cases):
    with pytest.raises(MeasurementError, match="none"):
        rfbench.stage1_input_device(cases / "empty.txt")
