"""Largest terminal voltages of every MOS device over a transient, against the kit's rating."""

import dataclasses

import numpy as np

from .errors import MeasurementError

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# the kit's safe-operating-area bounds of sg13_lv devices (VGS_MAX, VGD_MAX, VDS_MAX and the
# bulk bounds of its MOS model cards), in volts
RATING_V = 1.6

PAIRS = {"gs": ("g", "s"), "gd": ("g", "d"), "ds": ("d", "s"), "gb": ("g", "b"),
         "db": ("d", "b"), "sb": ("s", "b")}


@dataclasses.dataclass
class Subcircuit:
    ports: list
    instances: list


@dataclasses.dataclass
class Device:
    path: str
    model: str
    nodes: dict


@dataclasses.dataclass
class DeviceStress:
    path: str
    model: str
    largest: dict

    @property
    def worst(self):
        pair = max(self.largest, key=self.largest.get)
        return pair, self.largest[pair]


def joined_lines(text):
    """SPICE lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Every .subckt in a netlist: ports and instance lines, names in lower case."""
    found, current = {}, None
    for line in joined_lines(text.lower()):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasurementError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = Subcircuit(ports=ports, instances=[])
        elif words[0] == ".ends":
            if current is None:
                raise MeasurementError(".ends outside a subcircuit")
            current = None
        elif current is not None and words[0].startswith("x"):
            found[current].instances.append(words)
    if current is not None:
        raise MeasurementError(f"subcircuit {current} is never closed")
    return found


def instance_parts(words):
    """Instance name, its nodes and the subcircuit or model it names."""
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise MeasurementError(f"instance {words[0]} names no subcircuit")
    return words[0], plain[:-1], plain[-1]


def mos_devices(circuits, top_line):
    """Every MOS device under a top-level instance line, with its nodes as ngspice names."""
    name, nodes, target = instance_parts(top_line.lower().split())
    devices = []
    expand(circuits, name, nodes, target, devices)
    if not devices:
        raise MeasurementError(f"no MOS device under {name}")
    return devices


def expand(circuits, path, nodes, target, devices):
    if target not in circuits:
        raise MeasurementError(f"{path}: subcircuit {target} is not in the netlist")
    circuit = circuits[target]
    if len(nodes) != len(circuit.ports):
        raise MeasurementError(f"{path}: {len(nodes)} nodes for {target}'s {len(circuit.ports)} ports")
    outside = dict(zip(circuit.ports, nodes))

    def resolve(net):
        if net == "0":
            return "0"
        return outside.get(net, f"{path}.{net}")

    for words in circuit.instances:
        name, inner, model = instance_parts(words)
        if model in MOS_MODELS:
            if len(inner) != 4:
                raise MeasurementError(f"{path}.{name}: a MOS device needs four nodes")
            devices.append(Device(path=f"{path}.{name}", model=model,
                                  nodes=dict(zip("dgsb", map(resolve, inner)))))
        elif model in circuits:
            expand(circuits, f"{path}.{name}", [resolve(net) for net in inner], model, devices)


def probed_nodes(devices):
    """The nodes whose voltages the transient must record, ground left out."""
    return sorted({node for device in devices for node in device.nodes.values() if node != "0"})


def device_stress(devices, voltages):
    """Largest magnitude of each terminal pair's voltage over the record, for every device.

    voltages maps each probed node to its waveform; ground is zero."""
    lengths = {len(wave) for wave in voltages.values()}
    if len(lengths) != 1:
        raise MeasurementError("node records differ in length")
    zero = np.zeros(lengths.pop())

    def wave(node):
        if node == "0":
            return zero
        if node not in voltages:
            raise MeasurementError(f"node {node} was not recorded")
        return np.asarray(voltages[node])

    stresses = []
    for device in devices:
        largest = {}
        for pair, (first, second) in PAIRS.items():
            difference = wave(device.nodes[first]) - wave(device.nodes[second])
            if not np.all(np.isfinite(difference)):
                raise MeasurementError(f"{device.path}: non-finite voltage")
            largest[pair] = float(np.max(np.abs(difference)))
        stresses.append(DeviceStress(device.path, device.model, largest))
    return stresses


def worst_by_pair(stresses):
    """For each terminal pair, the device with the largest voltage and that voltage."""
    if not stresses:
        raise MeasurementError("no device to judge")
    worst = {}
    for pair in PAIRS:
        chosen = max(stresses, key=lambda stress: stress.largest[pair])
        worst[pair] = (chosen.path, chosen.largest[pair])
    return worst

