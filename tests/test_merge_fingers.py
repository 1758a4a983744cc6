import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "layout/merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

HEAD = ["* cell, extracted by Magic", ".subckt cell d g s vss"]
FINGER = "sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0"


def device_lines(lines):
    return [line for line in lines if line.startswith("XM")]


def test_fingers_in_either_orientation_become_one_device():
    lines = HEAD + [f"X0 d g s vss {FINGER}", f"X1 s g d vss {FINGER}",
                    "Cw0 d vss 1e-15", ".ends cell"]
    merged = merge_fingers.merge(lines)
    (device,) = device_lines(merged)
    words = dict(word.split("=") for word in device.split()[6:])
    assert device.split()[1:6] == ["d", "g", "s", "vss", "sg13_lv_nmos"]
    assert words["ng"] == "2"
    assert float(words["w"]) == pytest.approx(10e-6)
    # the flipped finger's source area belongs to the merged drain
    assert float(words["ad"]) == pytest.approx(0.95e-12 + 1.7e-12)
    assert float(words["as"]) == pytest.approx(1.7e-12 + 0.95e-12)
    assert float(words["pd"]) == pytest.approx(5.38e-6 + 10.68e-6)
    assert "Cw0 d vss 1e-15" in merged


def test_other_nets_or_sizes_stay_apart():
    other_width = FINGER.replace("w=5u", "w=2u")
    lines = HEAD + [f"X0 d g s vss {FINGER}", f"X1 d g vss vss {FINGER}",
                    f"X2 d g s vss {other_width}", ".ends cell"]
    assert len(device_lines(merge_fingers.merge(lines))) == 3


def test_a_merged_device_is_refused():
    lines = HEAD + [f"X0 d g s vss {FINGER} ng=2", ".ends cell"]
    with pytest.raises(ValueError):
        merge_fingers.merge(lines)


def test_an_unreadable_value_is_refused():
    lines = HEAD + [f"X0 d g s vss {FINGER.replace('ad=0.95p', 'ad=0.95q')}", ".ends cell"]
    with pytest.raises(ValueError):
        merge_fingers.merge(lines)
