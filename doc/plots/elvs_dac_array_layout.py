# ------------------------------------------------------------------------
# elvs_dac_array_layout.py   layout plot of the drawn array
# ------------------------------------------------------------------------
# Magic's own PNM plot draws nothing without a display, so KLayout's
# Python module renders the GDS instead.
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/elvs_dac_array.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/elvs_dac_array_layout.png"

# GDS layer: fill colour
COLOURS = {
    (30, 0): 0xc000c0,   # Metal3, buses
    (50, 0): 0x00b0b0,   # Metal4, tracks and shield
    (67, 0): 0x3060ff,   # Metal5, bottom plates
    (36, 0): 0xff4040,   # MIM
    (126, 0): 0x30c030,  # TopMetal1, top plates and guards
    (134, 0): 0xffa000,  # TopMetal2, x trunks
}

view = lay.LayoutView()
view.load_layout(GDS, 0)
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    key = (properties.source_layer, properties.source_datatype)
    properties.visible = key in COLOURS
    if properties.visible:
        properties.fill_color = COLOURS[key]
        properties.frame_color = COLOURS[key]
        properties.dither_pattern = 5
    view.set_layer_properties(layer, properties)
    layer.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(PNG, 1000, 800)
