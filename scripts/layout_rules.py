#!/usr/bin/env python3
# Latch-up tie distance and wide-metal spacing on a GDS layout
#
# Run it with a Python that has the klayout module ($PYTHON_EXE).
# Layer numbers: metals as in the kit's EDI stream layer mapping table for SG13,
# front-end layers as in the layer list of the kit's KLayout technology for SG13G2.

import math
import sys
from pathlib import Path

import klayout.db as kdb

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_DISTANCE = 20.0

# (rule, layer, a line wider than this, needs this space beside it, over a parallel run above this), um
SPACING = [("M1.e", "Metal1", 0.30, 0.22, 1.0), ("M1.f", "Metal1", 10.0, 0.60, 10.0)]
for number in range(2, 6):
    SPACING += [(f"M{number}.e", f"Metal{number}", 0.39, 0.24, 1.0),
                (f"M{number}.f", f"Metal{number}", 10.0, 0.60, 10.0)]
SPACING += [("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0)]


def load(path):
    layout = kdb.Layout()
    layout.read(str(path))
    tops = [cell for cell in layout.top_cells() if not cell.bbox().empty()]
    if len(tops) != 1:
        raise RuntimeError(f"expected one top cell with shapes, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(kdb.LayerInfo(*layer))
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def disc(radius, dbu, sides=64):
    # inscribed polygon, so a point it reaches is never farther than the radius
    r = radius / dbu
    points = [kdb.Point(round(r * math.cos(2 * math.pi * k / sides)), round(r * math.sin(2 * math.pi * k / sides)))
              for k in range(sides)]
    return kdb.Polygon(points)


def latchup(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)
    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged().interacting(cont)
    reach = ties.minkowski_sum(disc(TIE_DISTANCE, layout.dbu)).merged() if not ties.is_empty() else kdb.Region()
    far = (nplus - reach).merged()
    return far.count(), nplus.area() * layout.dbu ** 2, ties.count()


def wide_spacing(layout, top, layer, width, space, run):
    metal = region(layout, top, METALS[layer])
    half = round(width / 2 / layout.dbu)
    # opening by half the width keeps only the parts wider than the width
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0
    pairs = metal.space_check(round(space / layout.dbu), False, kdb.Region.Euclidian, None,
                              round(run / layout.dbu) + 1, None)
    count = 0
    for pair in pairs.each():
        if not kdb.Region(pair.polygon(0)).interacting(wide).is_empty():
            count += 1
    return count


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "build/column/column.gds"
    print(f"checking {path}")
    if not path.is_file():
        print(f"FAIL: no layout at {path}")
        return 2
    try:
        layout, top = load(path)
    except RuntimeError as error:
        print(f"FAIL: cannot read {path}: {error}")
        return 2
    print(f"top cell {top.name}, {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")

    failures = 0
    far, area, ties = latchup(layout, top)
    print(f"LU.b    N+ parts farther than {TIE_DISTANCE:g} um from a substrate tie: {far}"
          f" ({area:.1f} um2 of N+ outside n-well, {ties} ties)")
    failures += far
    for rule, layer, width, space, run in SPACING:
        count = wide_spacing(layout, top, layer, width, space, run)
        print(f"{rule:7} {layer} space under {space:g} um beside a line wider than {width:g} um"
              f" over a run above {run:g} um: {count}")
        failures += count
    print("PASS" if failures == 0 else f"FAIL: {failures} violations")
    return 0 if failures == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
