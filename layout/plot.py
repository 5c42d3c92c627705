#!/usr/bin/env python3
# ==============================================================================
# plot.py  picture of the stage array layout
# ==============================================================================
import sys

import klayout.db as db
import klayout.lay as lay

# layer, fill colour, frame colour
STYLE = [
    ((64, 20), 0xd8d8a0, 0xa0a060),
    ((65, 20), 0x40b040, 0x208020),
    ((66, 20), 0xd04040, 0xa02020),
    ((68, 20), 0x4060e0, 0x2040c0),
    ((69, 20), 0xe080e0, 0xb050b0),
    ((70, 20), 0x40c0c0, 0x208080),
    ((89, 44), 0xf0a020, 0xc07010),
    ((71, 20), 0x909090, 0x606060),
]

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for (layer, datatype), fill, frame in STYLE:
    node = lay.LayerProperties()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = fill
    node.frame_color = frame
    node.dither_pattern = 0
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
size = view.active_cellview().layout().top_cell().dbbox()
width = 1600
view.save_image(png, width, max(200, int(width * size.height() / size.width())))
