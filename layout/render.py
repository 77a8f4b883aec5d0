import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS SHOWN, BOTTOM FIRST
SHOWN = [("NWell", 31, 0, 0xd0d0a0), ("Activ", 1, 0, 0x30a030), ("GatPoly", 5, 0, 0xd03030), ("PolyRes", 128, 0, 0xa06000),
         ("Metal1", 8, 0, 0x3050d0), ("Metal2", 10, 0, 0xc040c0), ("Metal3", 30, 0, 0x20a0a0), ("Metal4", 50, 0, 0xa0a020),
         ("Metal5", 67, 0, 0x808080), ("MIM", 36, 0, 0x404040), ("TopMetal1", 126, 0, 0xe08020)]

view = lay.LayoutView()
view.load_layout(sys.argv[1], False)
view.clear_layers()
for name, layer, datatype, colour in SHOWN:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = props.frame_color = colour
    props.dither_pattern = 5
    props.width = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image_with_options(sys.argv[2], 800, 1000, 0, 0, 0, db.DBox(), False)
