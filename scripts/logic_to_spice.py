#!/usr/bin/env python3
"""Routed logic to SPICE

Wraps Magic's extraction of the routed column logic in a subcircuit whose ports follow the
synthesized netlist read from Yosys's JSON: every bit of every port in port order, bit 0 first,
then vdd and vss. Each subcircuit of the extraction is renamed with the prefix extracted_, so that
no cell of the kit's SPICE library can stand in for its extracted view.
"""

import argparse
import json
import re
import sys

SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}
PREFIX = "extracted_"


class NetlistError(Exception):
    pass


def port_bits(netlist, top):
    modules = netlist.get("modules")
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"no module {top} in the netlist")
    bits = []
    for port, info in modules[top].get("ports", {}).items():
        width = len(info["bits"])
        if width == 1:
            bits.append((port, port))
        else:
            bits.extend((f"{port}_{index}", f"{port}[{index}]") for index in range(width))
    if not bits:
        raise NetlistError(f"module {top} has no ports")
    return bits


def read_subcircuits(text):
    # Join continuation lines before reading each .subckt line
    subcircuits = {}
    lines = text.splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports = words[2:]
            for follow in lines[number + 1:]:
                if not follow.startswith("+"):
                    break
                ports += follow[1:].split()
            subcircuits[words[1]] = ports
    return subcircuits


def rename(text, names):
    # Rename subcircuit definitions and the instances that use them, word by word
    def renamed(line):
        return re.sub(r"\S+", lambda word: PREFIX + word.group(0) if word.group(0) in names
                      else word.group(0), line)

    lines = []
    inside_instance = False
    for line in text.splitlines():
        first = line.split()[0].lower() if line.split() else ""
        if first in (".subckt", ".ends") or first.startswith("x"):
            inside_instance = first.startswith("x")
            line = renamed(line)
        elif first.startswith("+"):
            if inside_instance:
                line = renamed(line)
        else:
            inside_instance = False
        lines.append(line)
    return "\n".join(lines) + "\n"


def wrap(text, bits, top):
    subcircuits = read_subcircuits(text)
    if top not in subcircuits:
        raise NetlistError(f"the extraction has no subcircuit {top}")
    layout_ports = subcircuits[top]

    # Map every layout pin onto a logic port or a supply
    nodes = {layout: spice for spice, layout in bits}
    nodes.update(SUPPLY_PINS)
    unknown = [pin for pin in layout_ports if pin not in nodes]
    if unknown:
        raise NetlistError(f"layout pins {', '.join(unknown)} are not ports of the logic")
    missing = [name for name in nodes if name not in layout_ports]
    if missing:
        raise NetlistError(f"ports {', '.join(missing)} have no pin in the layout")

    wrapper = [
        folded(f".subckt {top} " + " ".join(spice for spice, _ in bits) + " vdd vss"),
        folded("xlayout " + " ".join(nodes[pin] for pin in layout_ports) + f" {PREFIX}{top}"),
        f".ends {top}",
    ]
    return rename(text, set(subcircuits)) + "\n".join(wrapper) + "\n"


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
    parser.add_argument("netlist", help="Yosys JSON netlist of the synthesized logic")
    parser.add_argument("layout", help="Magic's SPICE extraction of the routed logic")
    parser.add_argument("output")
    parser.add_argument("--top", default="column_logic")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            bits = port_bits(json.load(handle), args.top)
        with open(args.layout) as handle:
            text = wrap(handle.read(), bits, args.top)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"logic_to_spice: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(f"* {args.top}, written by scripts/logic_to_spice.py from {args.layout}\n")
        handle.write(text)
    cells = len(read_subcircuits(text)) - 2
    print(f"logic_to_spice: {cells} extracted cells and {len(bits)} port bits written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
