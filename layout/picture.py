#----------------------------------------------------------------------
# picture.py  PNG of the drawn capacitor array
#----------------------------------------------------------------------

import pya

# GDS layer, colour
LAYERS = [
    ((50, 0), 0x3060c0),     # Metal4, bottom-plate lines
    ((67, 0), 0x20a020),     # Metal5, bottom plates
    ((36, 0), 0xe0c000),     # MIM
    ((126, 0), 0xc03030),    # TopMetal1, top plates and shields
    ((134, 0), 0x9040c0),    # TopMetal2, top-plate trunks
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour in LAYERS:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 1
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 800, 760)
