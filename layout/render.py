# ----------------------------------------------------------------------------
# render.py : PNG picture of a GDS layout for the documents
# ----------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# The kit's colours, with the implant, well-marker and cut layers hidden so
# that the devices and wiring read clearly
hidden = {"nsdm", "psdm", "hvtp", "npc", "areaid", "licon1", "mcon", "via", "via2"}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if any(name in props.name.lower() for name in hidden):
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
height = int(width * box.height() / box.width()) + 1
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
