#!/usr/bin/env python3
"""Periphery leaf schematics

Types out cells/precharge.sch, write_driver.sch, sense.sch and replica.sch.
Edit the sizes here, not in the schematics. Sizes can be overridden for a
trial as key=value arguments after the output folder.
"""
import sys
from pathlib import Path

HEADER = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
FMT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'


def um(x):
    return f"{x:.3f}".rstrip("0").rstrip(".") + "u"


def pf(x):
    return f"{x:.4f}".rstrip("0").rstrip(".") + "p"


class Sch:
    def __init__(self, ports):
        self.lines = [HEADER.rstrip("\n"), "T {Typed out by scripts/sch_periphery.py} -400 -360 0 0 0.3 0.3 {}"]
        self.nlab = 0
        y = -300
        for i, (kind, name) in enumerate(ports):
            self.lines.append(f"C {{devices/{kind}.sym}} -400 {y + 30 * i} 0 0 {{name=p{i + 1} lab={name}}}")
        self.col = 0
        self.row = 0

    def lab(self, x, y, net, flip):
        self.nlab += 1
        rot = "0 1" if flip else "0 0"
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {rot} {{name=l{self.nlab} lab={net}}}")

    def place(self):
        x = self.col * 500
        y = self.row * 200
        self.row += 1
        if self.row == 6:
            self.row = 0
            self.col += 1
        return x, y

    def mos(self, kind, name, d, g, s, b, w, l, note, m=1, diff=None, sdiff=None, areas=None):
        """diff: diffusion length of the drain and source ends (um)."""
        x, y = self.place()
        dlen = diff if diff is not None else 0.34
        slen = sdiff if sdiff is not None else dlen
        ad = w * dlen
        as_ = w * slen
        pd = 2 * (w + dlen)
        ps = 2 * (w + slen)
        if areas:
            as_, ad, ps, pd = areas
        sym = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        self.lines.append(
            f"C {{sg13g2_pr/{sym}.sym}} {x} {y} 0 0 {{name={name}\nl={um(l)}\nw={um(w)}\nng=1\nm={m}\n"
            f"model={sym}\nspiceprefix=X\n{FMT}\n"
            f"as={pf(as_)} ad={pf(ad)} ps={um(ps)} pd={um(pd)}\n}}")
        self.lines.append(f"T {{{note}}} {x + 60} {y - 20} 0 0 0.2 0.2 {{}}")
        if kind == "n":
            top, bot = d, s
        else:
            top, bot = s, d
        self.lab(x + 20, y - 30, top, True)
        self.lab(x - 20, y, g, False)
        self.lab(x + 20, y + 30, bot, True)
        self.lab(x + 20, y, b, True)

    def cap(self, name, p, n, value, note):
        x, y = self.place()
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name}\nm=1\nvalue={value}}}")
        self.lines.append(f"T {{{note}}} {x + 40} {y - 20} 0 0 0.2 0.2 {{}}")
        self.lab(x, y - 30, p, True)
        self.lab(x, y + 30, n, True)

    def write(self, path):
        with open(path, "w") as f:
            f.write("\n".join(self.lines) + "\n")
        print(f"wrote {path}")


P = {}  # sizes, overridable from the command line as key=value
P.update(
    pre_w=4.0, pre_l=0.25,
    se_w=4.0, se_l=0.25, ke_w=0.3, ke_l=0.25,
    wd_pd=4.0, wd_pe=4.0, wd_pl=0.13, wd_nw=0.6, wd_nor=1.0, wd_nand=0.6, wd_ne=1.8, wd_nd=1.8,
    sa_pw=1.5, sa_pl=0.2, sa_nw=0.15, sa_nl=1.0,
    kp_w=0.15, kp_l=1.0,
    out_p=1.2, out_n=0.4,
    ra_w=0.2, rd_w=0.15, ax_w=0.45, ax_l=0.2, tap_m=195, tap_w=1.0,
)
for arg in sys.argv[2:]:
    key, value = arg.split("=")
    P[key] = float(value)
out = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parent.parent / "cells")
# bit cell read and write access drains, as drawn in the cell
RA_AREAS = (0.048, 0.048, 0.68, 0.68)
AX_AREAS = (0.108, 0.108, 0.93, 0.93)
RD_AREAS = (0.036, 0.036, 0.63, 0.63)


def precharge():
    s = Sch([("iopin", "BL"), ("ipin", "PRE_B"), ("iopin", "VDD")])
    s.mos("p", "MPRE", "BL", "PRE_B", "VDD", "VDD", P["pre_w"], P["pre_l"],
          "40 fF to 95% in 0.35 ns at ss 1.08 V, L 0.25 for idle leakage")
    s.write(f"{out}/precharge.sch")


def write_driver():
    s = Sch([("iopin", "BL"), ("ipin", "D"), ("ipin", "WE"), ("iopin", "VDD"), ("iopin", "VSS")])
    s.mos("p", "MPW", "WEB", "WE", "VDD", "VDD", 0.4, 0.13, "enable inverter, release edge only")
    s.mos("n", "MNW", "WEB", "WE", "VSS", "VSS", P["wd_nw"], 0.13, "enable inverter, turns the pull-up on fast")
    # pull-up gate NAND(D, WE): both output stacks are off while WE is low, whatever D
    s.mos("p", "MPGD", "PG", "D", "VDD", "VDD", 0.3, 0.13, "pull-up gate NAND, release edge only")
    s.mos("p", "MPGW", "PG", "WE", "VDD", "VDD", 0.3, 0.13, "pull-up gate NAND, release edge only")
    s.mos("n", "MNGW", "PG", "WE", "NG1", "VSS", P["wd_nand"], 0.13, "pull-up gate NAND, turns the pull-up on", sdiff=0.2)
    s.mos("n", "MNGD", "NG1", "D", "VSS", "VSS", P["wd_nand"], 0.13, "pull-up gate NAND, turns the pull-up on", diff=0.2)
    s.mos("p", "MPI", "DB", "D", "VDD", "VDD", 0.5, 0.13, "data inverter for the pull-down")
    s.mos("n", "MNI", "DB", "D", "VSS", "VSS", 0.3, 0.13, "data inverter for the pull-down")
    s.mos("p", "MPD", "PS", "PG", "VDD", "VDD", P["wd_pd"], 0.13, "pull-up: 1 within 10% in 0.5 ns", sdiff=0.34, diff=0.2)
    s.mos("p", "MPE", "BL", "WEB", "PS", "VDD", P["wd_pe"], P["wd_pl"], "pull-up enable, off in idle with MPD", sdiff=0.2)
    s.mos("n", "MNE", "BL", "WE", "NS", "VSS", P["wd_ne"], 0.13, "pull-down enable, stacked for low leakage", sdiff=0.2)
    s.mos("n", "MND", "NS", "DB", "VSS", "VSS", P["wd_nd"], 0.13, "pull-down: 0 within 10% in 0.5 ns", diff=0.2)
    s.write(f"{out}/write_driver.sch")


def skewed(s, bl, sb, en, sp, copy=False):
    s.mos("p", "MPSE", sp, en, "VDD", "VDD", P["se_w"], P["se_l"],
          "copy of the sense idle cut, on" if copy else "idle cut, wide: it is in the rising edge", diff=0.2)
    s.mos("p", "MPS", sb, bl, sp, "VDD", P["sa_pw"], P["sa_pl"], "strong pull-up: high trip point", sdiff=0.2)
    s.mos("n", "MNS", sb, bl, "VSS", "VSS", P["sa_nw"], P["sa_nl"], "weak long pull-down: high trip point")
    s.mos("n", "MNSR", sb, "VSS" if copy else en, "VSS", "VSS", 0.15, 0.13,
          "copy of the sense idle hold, off" if copy else "holds the output low while idle")


