#!/usr/bin/env python3
"""Decoder leaf schematics

Types out cells/predecoder.sch and cells/row_driver.sch. Edit the sizes here,
not in the schematics.
"""
import sys
from pathlib import Path

def diff(w, shared):
    ext = 0.20 if shared else 0.34
    return f"{w*ext:.4f}p", f"{2*(w+ext):.3f}u"

def device(kind, name, x, y, d, g, s, w, note, shared_d=False, shared_s=False, l=0.13):
    """kind nmos/pmos; d,g,s net names; bulk to VSS/VDD"""
    sym = "sg13g2_pr/sg13_lv_nmos.sym" if kind == "n" else "sg13g2_pr/sg13_lv_pmos.sym"
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    bulk = "VSS" if kind == "n" else "VDD"
    # pin positions: nmos D(20,-30) S(20,30); pmos S(20,-30) D(20,30)
    top, bottom = (d, s) if kind == "n" else (s, d)
    a_top, p_top = diff(w, shared_d if kind == "n" else shared_s)
    a_bot, p_bot = diff(w, shared_s if kind == "n" else shared_d)
    if kind == "n":
        ad, pd, as_, ps = a_top, p_top, a_bot, p_bot
    else:
        as_, ps, ad, pd = a_top, p_top, a_bot, p_bot
    out = [f"C {{{sym}}} {x} {y} 0 0 {{name={name}",
           f"l={l}u", f"w={w}u", "ng=1", "m=1", f"model={model}", "spiceprefix=X",
           'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"',
           f"as={as_} ad={ad} ps={ps} pd={pd}", "}",
           f"T {{{note}}} {x+60} {y-20} 0 0 0.2 0.2 {{}}"]
    global label
    for (dx, dy, net, rot, flip) in [(20, -30, top, 0, 1), (-20, 0, g, 0, 0), (20, 30, bottom, 0, 1), (20, 0, bulk, 0, 1)]:
        label += 1
        out.append(f"C {{devices/lab_pin.sym}} {x+dx} {y+dy} {rot} {flip} {{name=l{label} lab={net}}}")
    return out

label = 0

def schematic(ports, devices):
    lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {Typed out by scripts/sch_decoder.py} -400 -360 0 0 0.3 0.3 {}"]
    for i, (kind, net) in enumerate(ports):
        sym = {"i": "ipin", "o": "opin", "io": "iopin"}[kind]
        lines.append(f"C {{devices/{sym}.sym}} -400 {-300 + 30*i} 0 0 {{name=p{i+1} lab={net}}}")
    for dev in devices:
        lines += device(*dev)
    return "\n".join(lines) + "\n"

def grid(i, j):
    return 400 * j, 200 * i

# predecoder: inverters on A0 A1, NAND3 + INV per output
def predecoder():
    ports = [("i", "A1"), ("i", "A0"), ("i", "EN"), ("o", "Y0"), ("o", "Y1"), ("o", "Y2"), ("o", "Y3"), ("io", "VDD"), ("io", "VSS")]
    devs = []
    col = 0
    for a in ["A0", "A1"]:
        x, y = grid(0, col)
        devs.append(("p", f"MP_{a}B", x, y, f"{a}B", a, "VDD", 0.3, "address complement, light load"))
        devs.append(("n", f"MN_{a}B", x, y + 200, f"{a}B", a, "VSS", 0.15, "address complement, light load"))
        col += 1
    for k in range(4):
        a1 = "A1" if k & 2 else "A1B"
        a0 = "A0" if k & 1 else "A0B"
        x0 = 400 * (2 + 2 * k)
        n = f"Y{k}B"
        # NAND3: PMOS in parallel, NMOS stack EN (bottom)...(top) a0
        devs.append(("p", f"MP{k}E", x0, 0, n, "EN", "VDD", 0.3, "NAND3 pull-up"))
        devs.append(("p", f"MP{k}H", x0, 200, n, a1, "VDD", 0.3, "NAND3 pull-up"))
        devs.append(("p", f"MP{k}L", x0, 400, n, a0, "VDD", 0.3, "NAND3 pull-up"))
        devs.append(("n", f"MN{k}E", x0, 600, n, "EN", f"Y{k}S1", 0.9, "NAND3 stack, late EN on top", False, True))
        devs.append(("n", f"MN{k}H", x0, 800, f"Y{k}S1", a1, f"Y{k}S2", 0.9, "NAND3 stack", True, True))
        devs.append(("n", f"MN{k}L", x0, 1000, f"Y{k}S2", a0, "VSS", 0.9, "NAND3 stack", True, False))
        devs.append(("p", f"MPY{k}", x0 + 400, 0, f"Y{k}", n, "VDD", 1.3, "line driver, long L for standby leakage", False, False, 0.25))
        devs.append(("n", f"MNY{k}", x0 + 400, 200, f"Y{k}", n, "VSS", 0.3, "line driver"))
    return schematic(ports, devs)

