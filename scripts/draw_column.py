#!/usr/bin/env python3
# Column slice layout

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"

ROWS = 16
PITCH = 1.55
WIDTH = 5.10

# Magic paints in this order, so gates and contacts overwrite the diffusion and poly under them
LAYERS = ["nwell", "ndiff", "pdiff", "psd", "nsd", "poly", "nfet", "pfet",
          "ndc", "pdc", "psc", "nsc", "pc", "m1", "via1", "m2", "via2", "m3"]


class Canvas:
    def __init__(self):
        self.shapes = {layer: [] for layer in LAYERS}
        self.labels = []
        self.place(0.0, 0.0)

    def place(self, dx, dy, mirror=False):
        self.dx, self.dy, self.mirror = dx, dy, mirror

    def transform(self, x0, y0, x1, y1):
        if self.mirror:
            y0, y1 = -y1, -y0
        return (x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes[layer].append(self.transform(x0, y0, x1, y1))

    def label(self, name, layer, x0, y0, x1, y1):
        self.labels.append((name, layer, self.transform(x0, y0, x1, y1)))

    def magic(self, cell, gds):
        def grid(value):
            return f"{round(value / 0.005) * 0.005:.3f}"
        lines = ["drc off", "snap internal", f"cellname rename (UNNAMED) {cell}"]
        for layer in LAYERS:
            for x0, y0, x1, y1 in self.shapes[layer]:
                lines.append(f"box {grid(x0)} {grid(y0)} {grid(x1)} {grid(y1)}; paint {layer}")
        for name, layer, (x0, y0, x1, y1) in self.labels:
            lines.append(f"box {grid(x0)} {grid(y0)} {grid(x1)} {grid(y1)}; label {name} c {layer}; port make")
        lines += [f"gds write {gds}", "quit -noprompt"]
        return "\n".join(lines) + "\n"


def cut(c, kind, x, y):
    c.rect(kind, x, y, x + 0.16, y + 0.16)


def via(c, kind, xc, yc):
    # Magic's via area is the cut plus 5 nm on each side
    c.rect(kind, xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)


def via1(c, xc, yc, along="x"):
    metal1 = (0.145, 0.105) if along == "x" else (0.105, 0.145)
    metal2 = (0.145, 0.1) if along == "x" else (0.1, 0.145)
    via(c, "via1", xc, yc)
    c.rect("m1", xc - metal1[0], yc - metal1[1], xc + metal1[0], yc + metal1[1])
    c.rect("m2", xc - metal2[0], yc - metal2[1], xc + metal2[0], yc + metal2[1])


def via2(c, xc, yc):
    via(c, "via2", xc, yc)
    c.rect("m2", xc - 0.145, yc - 0.1, xc + 0.145, yc + 0.1)
    c.rect("m3", xc - 0.145, yc - 0.1, xc + 0.145, yc + 0.1)


def gate_contact(c, xc, yc):
    c.rect("poly", xc - 0.15, yc - 0.15, xc + 0.15, yc + 0.15)
    cut(c, "pc", xc - 0.08, yc - 0.08)


def gate_to_metal3(c, xc, yc):
    gate_contact(c, xc, yc)
    c.rect("m1", xc - 0.15, yc - 0.15, xc + 0.15, yc + 0.15)
    via(c, "via1", xc, yc)
    c.rect("m2", xc - 0.2, yc - 0.18, xc + 0.2, yc + 0.18)
    via(c, "via2", xc, yc)


def line(c, name, y):
    c.rect("m3", 0.0, y - 0.1, WIDTH, y + 0.1)
    c.label(name, "m3", 0.0, y - 0.1, 0.2, y + 0.1)


def chain(c, kind, x, base, items, up):
    # A row of series devices on one diffusion, gates vertical. Items alternate (net, contact, length)
    # for a source or drain and (net, w, l) for a gate. A contact is True, False, or a span in um kept
    # near the base, or near the far edge when negative. Widths grow from the base upward when up,
    # else downward.
    diffusion, device, contact = ("ndiff", "nfet", "ndc") if kind == "n" else ("pdiff", "pfet", "pdc")

    def span(w):
        return (base, base + w) if up else (base - w, base)

    regions, gates = [], []
    terminals, devices = items[0::2], items[1::2]
    for i, (net, contacted, length) in enumerate(terminals):
        left = devices[i - 1] if i > 0 else None
        right = devices[i] if i < len(devices) else None
        width = max([0.30 if contacted else 0.0] + [g[1] for g in (left, right) if g])
        # a narrower gate keeps 0.07 of its own width before the diffusion widens
        clear_left = 0.11 if left and left[1] >= width else 0.14
        clear_right = 0.11 if right and right[1] >= width else 0.14
        if contacted:
            need = (clear_left if left else 0.07) + 0.16 + (clear_right if right else 0.07)
        else:
            need = 0.23 if left and right and left[1] == right[1] else 0.30
        x1 = x + max(need, length or 0.0)
        body0 = x + (0.07 if left and left[1] < width else 0.0)
        body1 = x1 - (0.07 if right and right[1] < width else 0.0)
        y0, y1 = span(width)
        c.rect(diffusion, body0, y0, body1, y1)
        if body0 > x:
            c.rect(diffusion, x, span(left[1])[0], body0, span(left[1])[1])
        if body1 < x1:
            c.rect(diffusion, body1, span(right[1])[0], x1, span(right[1])[1])
        cut_x = None
        if contacted:
            cut_x = x + (clear_left if left else 0.07)
            y0, y1 = span(width)
            if contacted is True:
                c.rect(contact, cut_x, y0 + 0.07, cut_x + 0.16, y1 - 0.07)
            elif (contacted > 0) == up:
                c.rect(contact, cut_x, y0 + 0.07, cut_x + 0.16, y0 + 0.07 + abs(contacted))
            else:
                c.rect(contact, cut_x, y1 - 0.07 - abs(contacted), cut_x + 0.16, y1 - 0.07)
        regions.append(dict(net=net, x0=x, x1=x1, cut=cut_x))
        x = x1
        if right:
            net, w, l = right
            y0, y1 = span(w)
            c.rect("poly", x, y0 - 0.18, x + l, y1 + 0.18)
            c.rect(device, x, y0, x + l, y1)
            gates.append(dict(net=net, x0=x, x1=x + l))
            x += l
    return regions, gates


def bitcell(c):
    # read stack: VSS, MRD (QB), NR, MRA (RWL), BL
    c.rect("ndiff", 0.47, -0.15, 0.77, 0.55)
    c.rect("ndiff", 0.47, 0.55, 0.62, 0.82)
    c.rect("ndiff", 0.47, 0.82, 0.67, 1.25)
    c.rect("ndiff", 0.47, 1.25, 0.77, 1.70)
    # write stack: VSS, MCUT (WWLB), NC, MN2 (QB), Q, MAX (WWL), BL
    c.rect("ndiff", 1.21, -0.15, 1.51, 0.55)
    c.rect("ndiff", 1.21, 0.55, 1.36, 0.82)
    c.rect("ndiff", 1.21, 0.82, 1.66, 1.70)
    # MP2: VDD, Q
    c.rect("pdiff", 2.30, -0.15, 2.60, 0.28)
    c.rect("pdiff", 2.30, 0.28, 2.45, 0.82)
    c.rect("pdiff", 2.30, 0.82, 2.60, 1.12)
    # MP1: QB, VDD
    c.rect("pdiff", 3.55, 0.54, 3.85, 0.84)
    c.rect("pdiff", 3.55, 0.84, 3.70, 1.11)
    c.rect("pdiff", 3.55, 1.11, 3.85, 1.70)
    # MN1: QB, VSS
    c.rect("ndiff", 4.47, 0.54, 4.77, 1.70)
    c.rect("nwell", 1.99, -0.75, 4.16, PITCH + 0.75)

    # QB gate line: MRD, MN2, MP2 and the tail to its contact
    c.rect("poly", 0.29, 0.62, 2.12, 0.75)
    c.rect("poly", 2.12, 0.35, 2.63, 0.75)
    c.rect("poly", 2.63, 0.35, 3.15, 0.55)
    c.rect("poly", 3.15, 0.33, 3.45, 0.63)
    # Q gate line: contact, MP1, MN1
    c.rect("poly", 2.81, 0.82, 3.11, 1.12)
    c.rect("poly", 3.11, 0.91, 4.29, 1.04)
    c.rect("poly", 4.29, 0.88, 4.95, 1.06)
    # word-line gates and their contact pads
    c.rect("poly", 0.10, 1.05, 0.85, 1.18)
    c.rect("poly", 0.10, 1.05, 0.40, 1.35)
    c.rect("poly", 1.03, 0.19, 1.64, 0.32)
    c.rect("poly", 1.64, 0.09, 1.94, 0.39)
    c.rect("poly", 1.03, 1.16, 1.73, 1.36)
    c.rect("poly", 1.73, 1.11, 2.03, 1.41)

    c.rect("nfet", 0.47, 0.62, 0.62, 0.75)   # MRD
    c.rect("nfet", 0.47, 1.05, 0.67, 1.18)   # MRA
    c.rect("nfet", 1.21, 0.19, 1.51, 0.32)   # MCUT
    c.rect("nfet", 1.21, 0.62, 1.36, 0.75)   # MN2
    c.rect("nfet", 1.21, 1.16, 1.66, 1.36)   # MAX
    c.rect("pfet", 2.30, 0.35, 2.45, 0.75)   # MP2
    c.rect("pfet", 3.55, 0.91, 3.70, 1.04)   # MP1
    c.rect("nfet", 4.47, 0.88, 4.77, 1.06)   # MN1

    # contacts, those on y = 0 and y = PITCH shared with the mirrored neighbour
    for x, y in ((0.54, -0.08), (1.28, -0.08), (0.54, 1.47), (1.28, 1.47), (1.28, 0.89),
                 (4.54, 0.61), (4.54, 1.47)):
        cut(c, "ndc", x, y)
    for x, y in ((2.37, -0.08), (2.37, 0.89), (3.62, 0.61), (3.62, 1.47)):
        cut(c, "pdc", x, y)
    for x, y in ((0.17, 1.12), (1.71, 0.16), (1.80, 1.18), (2.88, 0.89), (3.22, 0.40)):
        cut(c, "pc", x, y)

    # VSS rail and BL strap on the shared edges
    c.rect("m1", 0.54, -0.145, 1.44, 0.145)
    c.rect("m1", 0.54, PITCH - 0.145, 1.44, PITCH + 0.145)
    # Q: write-stack node, MP2 drain, Q gate contact
    c.rect("m1", 1.28, 0.84, 1.44, 1.10)
    c.rect("m1", 1.28, 0.79, 3.04, 0.97)
    c.rect("m1", 2.37, 0.84, 2.53, 1.10)
    c.rect("m1", 2.88, 0.84, 3.04, 1.10)
    # QB: QB gate contact, MP1 and MN1 drains
    c.rect("m1", 3.22, 0.35, 3.38, 0.77)
    c.rect("m1", 3.22, 0.61, 4.75, 0.77)
    # supply straps
    c.rect("m1", 2.37, -0.145, 3.20, 0.145)
    c.rect("m1", 2.90, PITCH - 0.145, 3.78, PITCH + 0.145)
    c.rect("m1", 4.42, PITCH - 0.145, 4.82, PITCH + 0.145)
    # word-line pads
    c.rect("m1", 0.14, 0.80, 0.36, 1.33)
    c.rect("m1", 1.64, 0.10, 1.94, 0.41)
    c.rect("m1", 1.73, 1.155, 2.03, 1.455)
    for xc, yc in ((1.25, 0), (0.66, PITCH), (3.05, 0), (3.05, PITCH), (4.62, PITCH),
                   (0.25, 0.95), (1.79, 0.24), (1.88, 1.26)):
        via(c, "via1", xc, yc)

    # BL, VSS, VDD and VSS tracks along the column, word-line pads
    for x in (0.56, 1.15, 2.95, 4.52):
        c.rect("m2", x, -0.2, x + 0.2, PITCH + 0.2)
    c.rect("m2", 0.05, 0.60, 0.35, 1.10)
    c.rect("m2", 1.59, 0.115, 1.99, 0.475)
    c.rect("m2", 1.68, 1.07, 2.08, 1.43)
    for xc, yc in ((0.25, 0.75), (1.79, 0.24), (1.88, 1.26)):
        via(c, "via2", xc, yc)
    for y in (0.24, 0.75, 1.26):
        c.rect("m3", 0.0, y - 0.1, WIDTH, y + 0.1)


def ties(c):
    # tie the substrate and the n-well at each end of the array
    c.rect("psd", 0.47, -0.80, 1.66, -0.45)
    c.rect("psd", 4.40, -0.80, 5.00, -0.45)
    c.rect("nsd", 2.30, -0.80, 3.85, -0.45)
    c.rect("nwell", 1.99, -1.10, 4.16, 0)
    c.rect("psc", 0.54, -0.705, 1.59, -0.545)
    c.rect("psc", 4.47, -0.705, 4.93, -0.545)
    c.rect("nsc", 2.37, -0.705, 3.78, -0.545)
    c.rect("m1", 0.54, -0.76, 1.59, -0.49)
    c.rect("m1", 4.42, -0.76, 4.98, -0.49)
    c.rect("m1", 2.37, -0.76, 3.78, -0.49)
    for x in (1.15, 4.52, 2.95):
        c.rect("m2", x, -0.80, x + 0.2, 0)
    for xc in (1.25, 4.62, 3.05):
        via(c, "via1", xc, -0.625)
    # join the two VSS tracks
    for xc in (1.25, 4.62):
        via(c, "via2", xc, -0.625)
    c.rect("m3", 1.10, -0.725, 4.77, -0.525)


def driver(c):
    # precharge and write pull-up on one diffusion, W = 2 per finger
    top = -1.96
    pull_up = [("VDD", True, None), ("PRE_B", 2.0, 0.25), ("BL", True, None), ("PRE_B", 2.0, 0.25),
               ("VDD", True, None), ("PG", 2.0, 0.13), ("PS", True, None), ("WEB", 2.0, 0.13),
               ("BL", True, None), ("WEB", 2.0, 0.13), ("PS", True, None), ("PG", 2.0, 0.13),
               ("VDD", True, None)]
    rp, gp = chain(c, "p", 0.80, top, pull_up, up=False)
    bottom = top - 2.0
    c.rect("nwell", 0.49, bottom - 0.31, 4.71, -1.10)
    c.rect("m1", 0.10, -1.30, 4.70, -1.00)
    for r in rp:
        x = r["cut"]
        if r["net"] == "VDD":
            c.rect("m1", x, bottom + 0.02, x + 0.16, -1.00)
        elif r["net"] == "PS":
            c.rect("m1", x, bottom + 0.02, x + 0.16, top + 0.36)
        else:
            c.rect("m1", x, bottom + 0.02, x + 0.16, top - 0.02)
    ps = [r for r in rp if r["net"] == "PS"]
    c.rect("m1", ps[0]["cut"], top + 0.18, ps[1]["cut"] + 0.16, top + 0.36)
    # PRE_B gates joined above the diffusion
    c.rect("poly", gp[0]["x0"], top + 0.18, gp[1]["x1"], top + 0.38)
    gate_to_metal3(c, (gp[0]["x1"] + gp[1]["x0"]) / 2, top + 0.33)
    line(c, "PRE_B", top + 0.33)

    # write pull-down, gates under the pull-up gates
    ntop = bottom - 2.10
    pull_down = [("VSS", True, None), ("DB", 0.9, 0.13), ("NS", True, None), ("WE", 0.9, 0.13),
                 ("BL", 0.40, None), ("WE", 0.9, 0.13), ("NS", True, None), ("DB", 0.9, 0.13),
                 ("VSS", True, None)]
    rn, gn = chain(c, "n", gp[2]["x0"] - 0.34, ntop, pull_down, up=False)
    # gate bars in the gap: WEB and PG from above, DB and WE from below
    c.rect("poly", gp[3]["x0"], bottom - 0.48, gp[4]["x1"], bottom - 0.18)
    c.rect("poly", gp[2]["x0"], bottom - 0.66, gp[2]["x1"], bottom - 0.18)
    c.rect("poly", gp[5]["x0"], bottom - 0.66, gp[5]["x1"], bottom - 0.18)
    c.rect("poly", gp[2]["x0"], bottom - 0.96, gp[5]["x1"], bottom - 0.66)
    c.rect("poly", gn[0]["x0"], ntop + 0.18, gn[0]["x1"], ntop + 0.66)
    c.rect("poly", gn[3]["x0"], ntop + 0.18, gn[3]["x1"], ntop + 0.66)
    c.rect("poly", gn[0]["x0"], ntop + 0.66, gn[3]["x1"], ntop + 0.96)
    c.rect("poly", gn[1]["x0"], ntop + 0.18, gn[2]["x1"], ntop + 0.48)
    pads = {"WEB": ((gp[3]["x0"] + gp[4]["x1"]) / 2, bottom - 0.33), "PG": (gp[2]["x0"] + 0.15, bottom - 0.81),
            "DB": (gn[3]["x1"] - 0.15, ntop + 0.81), "WE": (gn[1]["x0"] + 0.15, ntop + 0.33)}
    for xc, yc in pads.values():
        cut(c, "pc", xc - 0.08, yc - 0.08)
        c.rect("m1", xc - 0.15, yc - 0.155, xc + 0.15, yc + 0.155)
    nbottom = ntop - 0.9
    for r in rn:
        x = r["cut"]
        if r["net"] == "VSS":
            c.rect("m1", x, -7.60, x + 0.16, ntop - 0.02)
        elif r["net"] == "NS":
            c.rect("m1", x, nbottom - 0.16, x + 0.16, ntop - 0.02)
        else:
            c.rect("m1", x, ntop - 0.52, x + 0.16, ntop - 0.02)
    ns = [r for r in rn if r["net"] == "NS"]
    c.rect("m1", ns[0]["cut"], nbottom - 0.16, ns[1]["cut"] + 0.16, nbottom + 0.02)

    # BL: precharge, pull-up and pull-down drains to the bitline track
    x = rp[4]["cut"] + 0.08
    c.rect("m2", 0.56, -3.10, x + 0.1, -2.90)
    c.rect("m2", 0.56, -3.10, 0.76, -0.20)
    c.rect("m2", x - 0.1, ntop - 0.37, x + 0.1, -2.90)
    via1(c, rp[1]["cut"] + 0.08, -3.0, "y")
    via1(c, x, -3.0, "y")
    via1(c, x, ntop - 0.27, "y")

    # VSS rail with substrate ties
    c.rect("psd", 0.40, -7.60, 4.90, -7.30)
    c.rect("psc", 0.47, -7.53, 4.83, -7.37)
    c.rect("m1", 0.40, -7.60, 4.90, -7.30)
    via1(c, 4.55, -7.45, "x")
    # array VDD track to the rail, left VDD spine
    c.rect("m2", 2.95, -1.30, 3.15, -0.80)
    via1(c, 3.05, -1.15, "x")
    via1(c, 0.195, -1.15, "y")
    return pads


def logic(c, pads):
    # WE inverter, NAND2 of D and WE and D inverter, gates shared by the pull-up and pull-down rows
    x0, ntop, ptop = 1.0, -8.55, -9.69
    pull_up = [("WEB", True, None), ("WE", 0.4, 0.13), ("VDD", True, None), ("D", 0.3, 0.13), ("PG", True, None),
               ("WE", 0.3, 0.13), ("VDD", True, 0.89), ("D", 0.5, 0.13), ("DB", True, None)]
    pull_down = [("WEB", True, None), ("WE", 0.6, 0.13), ("VSS", True, 0.41), ("D", 0.6, 0.13),
                 ("NG1", False, 0.38), ("WE", 0.6, 0.13), ("PG", True, None)]
    rp, gp = chain(c, "p", x0, ptop, pull_up, up=False)
    rn, _ = chain(c, "n", x0, ntop, pull_down, up=True)
    rn2, _ = chain(c, "n", gp[3]["x0"] - 0.34, ntop,
                   [("VSS", True, None), ("D", 0.3, 0.13), ("DB", True, None)], up=True)
    for g in gp:
        c.rect("poly", g["x0"], ptop, g["x1"], ntop)
    # inputs: WE contacts above the D contacts
    y_we, y_d = ntop - 0.33, ptop + 0.33
    for g in gp:
        xc = (g["x0"] + g["x1"]) / 2
        yc = y_we if g["net"] == "WE" else y_d
        gate_contact(c, xc, yc)
        c.rect("m1", xc - 0.15, yc - 0.15, xc + 0.15, yc + 0.15)
    x_we, x_d = 2.70, 1.67
    g_we = [g for g in gp if g["net"] == "WE"]
    g_d = [g for g in gp if g["net"] == "D"]
    c.rect("m1", g_we[0]["x0"], y_we - 0.08, x_we + 0.1, y_we + 0.08)
    c.rect("m1", x_d - 0.1, y_d - 0.08, g_d[1]["x1"], y_d + 0.08)

    # supplies
    c.rect("m1", 0.10, -10.85, 5.06, -10.55)
    c.rect("nsd", 0.40, -10.85, 4.40, -10.55)
    c.rect("nsc", 0.47, -10.78, 4.33, -10.62)
    c.rect("nwell", 0.09, -11.09, 4.64, ptop + 0.31)
    via1(c, 0.195, -10.70, "y")
    via1(c, 4.96, -10.70, "y")
    for r in rp:
        x = r["cut"]
        bottom = -10.55 if r["net"] == "VDD" else ptop - 0.53
        c.rect("m1", x, bottom, x + 0.16, ptop - 0.02)
    for r in rn + rn2:
        if r["cut"] is not None:
            top = -7.30 if r["net"] == "VSS" else ntop + 0.58
            c.rect("m1", r["cut"], ntop + 0.02, r["cut"] + 0.16, top)

    # outputs up to the driver gates on metal2
    x_web, x_pg, x_db = (rp[i]["cut"] + 0.08 for i in (0, 2, 4))
    c.rect("m1", x_pg - 0.1, ntop + 0.2, rn[3]["cut"] + 0.16, ntop + 0.36)
    for x, net in ((x_web, "WEB"), (x_pg, "PG"), (x_db, "DB")):
        xp, yp = pads[net]
        c.rect("m2", x - 0.1, ptop - 0.25, x + 0.1, yp)
        via1(c, x, ptop - 0.25, "y")
        via1(c, x, yp, "x")
        half = 0.155 if abs(x - xp) < 0.6 else 0.08
        c.rect("m1", min(x, xp), yp - half, max(x, xp), yp + half)
    via1(c, x_web, ntop + 0.28, "y")
    via1(c, x_pg, ntop + 0.28, "y")
    via1(c, x_db, ntop + 0.25, "y")
    # WE to the pull-down gates, and the input lines
    c.rect("m2", x_we - 0.1, y_we, x_we + 0.1, pads["WE"][1])
    via1(c, x_we, y_we, "x")
    via1(c, x_we, pads["WE"][1], "x")
    c.rect("m1", x_we, pads["WE"][1] - 0.155, pads["WE"][0], pads["WE"][1] + 0.155)
    via2(c, x_we, y_we)
    line(c, "WE", y_we)
    via1(c, x_d, y_d, "x")
    via2(c, x_d, y_d)
    c.rect("m2", x_d - 0.2, y_d - 0.18, x_d + 0.2, y_d + 0.18)
    line(c, "D", y_d)


def sense(c):
    # skewed inverter: MPSE in two fingers, MPS, and MNS beside MNSR
    bottom_p = -13.20
    pull_up = [("SP", True, None), ("SEN_B", 2.0, 0.25), ("VDD", -1.4, None), ("SEN_B", 2.0, 0.25),
               ("SP", True, None), ("BL", 1.5, 0.2), ("SB", True, None)]
    rp, gp = chain(c, "p", 0.40, bottom_p, pull_up, up=True)
    ntop = bottom_p - 1.25
    pull_down = [("VSS", True, None), ("BL", 0.15, 1.0), ("SB", True, None), ("SEN_B", 0.15, 0.13),
                 ("VSS", True, None)]
    rn, gn = chain(c, "n", gp[2]["x1"] - 1.37, ntop, pull_down, up=False)

    # keeper MPKE and MPK along y: VDD, SEN_B, KP, SB, BL
    ktop, kx = bottom_p + 2.0, 3.00
    c.rect("pdiff", kx, ktop - 0.82, kx + 0.30, ktop)
    c.rect("pdiff", kx, ktop - 1.96, kx + 0.15, ktop - 0.82)
    c.rect("pdiff", kx, ktop - 2.26, kx + 0.30, ktop - 1.96)
    c.rect("poly", kx - 0.18, ktop - 0.59, kx + 0.48, ktop - 0.34)
    c.rect("pfet", kx, ktop - 0.59, kx + 0.30, ktop - 0.34)
    c.rect("poly", kx - 0.18, ktop - 1.89, kx + 0.33, ktop - 0.89)
    c.rect("pfet", kx, ktop - 1.89, kx + 0.15, ktop - 0.89)
    cut(c, "pdc", kx + 0.07, ktop - 0.23)
    cut(c, "pdc", kx + 0.07, ktop - 2.19)
    c.rect("nwell", 0.09, bottom_p - 0.31, kx + 0.61, -11.09)
    c.rect("nwell", kx - 0.31, ktop - 2.57, kx + 0.61, bottom_p)

    # supplies and the SP node
    for r in rp:
        x = r["cut"]
        if r["net"] == "VDD":
            c.rect("m1", x, bottom_p + 0.45, x + 0.16, -10.55)
        elif r["net"] == "SP":
            c.rect("m1", x, bottom_p - 0.20, x + 0.16, bottom_p + 1.98)
        else:
            c.rect("m1", x, ntop - 0.28, x + 0.19, bottom_p + 1.48)
    c.rect("m1", kx + 0.07, ktop - 0.28, kx + 0.23, -10.55)
    sp = [r for r in rp if r["net"] == "SP"]
    c.rect("m1", sp[0]["cut"], bottom_p - 0.20, sp[1]["cut"] + 0.16, bottom_p - 0.02)
    rail = ntop - 0.63
    c.rect("psd", 0.40, rail - 0.30, 4.40, rail)
    c.rect("psc", 0.47, rail - 0.23, 4.33, rail - 0.07)
    c.rect("m1", 0.10, rail - 0.30, 4.90, rail)
    for r in rn:
        if r["net"] == "VSS":
            c.rect("m1", r["cut"], rail - 0.1, r["cut"] + 0.16, ntop - 0.02)
    via1(c, 4.545, rail - 0.15, "y")

    # SEN_B: finger bar, pull-down gate and keeper gate, each up to metal3
    y_sen = bottom_p - 0.55
    c.rect("poly", gp[0]["x0"], bottom_p - 0.70, gp[1]["x1"], bottom_p - 0.18)
    gate_to_metal3(c, (gp[0]["x1"] + gp[1]["x0"]) / 2, y_sen)
    g = gn[1]
    c.rect("poly", g["x0"], ntop + 0.18, g["x0"] + 0.31, ntop + 0.48)
    x = g["x0"] + 0.16
    cut(c, "pc", x - 0.08, ntop + 0.25)
    c.rect("m1", x - 0.08, ntop + 0.20, x + 0.08, bottom_p - 0.40)
    via1(c, x, y_sen, "y")
    via2(c, x, y_sen)
    c.rect("m2", x - 0.2, y_sen - 0.18, x + 0.2, y_sen + 0.18)
    c.rect("poly", kx + 0.48, ktop - 0.64, kx + 0.78, ktop - 0.34)
    cut(c, "pc", kx + 0.55, ktop - 0.57)
    c.rect("m1", kx + 0.50, ktop - 0.66, kx + 0.76, ktop - 0.26)
    c.rect("m2", kx + 0.53, bottom_p - 0.60, kx + 0.73, ktop - 0.45)
    via1(c, kx + 0.63, ktop - 0.45, "y")
    via2(c, kx + 0.63, y_sen)
    line(c, "SEN_B", y_sen)

    # BL: gate column of MPS and MNS, keeper drain, both to the bitline track
    g = gp[2]
    c.rect("poly", g["x0"], ntop + 0.18, g["x1"], bottom_p - 0.18)
    c.rect("poly", g["x0"] - 0.20, bottom_p - 1.12, g["x1"], bottom_p - 0.82)
    x = g["x0"] - 0.05
    cut(c, "pc", x - 0.08, bottom_p - 1.05)
    c.rect("m1", 0.56, bottom_p - 1.06, x + 0.13, bottom_p - 0.88)
    via1(c, 0.66, bottom_p - 0.97, "y")
    c.rect("m2", 0.56, bottom_p - 1.07, 0.76, -3.10)
    c.rect("m1", kx + 0.07, ktop - 2.24, kx + 0.23, bottom_p + 0.10)
    via1(c, kx + 0.15, bottom_p + 0.10, "y")
    c.rect("m2", 0.56, bottom_p, kx + 0.25, bottom_p + 0.20)

    # SB: keeper gate, then down to the latch on metal2
    c.rect("poly", kx + 0.33, ktop - 1.60, kx + 0.63, ktop - 1.30)
    cut(c, "pc", kx + 0.40, ktop - 1.53)
    sb = [r for r in rp if r["net"] == "SB"][0]
    c.rect("m1", sb["cut"], ktop - 1.53, kx + 0.61, ktop - 1.37)
    x_sb, y_sb = 2.78, ntop - 0.15
    via1(c, sb["cut"] + 0.095, y_sb, "y")
    c.rect("m2", sb["cut"] - 0.01, ntop - 0.295, x_sb + 0.1, ntop - 0.05)
    return rail - 0.30, x_sb, y_sb


def latch(c, top, x_sb, y_sb):
    # clocked inverter SB to X while STROBE is high, feedback XB to X while it is low
    ntop = top - 0.63
    pull_up = [("VDD", True, None), ("XB", 0.15, 0.2), ("P2", False, None), ("STROBE", 0.15, 0.2),
               ("X", True, 0.85), ("STB", 0.45, 0.2), ("P1", False, None), ("SB", 0.45, 0.2),
               ("VDD", True, None), ("STROBE", 0.3, 0.13), ("STB", True, None)]
    pull_down = [("VSS", True, None), ("XB", 0.15, 0.13), ("N2", False, 0.30), ("STB", 0.15, 0.13),
                 ("X", True, 0.92), ("STROBE", 0.3, 0.13), ("N1", False, 0.30), ("SB", 0.3, 0.13),
                 ("VSS", True, 0.48), ("STROBE", 0.15, 0.13), ("STB", True, None)]
    rn, gn = chain(c, "n", 0.40, ntop, pull_down, up=True)
    level_stb, level_sb, level_strobe = ntop - 0.53, ntop - 1.01, ntop - 1.49
    ptop = ntop - 1.82
    rp, gp = chain(c, "p", 0.40, ptop, pull_up, up=False)
    c.rect("nwell", 0.09, ptop - 1.40, 4.30, ptop + 0.31)

    # run columns 1, 4 and 5 straight through, split 2 and 3, and jog the STROBE part of 3 left
    for i in (0, 3, 4):
        c.rect("poly", gn[i]["x0"], ptop, gn[i]["x1"], ntop)
    c.rect("poly", gp[1]["x0"], ptop, gp[1]["x1"], level_strobe + 0.15)
    c.rect("poly", gn[1]["x0"], level_stb - 0.15, gn[1]["x1"], ntop)
    c.rect("poly", gp[2]["x0"], ptop, gp[2]["x1"], level_stb + 0.15)
    jog = 1.74
    c.rect("poly", jog, ntop - 0.20, gn[2]["x1"], ntop - 0.07)
    c.rect("poly", gn[2]["x0"], ntop - 0.20, gn[2]["x1"], ntop)
    c.rect("poly", jog, level_strobe, jog + 0.13, ntop - 0.07)
    contacts = {}
    for name, xc, yc in (("strobe_p", (gp[1]["x0"] + gp[1]["x1"]) / 2, level_strobe),
                         ("strobe_n", jog + 0.065, level_strobe),
                         ("strobe", gn[4]["x0"] - 0.05, level_strobe),
                         ("stb_n", (gn[1]["x0"] + gn[1]["x1"]) / 2, level_stb),
                         ("stb_p", (gp[2]["x0"] + gp[2]["x1"]) / 2, level_stb),
                         ("sb", (gp[3]["x0"] + gp[3]["x1"]) / 2, level_sb)):
        gate_contact(c, xc, yc)
        contacts[name] = xc

    # STROBE wire and input line
    c.rect("m1", contacts["strobe_p"] - 0.08, level_strobe - 0.08, contacts["strobe"] + 0.08, level_strobe + 0.08)
    for name in ("strobe_p", "strobe_n", "strobe"):
        c.rect("m1", contacts[name] - 0.08, level_strobe - 0.13, contacts[name] + 0.08, level_strobe + 0.13)
    x = 2.25
    via1(c, x, level_strobe, "x")
    via2(c, x, level_strobe)
    c.rect("m2", x - 0.2, level_strobe - 0.18, x + 0.2, level_strobe + 0.18)
    line(c, "STROBE", level_strobe)
    # STB: inverter drains at the right end, wire to the split gates
    stb_p = [r for r in rp if r["net"] == "STB"][0]["cut"]
    stb_n = [r for r in rn if r["net"] == "STB"][0]["cut"]
    c.rect("m1", min(stb_p, stb_n), ptop - 0.43, max(stb_p, stb_n) + 0.16, ntop + 0.28)
    c.rect("m1", contacts["stb_n"] - 0.08, level_stb - 0.08, stb_p, level_stb + 0.08)
    for name in ("stb_n", "stb_p"):
        c.rect("m1", contacts[name] - 0.08, level_stb - 0.13, contacts[name] + 0.08, level_stb + 0.13)
    # SB from the sense stage
    x = contacts["sb"]
    c.rect("m1", x - 0.13, level_sb - 0.18, x + 0.13, level_sb + 0.18)
    via1(c, x, level_sb, "y")
    c.rect("m2", x_sb - 0.1, level_sb, x_sb + 0.1, y_sb)
    c.rect("m2", min(x_sb, x) - 0.1, level_sb - 0.1, max(x_sb, x) + 0.1, level_sb + 0.1)
    # XB into column 1 from the output stage
    c.rect("poly", 0.455, level_sb - 0.15, gn[0]["x1"], level_sb + 0.15)
    cut(c, "pc", 0.525, level_sb - 0.08)
    c.rect("m1", 0.45, level_sb - 0.18, 0.76, level_sb + 0.18)
    via1(c, 0.535, level_sb, "y")
    # X: both drains on metal2
    xp = [r for r in rp if r["net"] == "X"][0]["cut"] + 0.08
    xn = [r for r in rn if r["net"] == "X"][0]["cut"] + 0.08
    c.rect("m1", xp - 0.13, ptop - 0.43, xp + 0.13, ptop - 0.02)
    c.rect("m1", xn - 0.13, ntop - 0.05, xn + 0.13, ntop + 0.33)
    via1(c, xp, ptop - 0.22, "y")
    via1(c, xn, ntop + 0.15, "y")
    c.rect("m2", min(xp, xn) - 0.105, ptop - 0.22, max(xp, xn) + 0.105, ntop + 0.15)

    # supplies
    rail = ptop - 0.78
    c.rect("m1", 0.10, rail - 0.30, 5.06, rail)
    c.rect("nsd", 0.40, rail - 0.30, 4.00, rail)
    c.rect("nsc", 0.47, rail - 0.23, 3.93, rail - 0.07)
    via1(c, 4.96, rail - 0.15, "y")
    for r in rp:
        if r["net"] == "VDD":
            c.rect("m1", r["cut"], rail - 0.1, r["cut"] + 0.16, ptop - 0.02)
    for r in rn:
        if r["net"] == "VSS":
            c.rect("m1", r["cut"], ntop + 0.02, r["cut"] + 0.16, top + 0.1)
    return rail - 0.30, xp, xn, ptop - 0.22


def output(c, top, xp, xn, y_x):
    # X to XB inverter and the Q buffer
    ptop_base = top - 0.33 - 1.2
    pull_up = [("XB", True, None), ("X", 0.3, 0.13), ("VDD", True, None), ("XB", 1.2, 0.2), ("Q", True, None)]
    pull_down = [("XB", True, None), ("X", 0.15, 0.13), ("VSS", True, 0.41), ("XB", 0.4, 0.13), ("Q", True, None)]
    rp, gp = chain(c, "p", 0.40, ptop_base, pull_up, up=True)
    level_x, level_xb = ptop_base - 0.33, ptop_base - 0.81
    ntop = ptop_base - 1.14
    rn, gn = chain(c, "n", 0.37, ntop, pull_down, up=False)
    c.rect("nwell", 0.09, ptop_base - 0.31, 4.30, top)
    for g in gn:
        c.rect("poly", g["x0"], ntop, g["x1"], ptop_base)

    # X from the latch into the inverter gate
    g = gn[0]
    c.rect("poly", g["x0"], level_x - 0.15, g["x0"] + 0.30, level_x + 0.15)
    cut(c, "pc", g["x0"] + 0.07, level_x - 0.08)
    x = 1.15
    c.rect("m1", g["x0"] + 0.07, level_x - 0.13, x + 0.145, level_x + 0.13)
    via1(c, x, level_x, "x")
    c.rect("m2", min(xp, xn) - 0.105, y_x - 0.145, max(xp, xn) + 0.105, y_x + 0.145)
    xm = (xp + xn) / 2
    c.rect("m2", xm - 0.14, top + 0.10, xm + 0.14, y_x)
    c.rect("m2", x - 0.1, top + 0.10, xm + 0.14, top + 0.30)
    c.rect("m2", x - 0.1, level_x, x + 0.1, top + 0.30)
    # XB: drains, buffer gate, and up to the latch feedback
    x = min(r["cut"] for r in (rp[0], rn[0]))
    c.rect("m1", x, ntop - 0.28, x + 0.19, ptop_base + 0.28)
    g = gn[1]
    c.rect("poly", g["x0"] - 0.23, level_xb - 0.15, g["x0"] + 0.07, level_xb + 0.15)
    cut(c, "pc", g["x0"] - 0.16, level_xb - 0.08)
    c.rect("m1", x, level_xb - 0.08, g["x0"], level_xb + 0.08)
    c.rect("m1", g["x0"] - 0.16, level_xb - 0.13, g["x0"], level_xb + 0.13)
    via1(c, 0.535, level_xb, "y")
    c.rect("m2", 0.435, level_xb, 0.635, top + 2.0)
    # Q: both drains, down to the port on metal2
    x0 = min(r["cut"] for r in (rp[-1], rn[-1]))
    x1 = max(r["cut"] for r in (rp[-1], rn[-1])) + 0.16
    c.rect("m1", x0, ntop - 0.38, x1, ptop_base + 1.18)

    # supplies
    c.rect("m1", rp[1]["cut"], ptop_base + 0.02, rp[1]["cut"] + 0.16, top + 0.1)
    rail = ntop - 0.73
    c.rect("psd", 0.40, rail - 0.30, 4.00, rail)
    c.rect("psc", 0.47, rail - 0.23, 3.93, rail - 0.07)
    c.rect("m1", 0.10, rail - 0.30, 4.80, rail)
    via1(c, 4.545, rail - 0.15, "y")
    c.rect("m1", rn[1]["cut"], rail - 0.1, rn[1]["cut"] + 0.16, ntop - 0.02)
    xq = (x0 + x1) / 2
    via1(c, xq, ntop - 0.25, "y")
    bottom = rail - 0.70
    c.rect("m2", xq - 0.1, bottom, xq + 0.1, ntop - 0.25)
    c.label("Q", "m2", xq - 0.1, bottom, xq + 0.1, bottom + 0.2)
    return bottom


def column():
    c = Canvas()
    # step the cell along the bitline, every other one mirrored so neighbours share their edge contacts
    for row in range(ROWS):
        mirror = row % 2 == 1
        c.place(0.0, (row + mirror) * PITCH, mirror)
        bitcell(c)
        for name, y in (("WWLB", 0.24), ("RWL", 0.75), ("WWL", 1.26)):
            c.label(f"{name}{row}", "m3", 0.0, y - 0.1, 0.2, y + 0.1)
    c.place(0.0, ROWS * PITCH, True)
    ties(c)
    c.place(0.0, 0.0)
    ties(c)

    # periphery below the array
    logic(c, driver(c))
    top, x_sb, y_sb = sense(c)
    top, xp, xn, y_x = latch(c, top, x_sb, y_sb)
    bottom = output(c, top, xp, xn, y_x)

    # VDD spine on the left down to the logic row and on the right below it, VSS spine on the right
    c.rect("m2", 0.05, -10.85, 0.34, -1.00)
    c.rect("m2", 4.86, bottom, 5.06, -10.55)
    c.rect("m2", 4.45, bottom, 4.65, -0.80)
    c.rect("m2", 4.45, -1.00, 4.72, -0.80)
    c.label("VDD", "m2", 4.86, bottom, 5.06, bottom + 0.2)
    c.label("VSS", "m2", 4.45, bottom, 4.65, bottom + 0.2)
    return c


def fix_dates(path):
    # Magic stamps the library and cell records with the time of writing; pin them for a repeatable file
    data = bytearray(path.read_bytes())
    fixed = bytes.fromhex("07d000010001000000000000" * 2)
    position = 0
    while position + 4 <= len(data):
        length, kind = int.from_bytes(data[position:position + 2], "big"), data[position + 2]
        if length < 4:
            break
        if kind in (0x01, 0x05) and length == 28:
            data[position + 4:position + 28] = fixed
        position += length
    path.write_bytes(bytes(data))


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "column"
    out.mkdir(parents=True, exist_ok=True)
    script = out / "column.tcl"
    script.write_text(column().magic("column", out.resolve() / "column.gds"))
    print(f"wrote {script}")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(script)],
                         cwd=out, capture_output=True, text=True)
    gds = out / "column.gds"
    if run.returncode != 0 or not gds.exists():
        sys.stderr.write(run.stdout + run.stderr)
        sys.exit(f"magic failed to write {gds}")
    fix_dates(gds)
    print(f"wrote {gds}")


if __name__ == "__main__":
    main()
