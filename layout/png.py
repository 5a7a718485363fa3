#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# png.py : layout picture for the datasheet
# ---------------------------------------------------------------------------
"""Usage: $PYTHON_EXE layout/png.py build/layout/core.gds doc/plots/layout.png"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# drawn layers shown, kit numbers, dither 2 is a light stipple and 1 hollow
LAYERS = {
    "Activ":     (1, 0,   "#40c040", 2),
    "GatPoly":   (5, 0,   "#f06060", 2),
    "Metal1":    (8, 0,   "#3050ff", 2),
    "Metal2":    (10, 0,  "#e0a000", 2),
    "Metal3":    (30, 0,  "#20b050", 2),
    "Metal4":    (50, 0,  "#c040c0", 2),
    "Metal5":    (67, 0,  "#00b0b0", 2),
    "MIM":       (36, 0,  "#006060", 1),
    "TopMetal1": (126, 0, "#d03030", 1),
    "TopMetal2": (134, 0, "#404040", 1),
}


def main(gds, png, cell=os.environ.get("LAYOUT_CELL", "core"), width=900):
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if top is None or top.bbox().empty():
        raise SystemExit(f"png: {gds} has no cell {cell} with shapes")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.select_cell(top.cell_index(), index)
    for name, (layer, datatype, color, dither) in LAYERS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = dither
        props.width = 1 if dither == 2 else 2
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = int(width * box.height() / box.width())
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(png, width, height)
    print(f"png: {png}, {box.width():.1f} um by {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