def row_driver():
    ports = [("i", "PLO"), ("i", "PHI"), ("i", "RWL_EN"), ("i", "WWL_EN"), ("i", "CUT_EN"),
             ("o", "RWL"), ("o", "WWL"), ("o", "WWLB"), ("io", "VDD"), ("io", "VSS")]
    d = []
    # row select NAND2 and inverter
    d.append(("p", "MPS1", 0, 0, "SELB", "PLO", "VDD", 0.3, "select NAND2 pull-up"))
    d.append(("p", "MPS2", 0, 200, "SELB", "PHI", "VDD", 0.3, "select NAND2 pull-up"))
    d.append(("n", "MNS1", 0, 400, "SELB", "PHI", "SN", 0.8, "select NAND2 stack", False, True))
    d.append(("n", "MNS2", 0, 600, "SN", "PLO", "VSS", 0.8, "select NAND2 stack", True, False))
    d.append(("p", "MPSEL", 400, 0, "SEL", "SELB", "VDD", 1.3, "select buffer, long L for standby leakage", False, False, 0.25))
    d.append(("n", "MNSEL", 400, 200, "SEL", "SELB", "VSS", 0.3, "select buffer"))
    col = 2
    for line, en, pn, pp, np_, nn in [("RWL", "RWL_EN", 1.0, 0.6, 2.0, 0.75), ("WWL", "WWL_EN", 1.0, 0.6, 2.0, 0.75)]:
        x = 400 * col
        b = f"{line}B_N"
        d.append(("p", f"MP{line}1", x, 0, b, "SEL", "VDD", pp, "gate NAND2 pull-up"))
        d.append(("p", f"MP{line}2", x, 200, b, en, "VDD", pp, "gate NAND2 pull-up"))
        d.append(("n", f"MN{line}1", x, 400, b, en, f"{line}N", pn, "gate NAND2 stack", False, True))
        d.append(("n", f"MN{line}2", x, 600, f"{line}N", "SEL", "VSS", pn, "gate NAND2 stack", True, False))
        note = "RWL driver, copied by the replica" if line == "RWL" else "WWL driver, 16 AX gates and 8 fF"
        d.append(("p", f"MP{line}", x + 400, 0, line, b, "VDD", np_, note + ", long L for leakage", False, False, 0.25))
        d.append(("n", f"MN{line}", x + 400, 200, line, b, "VSS", nn, note))
        col += 2
    x = 400 * col
    d.append(("p", "MPCUT1", x, 0, "WWLB", "SEL", "VDD", 1.2, "WWLB pull-up, on in standby"))
    d.append(("p", "MPCUT2", x, 200, "WWLB", "CUT_EN", "VDD", 1.2, "WWLB pull-up, on in standby"))
    d.append(("n", "MNCUT1", x, 400, "WWLB", "CUT_EN", "CN", 1.2, "WWLB pull-down stack, drives 16 CUT gates", False, True))
    d.append(("n", "MNCUT2", x, 600, "CN", "SEL", "VSS", 1.2, "WWLB pull-down stack", True, False))
    return schematic(ports, d)

folder = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parent.parent / "cells")
for name, text in (("predecoder", predecoder()), ("row_driver", row_driver())):
    with open(f"{folder}/{name}.sch", "w") as handle:
        handle.write(text)
    print(f"wrote {folder}/{name}.sch")
