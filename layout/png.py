import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = 900

# layer, datatype, colour, stipple
layers = [
    (64, 20, 0x9db4ff, 2),
    (65, 20, 0x20b020, 0),
    (66, 20, 0xd02020, 0),
    (67, 20, 0x9040c0, 3),
    (68, 20, 0x3070ff, 3),
    (69, 20, 0xe09000, 5),
    (70, 20, 0x00a0a0, 5),
    (71, 20, 0xff40ff, 5),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, False)
view.max_hier()
view.clear_layers()
for layer, datatype, colour, stipple in layers:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
box = view.box()
view.save_image(png, width, int(width * box.height() / box.width()))
