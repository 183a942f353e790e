#!/usr/bin/env python3
# Column layout picture
#
# Run it with a Python that has the klayout module ($PYTHON_EXE).

import os
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# hide implant and marker layers that Magic writes over the whole cell
HIDDEN = {(14, 0), (40, 0), (189, 4)}


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/column/column.gds"
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build/column/column_layout.png"
    if not gds.is_file():
        sys.exit(f"no layout at {gds}")
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(LAYER_PROPERTIES)
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(kdb.DVector(0.5, 0.5)))
    height = 1600
    width = round(height * (box.width() + 1.0) / (box.height() + 1.0))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"wrote {png} ({png.stat().st_size // 1024} kB, {width} x {height} px)")


if __name__ == "__main__":
    main()
