import re

from kit import ROOT, cell_netlists, header, prepare, run
from lna.ngspice import values_from_log

MOS_LINE = re.compile(r"^X\S+\s.*\bsg13_lv_[np]mos\b.*$", re.MULTILINE | re.IGNORECASE)


def test_schematics_leave_junctions_to_the_kit():
    # the kit fills as, ad, ps and pd only where the schematic leaves them at 0
    devices = MOS_LINE.findall(cell_netlists())
    assert len(devices) >= 40
    for line in devices:
        assert not re.search(r"\b(as|ad|ps|pd)\s*=", line, re.IGNORECASE), line


def test_simulated_junction_areas_are_not_zero(tmp_path):
    prepare(tmp_path)
    deck = header() + cell_netlists() + """
Vsupply vdd 0 1.2
Vbias vg1 0 0.69
Rsource g1 0 50
x1 g1 0 d1 vg1 vdd 0 0 lna_stage1
Rload d1 vdd 50
.control
set numdgt=10
op
echo "m1_as = $&@n.x1.xm1.nsg13_lv_nmos[as]"
echo "m1_ad = $&@n.x1.xm1.nsg13_lv_nmos[ad]"
echo "m1_ps = $&@n.x1.xm1.nsg13_lv_nmos[ps]"
echo "m1_pd = $&@n.x1.xm1.nsg13_lv_nmos[pd]"
.endc
.end
"""
    (tmp_path / "junctions.sp").write_text(deck)
    values = values_from_log(run(tmp_path, "junctions.sp"), ("m1_as", "m1_ad", "m1_ps", "m1_pd"))

    # 30 fingers of 5 um: each side has at least 15 strips of 5 um by 0.3 um
    assert values["m1_as"] > 15 * 5e-6 * 0.3e-6
    assert values["m1_ad"] > 15 * 5e-6 * 0.3e-6
    assert values["m1_ps"] > 30 * 5e-6
    assert values["m1_pd"] > 30 * 5e-6
