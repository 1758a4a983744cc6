#!/usr/bin/env python3
"""Device-by-device comparison of two folders of leaf netlists written by xschem."""

import pathlib
import sys

CELLS = ("lna_stage1", "lna_stage2", "lna_buffer", "lna_bias", "lna_startup", "lna_decap")


def devices(path):
    """Ports and devices of the one subcircuit in a netlist: name to (nets and model, size)."""
    ports, found = None, {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0] != ".ends":
            if words[0] in found:
                raise SystemExit(f"{path}: {words[0]} given twice")
            found[words[0]] = " ".join(words[1:])
    if ports is None:
        raise SystemExit(f"{path}: no subcircuit")
    return ports, found


def main(argv):
    if len(argv) != 3:
        print("usage: compare_netlists.py BEFORE AFTER", file=sys.stderr)
        return 2
    before, after = (pathlib.Path(folder) for folder in argv[1:])
    differences = 0
    for cell in CELLS:
        old_ports, old = devices(before / f"{cell}.spice")
        new_ports, new = devices(after / f"{cell}.spice")
        lines = []
        if old_ports != new_ports:
            lines.append(f"  ports differ: {' '.join(old_ports)} against {' '.join(new_ports)}")
        for name in sorted(old.keys() | new.keys()):
            if old.get(name) != new.get(name):
                lines.append(f"  {name}: {old.get(name, 'absent')} against {new.get(name, 'absent')}")
        state = "identical" if not lines else f"{len(lines)} differences"
        print(f"{cell}: {len(new)} devices, ports {' '.join(new_ports)}, {state}")
        if lines:
            print("\n".join(lines))
        differences += len(lines)
    print(f"{differences} differences in all")
    return 1 if differences else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