def sense():
    s = Sch([("iopin", "BL"), ("ipin", "STROBE"), ("ipin", "SEN_B"), ("opin", "Q"), ("iopin", "VDD"), ("iopin", "VSS")])
    skewed(s, "BL", "SB", "SEN_B", "SP")
    s.mos("p", "MPKE", "KP", "SEN_B", "VDD", "VDD", P["ke_w"], P["ke_l"], "keeper idle cut, L 0.25 for leakage", diff=0.2)
    s.mos("p", "MPK", "BL", "SB", "KP", "VDD", P["kp_w"], P["kp_l"], "half-keeper: weak, long channel", sdiff=0.2)
    s.mos("p", "MPT", "STB", "STROBE", "VDD", "VDD", 0.3, 0.13, "strobe inverter")
    s.mos("n", "MNT", "STB", "STROBE", "VSS", "VSS", 0.15, 0.13, "strobe inverter")
    s.mos("p", "MP1A", "P1", "SB", "VDD", "VDD", 0.45, 0.2, "input clocked inverter, L 0.2 for leakage", diff=0.2)
    s.mos("p", "MP1B", "X", "STB", "P1", "VDD", 0.45, 0.2, "open while STROBE is high", sdiff=0.2)
    s.mos("n", "MN1B", "X", "STROBE", "N1", "VSS", 0.3, 0.13, "open while STROBE is high", sdiff=0.2)
    s.mos("n", "MN1A", "N1", "SB", "VSS", "VSS", 0.3, 0.13, "input clocked inverter", diff=0.2)
    s.mos("p", "MPF", "XB", "X", "VDD", "VDD", 0.3, 0.13, "latch inverter")
    s.mos("n", "MNF", "XB", "X", "VSS", "VSS", 0.15, 0.13, "latch inverter")
    s.mos("p", "MP2A", "P2", "XB", "VDD", "VDD", 0.15, 0.2, "feedback, L 0.2 for leakage", diff=0.2)
    s.mos("p", "MP2B", "X", "STROBE", "P2", "VDD", 0.15, 0.2, "holds while STROBE is low", sdiff=0.2)
    s.mos("n", "MN2B", "X", "STB", "N2", "VSS", 0.15, 0.13, "holds while STROBE is low", sdiff=0.2)
    s.mos("n", "MN2A", "N2", "XB", "VSS", "VSS", 0.15, 0.13, "feedback, minimum", diff=0.2)
    s.mos("p", "MPO", "Q", "XB", "VDD", "VDD", P["out_p"], 0.2, "output: buffer input and 10 fF, L 0.2 for leakage")
    s.mos("n", "MNO", "Q", "XB", "VSS", "VSS", P["out_n"], 0.13, "output: buffer input and 10 fF")
    s.write(f"{out}/sense.sch")


