import numpy as np
import pytest

from lna import MeasurementError
from lna.ratings import RATING_V, device_stress, mos_devices, probed_nodes, subcircuits, worst_by_pair

TOP = "xdut in out supply 0 chain"


@pytest.fixture
def devices(cases):
    return mos_devices(subcircuits((cases / "ratings_hierarchy.spice").read_text()), TOP)


def test_devices_are_found_with_their_nets_resolved(devices):
    found = {device.path: device for device in devices}
    assert sorted(found) == ["xdut.x1.xm1", "xdut.x1.xm2", "xdut.x2.xm1", "xdut.x2.xm2"]
    assert found["xdut.x1.xm1"].nodes == {"d": "xdut.mid", "g": "in", "s": "0", "b": "0"}
    assert found["xdut.x2.xm2"].nodes == {"d": "out", "g": "xdut.mid", "s": "supply", "b": "supply"}
    assert found["xdut.x2.xm2"].model == "sg13_lv_pmos"
    assert probed_nodes(devices) == ["in", "out", "supply", "xdut.mid"]


def record(input_peak, middle_peak):
    time = np.linspace(0, 1, 101)
    return {"in": input_peak * np.sin(2 * np.pi * time) ** 2,
            "xdut.mid": middle_peak * np.cos(2 * np.pi * time) ** 2,
            "out": np.zeros_like(time), "supply": np.full_like(time, 1.2)}


@pytest.mark.parametrize("input_peak, middle_peak, first", [(1.7, 1.2, "xdut.x1"), (1.2, 1.7, "xdut.x2")])
def test_largest_gate_source_voltage_is_found_either_way(devices, input_peak, middle_peak, first):
    worst = worst_by_pair(device_stress(devices, record(input_peak, middle_peak)))
    path, value = worst["gs"]
    assert path == f"{first}.xm1"
    assert value == pytest.approx(1.7)
    assert value > RATING_V


def test_drain_source_voltage_includes_the_supply(devices):
    stresses = {stress.path: stress for stress in device_stress(devices, record(0.0, 0.0))}
    # x2's PMOS has its drain at 0 V and its source at 1.2 V
    assert stresses["xdut.x2.xm2"].largest["ds"] == pytest.approx(1.2)
    assert stresses["xdut.x2.xm2"].worst[1] == pytest.approx(1.2)


def test_unrecorded_node_fails(devices):
    voltages = record(1.0, 1.0)
    del voltages["xdut.mid"]
    with pytest.raises(MeasurementError, match="not recorded"):
        device_stress(devices, voltages)


def test_non_finite_voltage_fails(devices):
    voltages = record(1.0, 1.0)
    voltages["out"][5] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        device_stress(devices, voltages)


def test_wrong_node_count_fails(cases):
    circuits = subcircuits((cases / "ratings_hierarchy.spice").read_text())
    with pytest.raises(MeasurementError, match="2 nodes"):
        mos_devices(circuits, "xdut in out chain")


def test_unknown_top_subcircuit_fails(cases):
    circuits = subcircuits((cases / "ratings_hierarchy.spice").read_text())
    with pytest.raises(MeasurementError, match="not in the netlist"):
        mos_devices(circuits, "xdut in out supply 0 ring")


def test_unclosed_subcircuit_fails():
    with pytest.raises(MeasurementError, match="never closed"):
        subcircuits(".subckt open a b\nXM1 a b 0 0 sg13_lv_nmos w=1u l=0.13u\n")
