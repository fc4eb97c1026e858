# Generates doc/tafxc_core.png, a picture of the drawn core
#   klayout -zz -r layout/tafxc_core_png.py   (after layout/tafxc_core.tcl)

import pya

GDS = "build/layout/tafxc_core.gds"
PNG = "doc/tafxc_core.png"

# layer, colour, fill pattern, drawn from the bottom up
LAYERS = [
    ((1, 0), 0x2e8b57, 1, "Activ"),
    ((31, 0), 0xb0c4de, 2, "NWell"),
    ((5, 0), 0xd03030, 1, "GatPoly"),
    ((8, 0), 0x3050d0, 2, "Metal1"),
    ((10, 0), 0xb040b0, 2, "Metal2"),
    ((30, 0), 0x30a0a0, 3, "Metal3"),
    ((50, 0), 0xd09020, 3, "Metal4"),
    ((67, 0), 0x808080, 5, "Metal5"),
    ((36, 0), 0xe0c000, 5, "MIM"),
    ((126, 0), 0x604020, 5, "TopMetal1"),
]

print("tafxc_core_png: reading " + GDS)
view = pya.LayoutView()
view.load_layout(GDS, True)
view.clear_layers()
for (layer, datatype), colour, pattern, name in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = "%d/%d@1" % (layer, datatype)
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    view.insert_layer(view.end_layers(), props)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

print("tafxc_core_png: writing " + PNG)
view.save_image(PNG, 1400, 760)
