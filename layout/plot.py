# ----------------------------------------------------------------------------
# plot.py : small PNG of a GDS layout
# ----------------------------------------------------------------------------
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# Drawing layers only, one colour each, no text
layers = [
    (64, 20, 0xa0a0ff, "nwell"), (65, 20, 0x30c030, "diff"), (66, 20, 0xe03030, "poly"),
    (66, 13, 0x40ff40, "xhrpoly"), (67, 20, 0x9090d0, "li"), (68, 20, 0x3050ff, "met1"),
    (69, 20, 0xe040e0, "met2"), (70, 20, 0x20c0c0, "met3"), (89, 44, 0xffb000, "capm"),
    (71, 20, 0xc08040, "met4"), (72, 20, 0x808080, "met5"),
]

view = lay.LayoutView()
view.load_layout(gds, True)
view.clear_layers()
for layer, datatype, colour, name in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 2
    props.name = name
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1000, 760)
