#!/usr/bin/env python3
"""Bit-cell schematic

Types out cells/bitcell.sch. Edit the sizes here, not in the schematic.
"""
import sys
from pathlib import Path

# junction of a diffusion beside one gate (um)
DIFFUSION_UM = 0.24

PORTS = [("iopin", "BL"), ("ipin", "WWL"), ("ipin", "WWLB"), ("ipin", "RWL"), ("iopin", "VDD"), ("iopin", "VSS")]

# name, kind, x, y, drain, gate, source, bulk, W, L (um), reason
DEVICES = [
    ("MP1", "pmos", 0, 0, "QB", "Q", "VDD", "VDD", 0.15, 0.13, "INV1 pull-up: minimum, a longer L only loads Q"),
    ("MN1", "nmos", 0, 200, "QB", "Q", "VSS", "VSS", 0.3, 0.18, "INV1 pull-down: L 0.18 for a low Vth, W for write-1 speed"),
    ("MP2", "pmos", 400, 0, "Q", "QB", "VDD", "VDD", 0.15, 0.4, "INV2 pull-up: L 0.4 for leakage, short enough to regenerate Q"),
    ("MN2", "nmos", 400, 200, "Q", "QB", "NC", "VSS", 0.15, 0.13, "INV2 pull-down: minimum, light load on QB"),
    ("MCUT", "nmos", 400, 400, "NC", "WWLB", "VSS", "VSS", 0.3, 0.13, "cuts INV2 pull-down while WWLB is low"),
    ("MAX", "nmos", 800, 0, "BL", "WWL", "Q", "VSS", 0.45, 0.2, "write access: L 0.2 lowers Vth, so Q rises higher"),
    ("MRA", "nmos", 800, 200, "BL", "RWL", "NR", "VSS", 0.2, 0.13, "read access: 0.2 um leaks least"),
    ("MRD", "nmos", 800, 400, "NR", "QB", "VSS", "VSS", 0.15, 0.13, "read driver: minimum, light load on QB"),
]

# pin offsets of the kit symbols, unrotated
PINS = {
    "nmos": [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)],
    "pmos": [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)],
}

FORMAT = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"


def number(value, unit):
    return f"{value:.4f}".rstrip("0").rstrip(".") + unit


def schematic():
    lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {Typed out by scripts/sch_bitcell.py} -400 -360 0 0 0.3 0.3 {}"]
    for index, (kind, name) in enumerate(PORTS):
        lines.append(f"C {{devices/{kind}.sym}} -400 {-300 + 30 * index} 0 0 {{name=p{index + 1} lab={name}}}")

    label = 1
    for name, kind, x, y, drain, gate, source, bulk, width, length, reason in DEVICES:
        area = number(width * DIFFUSION_UM, "p")
        perimeter = number(width + 2 * DIFFUSION_UM, "u")
        lines.append(
            f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name}\n"
            f"l={number(length, 'u')}\nw={number(width, 'u')}\nng=1\nm=1\n"
            f"model=sg13_lv_{kind}\nspiceprefix=X\nformat=\"{FORMAT}\"\n"
            f"as={area} ad={area} ps={perimeter} pd={perimeter}\n}}")
        lines.append(f"T {{{reason}}} {x + 60} {y - 20} 0 0 0.2 0.2 {{}}")
        nets = {"D": drain, "G": gate, "S": source, "B": bulk}
        for pin, dx, dy in PINS[kind]:
            flip = 0 if pin == "G" else 1
            lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={nets[pin]}}}")
            label += 1
    return "\n".join(lines) + "\n"


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "cells"
    path = folder / "bitcell.sch"
    path.write_text(schematic())
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