def replica():
    s = Sch([("ipin", "RWL_EN"), ("ipin", "PRE_B"), ("ipin", "SPEED_L"), ("opin", "DONE"),
             ("iopin", "VDD"), ("iopin", "VSS")])
    # word-line driver copy
    s.mos("p", "MPNA", "RN", "RWL_EN", "VDD", "VDD", 0.6, 0.13, "row driver RWL NAND2 copy")
    s.mos("p", "MPNB", "RN", "VDD", "VDD", "VDD", 0.6, 0.13, "select input held off")
    s.mos("n", "MNNA", "RN", "RWL_EN", "NN", "VSS", 1.0, 0.13, "row driver RWL NAND2 copy",
          areas=(0.2, 0.34, 2.4, 2.68))
    s.mos("n", "MNNB", "NN", "VDD", "VSS", "VSS", 1.0, 0.13, "select input held on",
          areas=(0.34, 0.2, 2.68, 2.4))
    s.mos("p", "MPWL", "RWL", "RN", "VDD", "VDD", 2.0, 0.25, "same as the row driver RWL stage")
    s.mos("n", "MNWL", "RWL", "RN", "VSS", "VSS", 0.75, 0.13, "same as the row driver RWL stage")
    s.mos("n", "MNWLD", "VSS", "RWL", "VSS", "VSS", P["ra_w"], 0.13, "gates of the 12 other cells of a row",
          m=12, areas=RA_AREAS)
    s.cap("CWL", "RWL", "VSS", "3f", "word-line wire, estimate")
    # replica cells
    for k in range(4):
        s.mos("n", f"MRA{k}", "RBL", "RWL", f"NR{k}", "VSS", P["ra_w"], 0.13, "bit cell read access copy",
              areas=RA_AREAS)
        s.mos("n", f"MRD{k}", f"NR{k}", "VDD", "VSS", "VSS", P["rd_w"], 0.13, "bit cell read driver copy, on",
              areas=RD_AREAS)
    # load of four bitlines
    s.mos("n", "MDRA", "RBL", "VSS", "RBL", "VSS", P["ra_w"], 0.13, "60 read-access drains, half area each side",
          m=60, areas=tuple(x / 2 for x in RA_AREAS))
    s.mos("n", "MDAX", "RBL", "VSS", "RBL", "VSS", P["ax_w"], P["ax_l"], "64 write-access drains, half area each side",
          m=64, areas=tuple(x / 2 for x in AX_AREAS))
    s.mos("n", "MDWN", "RBL", "VSS", "RBL", "VSS", P["wd_ne"], 0.13, "4 write driver pull-down drains", m=4, diff=0.1)
    s.mos("p", "MDWP", "RBL", "VDD", "RBL", "VDD", P["wd_pe"], P["wd_pl"], "4 write driver pull-up drains", m=4, diff=0.1)
    s.mos("p", "MDSP", "VDD", "RBL", "VDD", "VDD", P["sa_pw"], P["sa_pl"], "3 more sense input gates", m=3)
    s.mos("n", "MDSN", "VSS", "RBL", "VSS", "VSS", P["sa_nw"], P["sa_nl"], "3 more sense input gates", m=3)
    s.cap("CBL", "RBL", "VSS", "40f", "four bitlines of Metal2, estimate")
    s.mos("p", "MPRE", "RBL", "PRE_B", "VDD", "VDD", 4 * P["pre_w"], P["pre_l"], "four column precharges")
    # detector
    skewed(s, "RBL", "RSB", "VSS", "RSP", copy=True)
    s.mos("p", "MPKE", "RKP", "VSS", "VDD", "VDD", P["ke_w"], P["ke_l"], "four keeper cuts, on", m=4, diff=0.2)
    s.mos("p", "MPK", "RBL", "RSB", "RKP", "VDD", P["kp_w"], P["kp_l"], "four half-keepers", m=4, sdiff=0.2)
    s.mos("p", "MPB1", "RS", "RSB", "VDD", "VDD", 0.6, 0.13, "DONE buffer")
    s.mos("n", "MNB1", "RS", "RSB", "VSS", "VSS", 0.3, 0.13, "DONE buffer")
    s.mos("p", "MPB2", "DONE", "RS", "VDD", "VDD", 1.2, 0.13, "DONE buffer, drives a kit cell input")
    s.mos("n", "MNB2", "DONE", "RS", "VSS", "VSS", 0.6, 0.13, "DONE buffer, drives a kit cell input")
    # SPEED tap
    s.mos("p", "MPSI", "ECO", "SPEED_L", "VDD", "VDD", 0.3, 0.13, "tap select inverter")
    s.mos("n", "MNSI", "ECO", "SPEED_L", "VSS", "VSS", 0.15, 0.13, "tap select inverter")
    s.mos("n", "MNTS", "RBL", "ECO", "TAP", "VSS", 1.0, 0.13, "tap switch, on in economy mode")
    s.mos("p", "MPTS", "RBL", "SPEED_L", "TAP", "VDD", 1.0, 0.13, "tap switch, on in economy mode")
    s.mos("n", "MTAP", "TAP", "VSS", "TAP", "VSS", P["tap_w"], 0.13,
          "economy tap: source on drain, no leakage", m=int(P["tap_m"]))
    s.mos("p", "MPRT", "TAP", "PRE_B", "VDD", "VDD", 1.0, 0.13, "tap precharge, also in fast mode")
    s.write(f"{out}/replica.sch")


precharge()
write_driver()
sense()
replica()
