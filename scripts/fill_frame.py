#!/usr/bin/env python3
"""Seal frame for the kit's filler"""

import argparse
import sys

import klayout.db as db

SEAL = (39, 0)
FILL_DATATYPE = 22
FRAME_UM = 1.0


class FrameError(Exception):
    pass


def load(path):
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise FrameError(f"{path} has {len(tops)} top cells")
    return layout, tops[0]


def shapes_on(layout, top, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return 0
    return sum(1 for _ in top.begin_shapes_rec(index))


def fill_counts(layout, top):
    counts = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == FILL_DATATYPE:
            counts[info.layer] = sum(1 for _ in top.begin_shapes_rec(index))
    return counts


def frame(source, target):
    layout, top = load(source)
    if shapes_on(layout, top, *SEAL):
        raise FrameError(f"{source} already holds EdgeSeal shapes")

    # Ring the block just outside its bounding box, so that the hole is the block
    box = top.bbox()
    width = int(round(FRAME_UM / layout.dbu))
    ring = db.Region(box.enlarged(width, width)) - db.Region(box)
    top.shapes(layout.layer(*SEAL)).insert(ring)
    layout.write(str(target))
    print(f"framed {top.name}, {box.to_dtype(layout.dbu)} um, in {target}")


def strip(filled, target, reference):
    layout, top = load(filled)
    original, original_top = load(reference)
    if top.name != original_top.name:
        raise FrameError(f"{filled} has top cell {top.name}, not {original_top.name}")

    # Take the frame out again and check that the fill stayed inside the block
    index = layout.find_layer(*SEAL)
    if index is None:
        raise FrameError(f"no EdgeSeal frame in {filled}")
    layout.delete_layer(index)
    if top.bbox() != original_top.bbox():
        raise FrameError(f"the filled block spans {top.bbox()}, the routed one {original_top.bbox()}")
    layout.write(str(target))

    before = fill_counts(original, original_top)
    after = fill_counts(layout, top)
    for layer in sorted(set(before) | set(after)):
        print(f"fill {layer}/{FILL_DATATYPE} before {before.get(layer, 0)} after {after.get(layer, 0)}")
    print(f"wrote {target}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=["frame", "strip"])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("reference", nargs="?", help="unfilled GDS, for strip")
    args = parser.parse_args()
    try:
        if args.step == "frame":
            frame(args.source, args.target)
        else:
            if not args.reference:
                raise FrameError("strip needs the unfilled GDS")
            strip(args.source, args.target, args.reference)
    except (FrameError, RuntimeError, OSError) as error:
        print(f"fill_frame failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
