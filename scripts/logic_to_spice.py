#!/usr/bin/env python3
"""Gate-level logic to SPICE

Writes the synthesized column logic, read from Yosys's JSON netlist, as one SPICE subcircuit of
sky130_fd_sc_hd cells. Each cell's pins follow the order of its .subckt line in the kit's SPICE
library, and its supply pins land on vdd and vss.
"""

import argparse
import json
import re
import sys

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


class NetlistError(Exception):
    pass


def read_cell_pins(library_text):
    pins = {}
    for line in library_text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise NetlistError("the cell library has no .subckt line")
    return pins


def spice_name(name):
    # Flatten bus bits and escaped names into plain SPICE node names
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def pin_direction(modules, cell, pin):
    known = cell.get("port_directions", {})
    if pin in known:
        return known[pin]
    return modules.get(cell["type"], {}).get("ports", {}).get(pin, {}).get("direction")


def convert(netlist, cell_pins, top):
    modules = netlist.get("modules")
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"no module {top} in the netlist")
    module = modules[top]

    # Name every bit after its port, or else after a named net
    bit_names = {}
    ports = []
    for port, info in module.get("ports", {}).items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = spice_name(f"{port}_{index}" if len(bits) > 1 else port)
            ports.append(name)
            if isinstance(bit, int):
                bit_names.setdefault(bit, name)
    for net, info in sorted(module.get("netnames", {}).items()):
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in bit_names:
                bit_names[bit] = spice_name(f"{net}_{index}" if len(bits) > 1 else net)

    def node(bit):
        if bit == "0":
            return "vss"
        if bit == "1":
            return "vdd"
        if isinstance(bit, int):
            return bit_names.get(bit, f"n{bit}")
        raise NetlistError(f"undriven or unknown bit {bit!r}")

    lines = [folded(f".subckt {top} " + " ".join(ports) + " vdd vss")]

    # Tie ports that are driven by a constant or by another port
    for port, info in module.get("ports", {}).items():
        if info.get("direction") != "output":
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = spice_name(f"{port}_{index}" if len(bits) > 1 else port)
            driver = node(bit)
            if driver != name:
                raise NetlistError(f"output {name} is driven by {driver} directly; add a buffer")

    for instance, cell in sorted(module.get("cells", {}).items()):
        kind = cell["type"]
        if kind not in cell_pins:
            raise NetlistError(f"cell {kind} is not in the kit's SPICE library")
        connections = cell["connections"]
        nodes = []
        for pin in cell_pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"{instance}.{pin} is {len(bits)} bits wide")
                nodes.append(node(bits[0]))
            elif pin_direction(modules, cell, pin) == "output":
                nodes.append(spice_name(f"unused_{instance}_{pin}"))
            else:
                raise NetlistError(f"{instance} ({kind}) leaves input pin {pin} unconnected")
        lines.append(folded(f"x{spice_name(instance)} " + " ".join(nodes) + f" {kind}"))

    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def folded(line, width=100):
    words = line.split()
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+")
        lines[-1] += " " + word
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("library", help="the kit's SPICE library of the cells")
    parser.add_argument("output")
    parser.add_argument("--top", default="column_logic")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            netlist = json.load(handle)
        with open(args.library) as handle:
            cell_pins = read_cell_pins(handle.read())
        text = convert(netlist, cell_pins, args.top)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"logic_to_spice: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(f"* {args.top}, written by scripts/logic_to_spice.py from {args.netlist}\n")
        handle.write(text)
    cells = sum(1 for line in text.splitlines() if line.startswith("x"))
    print(f"logic_to_spice: {cells} cells written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
