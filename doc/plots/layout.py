# ------------------------------------------------------------------------
# layout.py   layout plot of a drawn cell
# ------------------------------------------------------------------------
# Magic's own PNM plot draws nothing without a display, so KLayout's
# Python module renders the GDS instead.
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) < 4:
    sys.exit("usage: layout.py GDS PNG LAYER ...")
GDS, PNG, SHOWN = sys.argv[1], sys.argv[2], sys.argv[3:]

# name: GDS layer, fill colour
LAYERS = {
    "Activ":     ((1, 0), 0x40a040),
    "GatPoly":   ((5, 0), 0xd02020),
    "Metal1":    ((8, 0), 0x2040c0),
    "Metal2":    ((10, 0), 0xe0a000),
    "Metal3":    ((30, 0), 0xc000c0),
    "Metal4":    ((50, 0), 0x00b0b0),
    "Metal5":    ((67, 0), 0x3060ff),
    "MIM":       ((36, 0), 0xff4040),
    "TopMetal1": ((126, 0), 0x30c030),
    "TopMetal2": ((134, 0), 0xffa000),
}
unknown = [name for name in SHOWN if name not in LAYERS]
if unknown:
    sys.exit(f"layout.py: unknown layer {', '.join(unknown)}; known are {', '.join(LAYERS)}")
colours = {LAYERS[name][0]: LAYERS[name][1] for name in SHOWN}

# image of 1000 pixels on the long side, in the cell's own proportions
layout = db.Layout()
layout.read(GDS)
box = layout.top_cell().dbbox()
scale = 1000.0 / max(box.width(), box.height())
width, height = round(box.width() * scale), round(box.height() * scale)

view = lay.LayoutView()
view.load_layout(GDS, 0)
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    key = (properties.source_layer, properties.source_datatype)
    properties.visible = key in colours
    if properties.visible:
        properties.fill_color = colours[key]
        properties.frame_color = colours[key]
        properties.dither_pattern = 5
    view.set_layer_properties(layer, properties)
    layer.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(PNG, width, height)
