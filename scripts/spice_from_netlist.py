#!/usr/bin/env python3
"""Gate netlist to SPICE subcircuit."""

import argparse
import json
import re
import sys


def read_subckt_pins(path):
    pins = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    return pins


def safe_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def port_bit_names(module):
    names = {}
    order = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}{index}"
            if isinstance(bit, str):
                raise ValueError(f"port {name} is tied to a constant")
            if bit in names:
                raise ValueError(f"ports {names[bit]} and {name} share one net")
            names[bit] = name
            order.append(name)
    return names, order


def net_names(module, ports):
    names = dict(ports)
    taken = set(ports.values())
    for name, info in sorted(module["netnames"].items()):
        if info.get("hide_name"):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            candidate = safe_name(name if len(bits) == 1 else f"{name}_{index}")
            if candidate in taken:
                candidate = f"{candidate}_n{bit}"
            names[bit] = candidate
            taken.add(candidate)
    return names


def convert(netlist_path, library_path, top, port_order, supplies):
    with open(netlist_path) as handle:
        module = json.load(handle)["modules"][top]
    library = read_subckt_pins(library_path)
    vdd, vss = supplies

    # Name the nets
    ports, found_order = port_bit_names(module)
    if port_order and sorted(port_order) != sorted(found_order):
        raise ValueError(f"port list {port_order} does not match the netlist {found_order}")
    order = port_order or found_order
    names = net_names(module, ports)

    def net(bit):
        if bit == "1":
            return vdd
        if bit == "0":
            return vss
        if isinstance(bit, str):
            raise ValueError(f"undriven constant {bit!r} in the netlist")
        return names.get(bit, f"n{bit}")

    # Write one instance per cell in the kit's pin order
    lines = [f".subckt {top} {' '.join(order)} {vdd} {vss}"]
    counts = {}
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in library:
            raise ValueError(f"cell {name} of type {kind} is not in {library_path}")
        connections = {pin: bits for pin, bits in cell["connections"].items()}
        pins = []
        for pin in library[kind]:
            if pin == "VDD":
                pins.append(vdd)
            elif pin == "VSS":
                pins.append(vss)
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise ValueError(f"pin {pin} of {name} is {len(bits)} bits wide")
                pins.append(net(bits[0]))
            else:
                raise ValueError(f"pin {pin} of {name} ({kind}) is not connected")
        extra = set(connections) - set(library[kind])
        if extra:
            raise ValueError(f"{name} ({kind}) has pins {sorted(extra)} that the kit cell lacks")
        lines.append(f"X{index} {' '.join(pins)} {kind}")
        counts[kind] = counts.get(kind, 0) + 1
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("library", help="kit SPICE library with the cell subcircuits")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--ports", default="", help="subcircuit port order, space separated")
    parser.add_argument("--supplies", default="vdd vss", help="supply net names")
    arguments = parser.parse_args()

    print(f"converting {arguments.netlist} with cells from {arguments.library}")
    try:
        text, counts = convert(
            arguments.netlist,
            arguments.library,
            arguments.top,
            arguments.ports.split(),
            arguments.supplies.split(),
        )
    except (OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Write the deck with its own title line
    with open(arguments.output, "w") as handle:
        handle.write(f"* {arguments.top} from {arguments.netlist}\n")
        handle.write(text)
    total = sum(counts.values())
    print(f"wrote {arguments.output}: {total} cells of {len(counts)} kinds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
