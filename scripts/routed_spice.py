#!/usr/bin/env python3
"""Routed sequencer to SPICE with its wire capacitance"""

import argparse
import os
import re
import sys

from sequencer_spice import OUTPUT_PINS, SUPPLY, MappingError, read_cell_pins

TOKEN = re.compile(r"\\(\S+)|([A-Za-z_][\w$]*)|(\d+'[bBoOdDhH][0-9a-fA-FxXzZ_]+)|(\d+)|(\S)")
CONSTANTS = {"1'b0": "VSS", "1'b1": "VDDL"}
CAPACITANCE_UNITS = {"F": 1.0, "NF": 1e-9, "PF": 1e-12, "FF": 1e-15}
RESISTANCE_UNITS = {"OHM": 1.0, "KOHM": 1e3}
NUMBER = re.compile(r"^-?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# A net's capacitors must add up to its total within the rounding of the printed values
SUM_TOLERANCE = 1e-3
SUM_FLOOR_F = 1e-18


# Structural Verilog

def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    for match in TOKEN.finditer(text):
        escaped, name, constant, number, symbol = match.groups()
        if escaped is not None or name is not None:
            tokens.append(("name", escaped if escaped is not None else name))
        elif constant is not None:
            tokens.append(("constant", constant))
        elif number is not None:
            tokens.append(("number", int(number)))
        else:
            tokens.append(("symbol", symbol))
    return tokens


class Reader:
    def __init__(self, text, source):
        self.tokens = tokenize(text)
        self.position = 0
        self.source = source

    def peek(self):
        if self.position >= len(self.tokens):
            raise MappingError(f"{self.source} ends inside the module")
        return self.tokens[self.position]

    def take(self, kind=None, value=None):
        token = self.peek()
        if (kind and token[0] != kind) or (value is not None and token[1] != value):
            wanted = value if value is not None else kind
            raise MappingError(f"{self.source}: expected {wanted}, found {token[1]!r} at token {self.position}")
        self.position += 1
        return token[1]

    def at(self, value):
        return self.position < len(self.tokens) and self.tokens[self.position][1] == value

    def names(self):
        """Optional [msb:lsb] and a list of names up to the semicolon."""
        bits = None
        if self.at("["):
            self.take("symbol", "[")
            first = self.take("number")
            self.take("symbol", ":")
            last = self.take("number")
            self.take("symbol", "]")
            bits = list(range(min(first, last), max(first, last) + 1))
        names = [self.take("name")]
        while self.at(","):
            self.take("symbol", ",")
            names.append(self.take("name"))
        self.take("symbol", ";")
        return names, bits


def bit_names(name, bits):
    return [name] if bits is None else [f"{name}[{bit}]" for bit in bits]


def read_module(text, source):
    """Ports, nets and cell instances of a flat gate netlist."""
    reader = Reader(text, source)
    reader.take("name", "module")
    top = reader.take("name")
    reader.take("symbol", "(")
    order = [reader.take("name")]
    while reader.at(","):
        reader.take("symbol", ",")
        order.append(reader.take("name"))
    reader.take("symbol", ")")
    reader.take("symbol", ";")

    ports = {}
    wires = set()
    instances = []
    while not reader.at("endmodule"):
        keyword = reader.take("name")
        if keyword in ("input", "output", "inout"):
            names, bits = reader.names()
            for name in names:
                ports[name] = (keyword, bit_names(name, bits))
        elif keyword == "wire":
            names, bits = reader.names()
            for name in names:
                wires.update(bit_names(name, bits))
        elif keyword in ("assign", "supply0", "supply1", "reg", "parameter", "defparam"):
            raise MappingError(f"{source}: '{keyword}' statements are not read; the flow's netlist has none")
        else:
            instance = reader.take("name")
            reader.take("symbol", "(")
            pins = {}
            while not reader.at(")"):
                reader.take("symbol", ".")
                pin = reader.take("name")
                reader.take("symbol", "(")
                net = None
                if not reader.at(")"):
                    kind, value = reader.peek()
                    reader.take()
                    if kind == "constant":
                        net = value
                    elif kind == "name":
                        net = value
                        if reader.at("["):
                            reader.take("symbol", "[")
                            net = f"{value}[{reader.take('number')}]"
                            reader.take("symbol", "]")
                    else:
                        raise MappingError(f"{source}: cannot read the net on {instance}/{pin}")
                reader.take("symbol", ")")
                if pin in pins:
                    raise MappingError(f"{source}: {instance}/{pin} is connected twice")
                pins[pin] = net
                if reader.at(","):
                    reader.take("symbol", ",")
            reader.take("symbol", ")")
            reader.take("symbol", ";")
            instances.append((keyword, instance, pins))
    reader.take("name", "endmodule")
    if reader.position != len(reader.tokens):
        raise MappingError(f"{source}: text after endmodule")

    missing = [name for name in order if name not in ports]
    if missing or len(ports) != len(order):
        raise MappingError(f"{source}: the port list and the port declarations differ ({', '.join(missing)})")
    port_bits = {bit for _, bits in ports.values() for bit in bits}
    if port_bits & wires:
        raise MappingError(f"{source}: {', '.join(sorted(port_bits & wires))} declared as port and wire")
    names = set()
    for _, instance, pins in instances:
        if instance in names:
            raise MappingError(f"{source}: two instances named {instance}")
        names.add(instance)
        for pin, net in pins.items():
            if net is not None and net not in CONSTANTS and net not in port_bits | wires:
                raise MappingError(f"{source}: {instance}/{pin} is on undeclared net {net}")
    return {"top": top, "ports": ports, "wires": wires, "instances": instances}


# SPEF

def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def number(text, where):
    if not NUMBER.match(text):
        raise MappingError(f"{where}: {text!r} is not a number")
    return float(text)


def read_spef(text, source):
    """Capacitance (F), resistance (ohm) and pins of every net, and the port names."""
    lines = text.splitlines()
    names = {}
    nets = {}
    ports = set()
    delimiter = ":"
    units = {}
    index = 0

    def resolve(word, where):
        if word.startswith("*"):
            key, _, pin = word[1:].partition(delimiter)
            if key not in names:
                raise MappingError(f"{where}: {word} is not in the name map")
            word = names[key] + (delimiter + pin if pin else "")
        return unescape(word)

    while index < len(lines):
        words = lines[index].split()
        where = f"{source} line {index + 1}"
        index += 1
        if not words or words[0].startswith("//"):
            continue
        keyword = words[0]
        if keyword == "*DELIMITER":
            delimiter = words[1]
        elif keyword in ("*C_UNIT", "*R_UNIT"):
            table = CAPACITANCE_UNITS if keyword == "*C_UNIT" else RESISTANCE_UNITS
            if len(words) != 3 or words[2].upper() not in table:
                raise MappingError(f"{where}: cannot read {' '.join(words)}")
            units[keyword] = number(words[1], where) * table[words[2].upper()]
        elif keyword == "*NAME_MAP":
            while index < len(lines) and re.match(r"^\*\d+\s", lines[index]):
                key, name = lines[index].split(None, 1)
                names[key[1:]] = name.strip()
                index += 1
        elif keyword == "*PORTS":
            while index < len(lines) and re.match(r"^\S+\s+[IOB]\b", lines[index]):
                ports.add(resolve(lines[index].split()[0], f"{source} line {index + 1}"))
                index += 1
        elif keyword == "*D_NET":
            if "*C_UNIT" not in units or "*R_UNIT" not in units:
                raise MappingError(f"{where}: a net comes before the units")
            if len(words) != 3:
                raise MappingError(f"{where}: cannot read {' '.join(words)}")
            net = resolve(words[1], where)
            if net in nets:
                raise MappingError(f"{where}: net {net} is given twice")
            total = number(words[2], where) * units["*C_UNIT"]
            record = {"total": total, "ground": 0.0, "coupling": 0.0, "resistance": 0.0, "pins": set()}
            section = None
            while True:
                if index >= len(lines):
                    raise MappingError(f"{source}: net {net} has no *END")
                words = lines[index].split()
                where = f"{source} line {index + 1}"
                index += 1
                if not words:
                    continue
                if words[0] == "*END":
                    break
                if words[0] in ("*CONN", "*CAP", "*RES", "*INDUC"):
                    section = words[0]
                elif section == "*CONN" and words[0] == "*P" and len(words) >= 3:
                    record["pins"].add(("port", resolve(words[1], where)))
                elif section == "*CONN" and words[0] == "*I" and len(words) >= 3:
                    instance, _, pin = resolve(words[1], where).rpartition(delimiter)
                    if not instance:
                        raise MappingError(f"{where}: {words[1]} names no pin")
                    record["pins"].add((instance, pin))
                elif section == "*CAP" and len(words) == 3:
                    record["ground"] += number(words[2], where) * units["*C_UNIT"]
                elif section == "*CAP" and len(words) == 4:
                    record["coupling"] += number(words[3], where) * units["*C_UNIT"]
                elif section == "*RES" and len(words) == 4:
                    record["resistance"] += number(words[3], where) * units["*R_UNIT"]
                else:
                    raise MappingError(f"{where}: cannot read {' '.join(words)} in net {net}")
            added = record["ground"] + record["coupling"]
            if abs(added - total) > SUM_TOLERANCE * max(added, total) + SUM_FLOOR_F:
                raise MappingError(f"{source}: the capacitors of net {net} add up to {added * 1e15:.4f} fF, "
                                   f"its total is {total * 1e15:.4f} fF")
            if not record["pins"]:
                raise MappingError(f"{source}: net {net} has no connections")
            nets[net] = record
        elif keyword.startswith("*") or keyword.startswith('"'):
            continue
        else:
            raise MappingError(f"{where}: cannot read {' '.join(words)}")
    if not nets:
        raise MappingError(f"{source}: no *D_NET sections")
    return nets, ports


# SPICE

def spice_name(name):
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def reference_ports(path, top):
    """Pins of the .subckt line of top in another netlist, continuation lines joined."""
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    match = re.search(rf"^\.subckt\s+{re.escape(top)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise MappingError(f"no .subckt {top} in {path}")
    pins = match.group(1).split()
    if pins[-len(SUPPLY):] != list(SUPPLY.values()):
        raise MappingError(f"{path}: the pins of {top} do not end with {' '.join(SUPPLY.values())}")
    return pins


def convert(module, nets, spef_ports, cell_pins, devices, pins_in_order):
    """Subcircuit lines, cell counts and wire capacitors of the routed module."""
    top = module["top"]

    # Name the nets, ports as the synthesised netlist names them
    names = {}
    used = {name.lower() for name in SUPPLY.values()}
    for port, (_, bits) in module["ports"].items():
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}{index}"
            if name.lower() in used:
                raise MappingError(f"port {bit} takes the name {name}, which is already in use")
            names[bit] = name
            used.add(name.lower())
    signal_pins = pins_in_order[:-len(SUPPLY)]
    if sorted(signal_pins) != sorted(names.values()):
        extra = sorted(set(names.values()) - set(signal_pins))
        lacking = sorted(set(signal_pins) - set(names.values()))
        raise MappingError(f"the routed ports differ from the synthesised ones (only routed: {extra}, "
                           f"only synthesised: {lacking})")
    for wire in sorted(module["wires"]):
        name = spice_name(wire)
        while name.lower() in used:
            name += "_"
        names[wire] = name
        used.add(name.lower())

    # Place the cells, leaving out those without devices
    lines = [f".subckt {top} {' '.join(pins_in_order)}"]
    connected = {bit: {("port", bit)} for _, bits in module["ports"].values() for bit in bits}
    kept, left_out = {}, {}
    instance_names = set()
    for kind, instance, pins in module["instances"]:
        if kind not in cell_pins:
            raise MappingError(f"{instance}: no SPICE subcircuit for {kind}")
        for pin, net in pins.items():
            if pin not in cell_pins[kind] or pin in SUPPLY:
                raise MappingError(f"{instance}: {kind} has no signal pin {pin}")
            if net is not None and net not in CONSTANTS:
                connected.setdefault(net, set()).add((instance, pin))
        if devices[kind] == 0:
            left_out[kind] = left_out.get(kind, 0) + 1
            continue
        kept[kind] = kept.get(kind, 0) + 1
        label = "X" + spice_name(instance)
        while label.lower() in instance_names:
            label += "_"
        instance_names.add(label.lower())
        nodes = []
        for pin in cell_pins[kind]:
            net = pins.get(pin)
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif net in CONSTANTS:
                nodes.append(CONSTANTS[net])
            elif net is not None:
                nodes.append(names[net])
            elif pin in OUTPUT_PINS:
                # an output that drives nothing gets a node of its own
                node = f"{label[1:]}_{pin}"
                if node.lower() in used:
                    raise MappingError(f"{instance}: the node for its open {pin} is already a net")
                used.add(node.lower())
                nodes.append(node)
            else:
                raise MappingError(f"{instance}: input {pin} of {kind} is not connected")
        lines.append(f"{label} {' '.join(nodes)} {kind}")

    # Match the netlist's ports and nets with the extracted ones, pin for pin
    port_bits = {bit for _, bits in module["ports"].values() for bit in bits}
    if spef_ports != port_bits:
        raise MappingError(f"the SPEF lists other ports than the netlist ({sorted(spef_ports ^ port_bits)})")
    unrouted = sorted(net for net, pins in connected.items() if len(pins) < 2)
    for net in sorted(set(connected) - set(nets)):
        if net not in unrouted:
            raise MappingError(f"net {net} has {len(connected[net])} pins and no entry in the SPEF")
    for net in sorted(set(nets) - set(connected)):
        raise MappingError(f"the SPEF gives net {net}, which the netlist lacks")
    for net, record in nets.items():
        if record["pins"] != connected[net]:
            only_spef = sorted(f"{a}/{b}" for a, b in record["pins"] - connected[net])
            only_netlist = sorted(f"{a}/{b}" for a, b in connected[net] - record["pins"])
            raise MappingError(f"net {net} connects other pins in the SPEF ({only_spef}) "
                               f"than in the netlist ({only_netlist})")

    # Place one grounded capacitor a net
    capacitors = []
    lines.append("* wire capacitance from the SPEF, coupling included, one grounded capacitor a net")
    for net in sorted(nets, key=lambda net: names[net]):
        value = nets[net]["total"]
        if value > 0:
            text = f"{value * 1e15:.6g}"
            lines.append(f"Cwire_{names[net]} {names[net]} VSS {text}f")
            capacitors.append(float(text) * 1e-15)
    lines.append(f".ends {top}")
    placed = sum(capacitors)
    extracted = sum(record["total"] for record in nets.values())
    if abs(placed - extracted) > SUM_TOLERANCE * extracted:
        raise MappingError(f"placed {placed * 1e15:.3f} fF of wire capacitance, "
                           f"the SPEF holds {extracted * 1e15:.3f} fF")
    return lines, kept, left_out, capacitors, unrouted


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="routed gate netlist (6_final.v)")
    parser.add_argument("spef", help="its extraction (6_final.spef)")
    parser.add_argument("cells", help="sg13g2_stdcell.spice")
    parser.add_argument("ports", help="synthesised sequencer SPICE, whose pin order is kept")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="sequencer")
    args = parser.parse_args()

    try:
        print(f"reading cell pins from {args.cells}")
        cell_pins, devices = read_cell_pins(args.cells)
        print(f"reading {args.netlist}")
        with open(args.netlist) as handle:
            module = read_module(handle.read(), args.netlist)
        if module["top"] != args.top:
            raise MappingError(f"{args.netlist} holds module {module['top']}, not {args.top}")
        print(f"reading {args.spef}")
        with open(args.spef) as handle:
            nets, spef_ports = read_spef(handle.read(), args.spef)
        pins_in_order = reference_ports(args.ports, args.top)
        lines, kept, left_out, capacitors, unrouted = convert(module, nets, spef_ports, cell_pins, devices,
                                                                 pins_in_order)
    except (MappingError, OSError, UnicodeDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        if os.path.exists(args.output):
            os.remove(args.output)
        return 1

    # Report cells, devices and wires
    for kind in sorted(kept):
        print(f"  {kind:24s} {kept[kind]:3d} x {devices[kind]:2d} devices")
    count = sum(kept.values())
    transistors = sum(devices[kind] * number for kind, number in kept.items())
    dropped = sum(left_out.values())
    print(f"left out {dropped} cells without devices" + (f" ({', '.join(sorted(left_out))})" if left_out else ""))
    if unrouted:
        print(f"nets on one pin, with no wire: {', '.join(unrouted)}")
    ground = sum(record["ground"] for record in nets.values())
    coupling = sum(record["coupling"] for record in nets.values())
    worst = max(nets, key=lambda net: nets[net]["resistance"] * nets[net]["total"])
    print(f"{len(nets)} extracted nets, {ground * 1e15:.1f} fF to ground and {coupling * 1e15:.1f} fF of coupling, "
          f"each net's sum placed to ground")
    print(f"largest wire resistance times capacitance: {worst}, "
          f"{nets[worst]['resistance'] * nets[worst]['total'] * 1e12:.2f} ps")

    # Write through a temporary file so that a failure leaves no output
    temporary = args.output + ".tmp"
    with open(temporary, "w") as handle:
        handle.write(f"* {args.top} as routed: {count} kit cells, {transistors} devices, {len(capacitors)} wire "
                     f"capacitors ({sum(capacitors) * 1e15:.1f} fF)\n")
        handle.write(f"* written by scripts/routed_spice.py from {os.path.basename(args.netlist)} and "
                     f"{os.path.basename(args.spef)}; {dropped} cells without devices left out\n")
        handle.write("\n".join(lines) + "\n")
    os.replace(temporary, args.output)
    print(f"wrote {args.output}: {count} cells, {transistors} devices, {len(capacitors)} capacitors, "
          f"{sum(capacitors) * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
