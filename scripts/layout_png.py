#!/usr/bin/env python3
# Renders a built GDS into a small PNG: layout_png.py build/layout/miota.gds doc/layout_miota.png
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers worth showing, with their colours
LAYERS = [
    ((64, 20), 0x80c080, "nwell"),
    ((65, 20), 0x40a040, "diff"),
    ((66, 20), 0xd04040, "poly"),
    ((67, 20), 0x8080ff, "li1"),
    ((68, 20), 0x4060ff, "met1"),
    ((69, 20), 0xe040e0, "met2"),
    ((70, 20), 0x20c0c0, "met3"),
    ((89, 44), 0xffa000, "capm"),
    ((71, 20), 0x806000, "met4"),
]


def render(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    for (layer, datatype), colour, name in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])
