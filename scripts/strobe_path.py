#!/usr/bin/env python3
"""Strobe path cut from the routed sequencer"""
import argparse
import sys

from sequencer_spice import OUTPUT_PINS, MappingError, read_cell_pins

SUPPLIES = {"VDDL", "VSS"}


class ConeError(Exception):
    pass


def read_instances(path):
    """Instance lines and capacitor lines of a netlist, split into words."""
    with open(path) as handle:
        lines = [line.split() for line in handle]
    instances = [words for words in lines if words and words[0][0] in "Xx"]
    capacitors = [words for words in lines if words and words[0][0] in "Cc"]
    for words in capacitors:
        if len(words) != 4 or words[2] not in SUPPLIES:
            raise ConeError(f"{words[0]} is not a grounded capacitor")
    return instances, capacitors


def cone(instances, cell_pins, output, cuts):
    """Instances in the fan-in cone of net output, stopping at the nets in cuts."""
    drivers = {}
    for words in instances:
        name, nodes, kind = words[0], words[1:-1], words[-1]
        if kind not in cell_pins:
            raise ConeError(f"{name}: no pin list for {kind}")
        for pin, node in zip(cell_pins[kind], nodes):
            if pin in OUTPUT_PINS:
                drivers[node] = words

    picked, pending = {}, [output]
    while pending:
        net = pending.pop()
        if net in cuts or net in SUPPLIES:
            continue
        if net not in drivers:
            raise ConeError(f"net {net} has no driver inside the sequencer")
        words = drivers[net]
        if words[0] in picked:
            continue
        picked[words[0]] = words
        kind = words[-1]
        for pin, node in zip(cell_pins[kind], words[1:-1]):
            if pin not in OUTPUT_PINS:
                pending.append(node)
    return list(picked.values())


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sequencer", help="sequencer SPICE netlist of kit cells")
    parser.add_argument("cells", help="sg13g2_stdcell.spice")
    parser.add_argument("output", help="SPICE file to write")
    args = parser.parse_args()

    try:
        cell_pins, _ = read_cell_pins(args.cells)
        instances, capacitors = read_instances(args.sequencer)
        picked = cone(instances, cell_pins, "STROBE", {"DONE", "read_line"})
    except (ConeError, MappingError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Keep the wire of every net that the cut touches, its inputs included
    nets = {node for words in picked for node in words[1:-1]} - SUPPLIES
    wires = [words for words in capacitors if words[1] in nets]

    lines = ["* strobe path cut from the routed sequencer by scripts/strobe_path.py",
             ".subckt strobe_path DONE read_line STROBE VDDL VSS"]
    for words in sorted(picked):
        lines.append(" ".join(words))
        print(f"  {words[0]} {words[-1]}")
    for words in sorted(wires):
        lines.append(" ".join(words))
        print(f"  {words[0]} {words[-1]}")
    lines.append(".ends strobe_path")
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {args.output}: {len(picked)} cells, {len(wires)} wire capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
