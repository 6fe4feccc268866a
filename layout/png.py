# ------------------------------------------------------------------------------------------------------------
# png.py  Layout picture of a drawn leaf from its GDS
# ------------------------------------------------------------------------------------------------------------
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# layer colours
layers = [
    ((31, 0), 0x3050c0, "NWell"),
    ((1,  0), 0x30a030, "Activ"),
    ((5,  0), 0xd03030, "GatPoly"),
    ((8,  0), 0x4080ff, "Metal1"),
    ((10, 0), 0xc0a000, "Metal2"),
    ((30, 0), 0xa040c0, "Metal3"),
    ((50, 0), 0x20b0b0, "Metal4"),
    ((67, 0), 0xe07020, "Metal5"),
    ((36, 0), 0x806040, "MIM"),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()

for (layer, datatype), colour, name in layers:
    properties = lay.LayerProperties()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 1
    properties.name = name
    view.insert_layer(view.end_layers(), properties)

# image in the layout's own aspect ratio
bbox = layout.top_cell().dbbox()
width = 1200
height = int(width * bbox.height() / bbox.width()) + 1

view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
