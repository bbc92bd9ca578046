#!/usr/bin/env python3
"""Renders the array and one bit cell from build/gds/dahwell_array.gds (make layout-plots)."""
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYER_COLOURS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# The implants and the thick-oxide marker cover everything and hide the devices.
HIDDEN = {(94, 20), (93, 44), (75, 20), (95, 20)}


def render(gds, png, box_um, size):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    if LAYER_COLOURS.exists():
        view.load_layer_props(str(LAYER_COLOURS))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        if (props.source_layer, props.source_datatype) in HIDDEN:
            props.visible = False
            view.set_layer_properties(layers, props)
        layers.next()
    view.zoom_box(db.DBox(*box_um))
    view.save_image(str(png), *size)


if __name__ == "__main__":
    gds = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/dahwell_array.gds"
    layout = db.Layout()
    layout.read(str(gds))
    outline = layout.top_cell().dbbox()
    cell = layout.cell("dahwell_bitcell").dbbox()

    render(gds, ROOT / "doc/array_layout.png", (outline.left, outline.bottom, outline.right, outline.top), (560, 600))
    render(gds, ROOT / "doc/array_cell.png", (cell.left - 0.4, cell.bottom - 0.4, cell.right + 0.4, cell.top + 0.4),
           (480, 500))
