"""layout/rules.py on small layouts of its own, on the drawn buffer, and on the drawn core with one planted fault."""

import functools
import importlib.util
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout/rules.py"
CORE = ROOT / "build/gds/lna_core.gds"
TOP = "lna_core"
BUFFER = ROOT / "build/gds/lna_buffer.gds"
DIE = ROOT / "build/gds/lna_die.gds"

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


def python():
    return os.environ.get("PYTHON_EXE") or sys.executable


def run_rules(path, top=TOP):
    result = subprocess.run([python(), str(SCRIPT), str(path), top], capture_output=True,
                            text=True, timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("#"):
            continue
        match = re.fullmatch(r"([a-z0-9_]+) = (-?[0-9.]+)", line)
        assert match, f"neither a figure nor a comment: {line!r}"
        figures[match[1]] = float(match[2]) if "." in match[2] else int(match[2])
    return result, figures


def write_gds(path, shapes, dbu=0.001):
    """A one-cell layout from (layer name, x1, y1, x2, y2) rectangles in microns."""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(TOP)
    for name, *box in shapes:
        layer = layout.layer(*rules.LAYERS[name])
        top.shapes(layer).insert(db.DBox(*box))
    layout.write(str(path))
    return path


# small layouts of our own

def tie_at(x, y):
    return [("Activ", x, y, x + 2, y + 2), ("pSD", x - 0.2, y - 0.2, x + 2.2, y + 2.2),
            ("Cont", x + 0.9, y + 0.9, x + 1.06, y + 1.06)]


def test_tie_distance_is_euclidean(tmp_path):
    near = ("Activ", 10, 0, 14, 2)
    diagonal = ("Activ", 20, 20, 21, 21)
    result, figures = run_rules(write_gds(tmp_path / "t.gds", tie_at(0, 0) + [near, diagonal]))
    assert result.returncode == 1, result.stdout
    assert figures["lu_b_worst_um"] == pytest.approx(math.hypot(19, 19), abs=0.02)
    assert figures["lu_b_violations"] == 1


def test_tie_distance_within_reach(tmp_path):
    result, figures = run_rules(write_gds(tmp_path / "t.gds", tie_at(0, 0) + [("Activ", 10, 0, 14, 2)]))
    assert result.returncode == 0, result.stdout
    assert figures["lu_b_worst_um"] == pytest.approx(12.0, abs=0.02)
    assert figures["lu_b_violations"] == 0


def test_what_counts_as_n_plus_and_as_tie(tmp_path):
    shapes = tie_at(0, 0) + [
        ("Activ", 10, 0, 14, 2),
        # inside NWell, so not N+ in the substrate
        ("Activ", 60, 0, 62, 2), ("NWell", 59, -1, 63, 3),
        # the far part is a gate
        ("Activ", 15, 0, 40, 2), ("GatPoly", 21, -0.5, 40.5, 2.5),
        # p+ without a contact is no tie
        ("Activ", 80, 0, 82, 2), ("pSD", 79.8, -0.2, 82.2, 2.2), ("Activ", 83, 0, 84, 2),
    ]
    result, figures = run_rules(write_gds(tmp_path / "t.gds", shapes))
    assert figures["lu_b_violations"] == 1, result.stdout
    assert figures["lu_b_worst_um"] == pytest.approx(82.0, abs=0.02)


def test_no_tie_at_all(tmp_path):
    result, figures = run_rules(write_gds(tmp_path / "t.gds", [("Activ", 0, 0, 2, 2)]))
    assert result.returncode == 1
    assert figures["lu_b_violations"] == 1
    assert "lu_b_worst_um" not in figures
    assert "no substrate tie" in result.stdout


@pytest.mark.parametrize("gap, violations", [(0.22, 0), (0.21, 1)])
def test_metal1_space_at_the_limit(tmp_path, gap, violations):
    shapes = [("Metal1", 0, 0, 2, 0.5), ("Metal1", 0, 0.5 + gap, 2, 1 + gap)]
    result, figures = run_rules(write_gds(tmp_path / "t.gds", shapes))
    assert figures["metal1_wide_violations"] == violations, result.stdout
    assert figures["metal1_wide_space_min_um"] == pytest.approx(gap)


def test_narrow_lines_and_short_runs_are_free(tmp_path):
    shapes = [("Metal1", 0, 0, 2, 0.3), ("Metal1", 0, 0.5, 2, 0.8),
              ("Metal2", 0, 0, 1, 0.5), ("Metal2", 0, 0.7, 1, 1.2)]
    result, figures = run_rules(write_gds(tmp_path / "t.gds", shapes))
    assert result.returncode == 0, result.stdout
    assert figures["metal1_wide_violations"] == 0
    assert "metal1_wide_space_min_um" not in figures
    assert "# no Metal1 line wider than 0.3 um" in result.stdout
    assert figures["metal2_wide_violations"] == 0
    assert "metal2_wide_space_min_um" not in figures


def test_only_the_wide_part_asks_for_the_wide_space(tmp_path):
    wide_with_arm = [("Metal1", 0, 0, 2, 1), ("Metal1", 2, 0, 6, 0.25)]
    beside_arm = ("Metal1", 2.5, 0.45, 5.5, 0.7)
    result, figures = run_rules(write_gds(tmp_path / "arm.gds", wide_with_arm + [beside_arm]))
    assert figures["metal1_wide_violations"] == 0, result.stdout

    beside_wide = ("Metal1", 0, 1.2, 2, 1.45)
    result, figures = run_rules(write_gds(tmp_path / "wide.gds", wide_with_arm + [beside_wide]))
    assert figures["metal1_wide_violations"] == 1, result.stdout
    assert figures["metal1_wide_space_min_um"] == pytest.approx(0.2)


# a check that cannot run

def test_missing_file(tmp_path):
    result, figures = run_rules(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert figures == {}
    assert "absent.gds" in result.stderr


def test_not_a_layout(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    result, figures = run_rules(path)
    assert result.returncode == 2
    assert figures == {}
    assert "cannot read" in result.stderr


def test_missing_top_cell(tmp_path):
    result, figures = run_rules(write_gds(tmp_path / "t.gds", [("Metal1", 0, 0, 1, 1)]), top="lna_missing")
    assert result.returncode == 2
    assert figures == {}
    assert "no cell lna_missing" in result.stderr


def test_empty_layout(tmp_path):
    result, figures = run_rules(write_gds(tmp_path / "t.gds", []))
    assert result.returncode == 2
    assert figures == {}
    assert "empty" in result.stderr


# the rules against the kit's own files

def kit_drc():
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/drc"
    if not kit.is_dir():
        pytest.fail(f"the kit's KLayout DRC folder is missing: {kit}")
    return kit


def test_layer_numbers_match_kit():
    text = (kit_drc() / "rule_decks/layers_def.drc").read_text()
    kit = {name: (int(layer), int(datatype)) for name, layer, datatype
           in re.findall(r"^(\w+)_drw = get_polygons\((\d+), (\d+)\)", text, re.M)}
    for name, numbers in rules.LAYERS.items():
        assert kit[name.lower()] == numbers, name


def test_rule_values_match_kit():
    kit = json.loads((kit_drc() / "rule_decks/sg13g2_tech_default.json").read_text())["drc_rules"]
    assert rules.TIE_REACH_UM == kit["LU_b"]
    keys = {"metal1_wide": "M1_e", "metal1_wide10": "M1_f", "topmetal2_wide": "TM2_bR"}
    for name, _, width, run, space in rules.WIDE_RULES:
        key = keys.get(name, "Mn_f" if name.endswith("10") else "Mn_e")
        assert (width, run, space) == (kit[f"{key}_w"], kit[f"{key}_cr"], kit[key]), name


# the drawn core

def core():
    if not CORE.is_file():
        pytest.fail(f"{CORE.relative_to(ROOT)} is missing: run `make layout` first")
    return CORE


@functools.cache
def core_figures():
    result, figures = run_rules(core())
    assert result.returncode in (0, 1), result.stderr
    return figures


def plant(tmp_path, shapes):
    """The core with extra rectangles in its top cell, 100 um right of everything drawn."""
    layout = db.Layout()
    layout.read(str(core()))
    top = layout.cell(TOP)
    box = top.dbbox()
    for name, x1, y1, x2, y2 in shapes:
        layer = layout.layer(*rules.LAYERS[name])
        top.shapes(layer).insert(db.DBox(x1, y1, x2, y2).moved(box.right + 100, box.bottom))
    path = tmp_path / "planted.gds"
    layout.write(str(path))
    return path


def test_core_is_clean():
    result, figures = run_rules(core())
    assert result.returncode == 0, result.stdout
    assert all(value == 0 for name, value in figures.items() if name.endswith("_violations"))


@pytest.mark.parametrize("path, top", [(BUFFER, "lna_buffer"), (DIE, "lna_die")])
def test_drawn_cell_is_clean(path, top):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run `make layout` first")
    result, figures = run_rules(path, top)
    assert result.returncode == 0, result.stdout
    assert figures["lu_b_worst_um"] < rules.TIE_REACH_UM
    assert all(value == 0 for name, value in figures.items() if name.endswith("_violations"))


def test_planted_n_plus_island(tmp_path):
    result, figures = run_rules(plant(tmp_path, [("Activ", 0, 0, 2, 2)]))
    assert result.returncode == 1
    assert figures["lu_b_violations"] == core_figures()["lu_b_violations"] + 1
    assert figures.get("lu_b_worst_um", math.inf) >= 100


@pytest.mark.parametrize("layer, width, gap, rule", [
    ("Metal1", 0.5, 0.2, "metal1_wide"),
    ("Metal2", 0.5, 0.23, "metal2_wide"),
    ("Metal3", 0.5, 0.23, "metal3_wide"),
    ("Metal4", 0.5, 0.23, "metal4_wide"),
    ("Metal5", 0.5, 0.23, "metal5_wide"),
])
def test_planted_wide_line_pair(tmp_path, layer, width, gap, rule):
    shapes = [(layer, 0, 0, 2, width), (layer, 0, width + gap, 2, 2 * width + gap)]
    result, figures = run_rules(plant(tmp_path, shapes))
    assert result.returncode == 1
    assert figures[f"{rule}_violations"] == core_figures()[f"{rule}_violations"] + 1
    assert figures[f"{rule}_space_min_um"] <= gap + 1e-6


def test_planted_metal3_pair_above_10um(tmp_path):
    shapes = [("Metal3", 0, 0, 12, 12), ("Metal3", 0, 12.5, 12, 24.5)]
    result, figures = run_rules(plant(tmp_path, shapes))
    assert result.returncode == 1
    assert figures["metal3_wide10_violations"] == core_figures()["metal3_wide10_violations"] + 1
    assert figures["metal3_wide10_space_min_um"] <= 0.5 + 1e-6
    assert figures["metal3_wide_violations"] == core_figures()["metal3_wide_violations"]


def test_planted_topmetal2_pair(tmp_path):
    shapes = [("TopMetal2", 0, 0, 60, 6), ("TopMetal2", 0, 10, 60, 16)]
    result, figures = run_rules(plant(tmp_path, shapes))
    assert result.returncode == 1
    assert figures["topmetal2_wide_violations"] == core_figures()["topmetal2_wide_violations"] + 1
    assert figures["topmetal2_wide_space_min_um"] <= 4 + 1e-6
