#!/usr/bin/env python3
"""Phase glitch check

Reads a gate-level netlist from Yosys's JSON and checks that each named output reads every register
clocked straight from the clock port along at most one path, and only through cells that read each
of their inputs once. Such an output cannot glitch while one of those registers changes, because a
change reaches it along a single path. Registers behind a clock gate are not counted.
"""

import argparse
import json
import re
import sys
from collections import Counter

SEQUENTIAL = re.compile(r"^(s?df|edf|sdl|dl(?!y))")
CLOCK_GATE = re.compile(r"^s?dlclkp")
CLOCK_BUFFER = re.compile(r"^(clk)?(inv|buf|bufinv|invlp|dlybuf\w*|dlygate\w*|dlymetal\w*)$")
READ_ONCE = re.compile(
    CLOCK_BUFFER.pattern
    + r"|^(and|or|nand|nor)\d(b|bb)?$"
    + r"|^[ao]\d+(bb\d+)?b?(oi|ai|o|a)$"
    + r"|^conb$")
CLOCK_PINS = ("CLK", "CLK_N")


class NetlistError(Exception):
    pass


def kind(cell_type):
    # sky130_fd_sc_hd__a21oi_1 is a21oi
    return re.sub(r"_\d+$", "", cell_type.split("__")[-1])


def check(netlist, top, clock, outputs):
    modules = netlist.get("modules")
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"no module {top} in the netlist")
    module = modules[top]
    ports = module.get("ports", {})
    if clock not in ports:
        raise NetlistError(f"no clock port {clock}")
    clock_bit = ports[clock]["bits"][0]

    # Index drivers and port bits
    cells = module.get("cells", {})
    driver = {}
    for name, cell in cells.items():
        directions = cell.get("port_directions", {})
        for pin, bits in cell["connections"].items():
            if pin not in directions:
                raise NetlistError(f"{name} ({cell['type']}) has no direction for pin {pin}")
            if directions[pin] == "output":
                for bit in bits:
                    driver[bit] = (name, pin)

    # Find the registers clocked straight from the clock port
    def from_clock(bit):
        while bit != clock_bit:
            if bit not in driver:
                return False
            name, _ = driver[bit]
            cell = cells[name]
            if not CLOCK_BUFFER.match(kind(cell["type"])):
                return False
            bit = cell["connections"]["A"][0]
        return True

    registers = set()
    for name, cell in cells.items():
        if SEQUENTIAL.match(kind(cell["type"])) and not CLOCK_GATE.match(kind(cell["type"])):
            clock_pins = [pin for pin in CLOCK_PINS if pin in cell["connections"]]
            if clock_pins and from_clock(cell["connections"][clock_pins[0]][0]):
                registers.add(name)
    if not registers:
        raise NetlistError(f"no register is clocked straight from {clock}")

    # Count the paths from each register to each net
    counts = {}
    faults = []

    def paths(bit):
        if bit in counts:
            return counts[bit]
        found = Counter()
        if bit in driver:
            name, _ = driver[bit]
            cell = cells[name]
            if name in registers:
                found[name] = 1
            elif not SEQUENTIAL.match(kind(cell["type"])):
                for pin, bits in cell["connections"].items():
                    if cell["port_directions"][pin] == "input":
                        for source in bits:
                            found.update(paths(source))
                if found and not READ_ONCE.match(kind(cell["type"])):
                    faults.append(f"{name} ({cell['type']}) reads an input more than once")
        counts[bit] = found
        return found

    checked = 0
    for output in outputs:
        if output not in ports:
            raise NetlistError(f"no output port {output}")
        bits = ports[output]["bits"]
        for index, bit in enumerate(bits):
            label = f"{output}[{index}]" if len(bits) > 1 else output
            for register, number in sorted(paths(bit).items()):
                if number > 1:
                    faults.append(f"{label} reads register {register} along {number} paths")
            checked += 1
    return checked, len(registers), sorted(set(faults))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("--top", default="column_logic")
    parser.add_argument("--clock", required=True)
    parser.add_argument("--outputs", nargs="+", required=True)
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            netlist = json.load(handle)
        checked, registers, faults = check(netlist, args.top, args.clock, args.outputs)
    except (OSError, ValueError, KeyError, IndexError, NetlistError) as error:
        print(f"glitch_check: {error}", file=sys.stderr)
        return 1

    for fault in faults:
        print(f"glitch_check: {fault}", file=sys.stderr)
    if faults:
        print(f"glitch_check: {len(faults)} faults in {checked} outputs", file=sys.stderr)
        return 1
    print(f"glitch_check: {checked} outputs read each of {registers} registers on {args.clock} "
          "along one path at most")
    return 0


if __name__ == "__main__":
    sys.exit(main())
