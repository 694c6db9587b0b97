#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py               pictures of the drawn bitcell and tile
# ----------------------------------------------------------------------------
"""Render a GDS cell to PNG with the kit's layer colours.

Usage: python3 doc/plots/plot_layout.py GDS CELL OUTPUT.png [WIDTH_PIXELS]
Run with the Python that holds the klayout module ($PYTHON_EXE).
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# drawing layers only; implants and text would hide the devices
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)}


def render(gds, cell, output, width=800):
    properties = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not properties.exists():
        raise FileNotFoundError(f"no layer properties at {properties}")

    view = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell):
        raise ValueError(f"{gds} has no cell {cell}")
    view.cellview(index).cell = layout.cell(cell)
    view.load_layer_props(str(properties))
    view.max_hier()

    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    box = layout.cell(cell).dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(output), width, height)


def main():
    if len(sys.argv) not in (4, 5):
        sys.exit(__doc__)
    width = int(sys.argv[4]) if len(sys.argv) == 5 else 800
    render(Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3]), width)


if __name__ == "__main__":
    main()
