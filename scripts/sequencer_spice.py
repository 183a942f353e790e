#!/usr/bin/env python3
"""Sequencer gate netlist to SPICE."""

import argparse
import json
import os
import re
import sys

SUPPLY = {"VDD": "VDDL", "VSS": "VSS"}
RAILS = {"0": "VSS", "1": "VDDL"}

# output pins of the kit cells that the sequencer uses
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "L_HI", "L_LO"}


class MappingError(Exception):
    pass


def read_cell_pins(spice_path):
    pins = {}
    devices = {}
    current = None
    with open(spice_path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                pins[current] = words[2:]
                devices[current] = 0
            elif keyword == ".ends":
                current = None
            elif current and keyword[0] in "mx":
                devices[current] += 1
    if not pins:
        raise MappingError(f"no .subckt lines in {spice_path}")
    return pins, devices


def safe_name(name):
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name


def port_pins(module):
    """Port bits in declaration order, buses split LSB first as A0, A1, ..."""
    pins = []
    bit_names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            pin = port if len(bits) == 1 else f"{port}{index}"
            if isinstance(bit, str):
                raise MappingError(f"port {pin} is tied to constant {bit}")
            if bit in bit_names:
                raise MappingError(f"port {pin} is the same net as {bit_names[bit]}")
            bit_names[bit] = pin
            pins.append(pin)
    return pins, bit_names


def net_names(module, bit_names):
    names = dict(bit_names)
    used = set(names.values()) | set(SUPPLY.values())
    # Name internal nets after their public RTL names where there is one
    ordered = sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0))
    for netname, info in ordered:
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            if info.get("hide_name", 0):
                candidate = f"n{bit}"
            else:
                candidate = safe_name(netname if len(bits) == 1 else f"{netname}_{index}")
            while candidate in used:
                candidate += "_"
            names[bit] = candidate
            used.add(candidate)
    return names


def net_of(bit, names, where):
    if isinstance(bit, str):
        if bit in RAILS:
            return RAILS[bit]
        raise MappingError(f"{where} is driven by undefined constant '{bit}'")
    if bit not in names:
        raise MappingError(f"{where} is on net {bit}, which has no name")
    return names[bit]


def convert(netlist, cell_pins, top):
    module = netlist["modules"].get(top)
    if module is None:
        raise MappingError(f"module {top} not in the netlist")
    pins, bit_names = port_pins(module)
    names = net_names(module, bit_names)

    lines = [f".subckt {top} {' '.join(pins)} {' '.join(SUPPLY.values())}"]
    used = set()
    count = 0
    for cell_name, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in cell_pins:
            raise MappingError(f"cell {cell_name}: no SPICE subcircuit for {kind}")
        connections = cell["connections"]
        for pin in connections:
            if pin not in cell_pins[kind] or pin in SUPPLY:
                raise MappingError(f"cell {cell_name}: {kind} has no signal pin {pin}")

        nodes = []
        for pin in cell_pins[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
                continue
            bits = connections.get(pin)
            if bits is None:
                raise MappingError(f"cell {cell_name}: pin {pin} of {kind} is not connected")
            if len(bits) != 1:
                raise MappingError(f"cell {cell_name}: pin {pin} has {len(bits)} bits")
            nodes.append(net_of(bits[0], names, f"cell {cell_name} pin {pin}"))

        if cell.get("hide_name", 0):
            instance = f"Xg{count}"
        else:
            instance = "X" + safe_name(cell_name)
        while instance in used:
            instance += "_"
        used.add(instance)
        count += 1
        lines.append(f"{instance} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return lines, module["cells"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("cells", help="sg13g2_stdcell.spice")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="sequencer")
    args = parser.parse_args()

    try:
        print(f"reading cell pins from {args.cells}")
        cell_pins, devices = read_cell_pins(args.cells)
        print(f"reading {args.netlist}")
        with open(args.netlist) as handle:
            netlist = json.load(handle)
        lines, cells = convert(netlist, cell_pins, args.top)
    except (MappingError, OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        if os.path.exists(args.output):
            os.remove(args.output)
        return 1

    # Count cells and transistors
    kinds = {}
    for cell in cells.values():
        kinds[cell["type"]] = kinds.get(cell["type"], 0) + 1
    transistors = sum(devices[kind] * number for kind, number in kinds.items())
    for kind in sorted(kinds):
        print(f"  {kind:24s} {kinds[kind]:3d} x {devices[kind]:2d} devices")

    # Write through a temporary file so that a failure leaves no output
    temporary = args.output + ".tmp"
    with open(temporary, "w") as handle:
        handle.write(f"* {args.top}: {len(cells)} kit cells, {transistors} transistors\n")
        handle.write("\n".join(lines) + "\n")
    os.replace(temporary, args.output)
    print(f"wrote {args.output}: {len(cells)} cells, {transistors} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
