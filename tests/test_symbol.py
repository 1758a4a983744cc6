import os
import pathlib
import re
import subprocess

import pytest

from kit import ROOT, header, prepare, run
from lna.ngspice import values_from_log

XSCHEMRC = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
XSCHEM_HOME = ROOT / "build/xschem-home"
PLACED = ROOT / "tests/cases/lna_top_placed.sch"


def subckt_pins(text, name):
    """Pins of one .subckt line, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = re.findall(rf"^\.subckt\s+{name}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise ValueError(f"expected one .subckt {name}, found {len(found)}")
    return [word for word in found[0].split() if "=" not in word]


def instance_nodes(text, cell):
    """Nodes of the one instance of cell in a netlist."""
    lines = [line.split() for line in text.splitlines()
             if line[:1].lower() == "x" and line.split()[-1] == cell]
    if len(lines) != 1:
        raise ValueError(f"expected one instance of {cell}, found {len(lines)}")
    return lines[0][1:-1]


def xschem_netlist(schematic, folder, library=ROOT / "xschem"):
    """The schematic netlisted by xschem with `library` first on its symbol path."""
    (XSCHEM_HOME / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(XSCHEM_HOME), PDK="ihp-sg13g2")
    tcl = f"set top_is_subckt 1; set undo_type memory; set XSCHEM_LIBRARY_PATH {library}:$XSCHEM_LIBRARY_PATH"
    result = subprocess.run(["xschem", "--rcfile", str(XSCHEMRC), "-n", "-s", "-q", "-x", "--tcl", tcl,
                             "-o", str(folder), "-N", "placed.spice", str(schematic)],
                            env=environment, capture_output=True, text=True, timeout=120)
    netlist = folder / "placed.spice"
    if result.returncode != 0 or not netlist.is_file():
        raise RuntimeError(f"xschem gave no netlist:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return netlist.read_text()


def test_instance_pins_follow_the_subckt(tmp_path):
    netlist = xschem_netlist(PLACED, tmp_path)
    pins = subckt_pins((ROOT / "spice/lna_top.spice").read_text(), "lna_top")
    assert len(pins) == 16
    assert instance_nodes(netlist, "lna_top") == pins


def test_swapped_pins_are_caught(tmp_path):
    # t0 and t1 swapped in the symbol's netlist line
    symbol = (ROOT / "xschem/lna_top.sym").read_text()
    swapped = symbol.replace("@@t0 @@t1", "@@t1 @@t0")
    assert swapped != symbol
    library = tmp_path / "library"
    library.mkdir()
    (library / "lna_top.sym").write_text(swapped)
    netlist = xschem_netlist(PLACED, tmp_path, library)
    pins = subckt_pins((ROOT / "spice/lna_top.spice").read_text(), "lna_top")
    assert instance_nodes(netlist, "lna_top") != pins


def test_missing_subckt_or_instance_fails():
    with pytest.raises(ValueError):
        subckt_pins("* nothing here\n", "lna_top")
    with pytest.raises(ValueError):
        instance_nodes("x1 a b lna_core\n", "lna_top")
    with pytest.raises(ValueError):
        instance_nodes("x1 a b lna_top\nx2 c d lna_top\n", "lna_top")


def test_subckt_continuation_lines():
    assert subckt_pins(".subckt cell a b\n+ c d w=1\n.ends\n", "cell") == ["a", "b", "c", "d"]


def test_placed_amplifier_biases_in_the_package(tmp_path):
    netlist = xschem_netlist(PLACED, tmp_path)
    includes = [line for line in netlist.splitlines() if line.lower().startswith(".include")]
    assert len(includes) == 3
    for line in includes:
        assert pathlib.Path(line.split(None, 1)[1]).is_file(), line

    # the placed schematic stands in for lna_top inside the package's own subcircuit
    pins = subckt_pins((ROOT / "spice/lna_top.spice").read_text(), "lna_top")
    placed_pins = subckt_pins(netlist, "lna_top_placed")
    assert sorted(placed_pins) == sorted(pins)
    package = (ROOT / "spice/package.spice").read_text()
    top_line = re.findall(r"^xtop\s.*\slna_top$", package, re.MULTILINE)
    assert len(top_line) == 1
    node_of = dict(zip(pins, top_line[0].split()[1:-1], strict=True))
    package = package.replace(top_line[0], f"xtop {' '.join(node_of[pin] for pin in placed_pins)} lna_top_placed")
    body = "\n".join(line for line in netlist.splitlines()
                     if not line.lower().startswith(".include") and line.strip().lower() != ".end")

    prepare(tmp_path)
    deck = "lna_top placed from its symbol, operating point in the package\n" + header() + "\n".join(includes) + f"""
{body}
{package}
Vsupply board 0 {{vdd}}
Vbench bench 0 {{vdd}}
Iref bench iref 20u
Rref bench iref 100meg

* code 4, normal mode
Rtrim0 t0 0 1k
Rtrim1 t1 0 1k
Rtrim2 t2 bench 1k
Ren en bench 1k
Rlg lg 0 1k

Rsource rfin 0 50
xpkg rfin rfout iref t0 t1 t2 en lg board board 0 package
Rload rfout 0 50

.control
op
let supply_ma = -i(vsupply) * 1000
echo "supply_ma = $&supply_ma"
.endc
.end
"""
    (tmp_path / "placed.sp").write_text(deck)
    values = values_from_log(run(tmp_path, "placed.sp"), ("supply_ma",))

    # run S1 gave 33.64 mW idle at tt on the schematic leaves, 28 mA from 1.2 V
    assert 24 < values["supply_ma"] < 32
