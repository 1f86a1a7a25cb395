import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900

# drawing layers shown, as (layer, datatype, colour)
layers = [
    (64, 20, 0x80a0ff),
    (65, 20, 0x30c030),
    (65, 44, 0x208020),
    (66, 20, 0xd02020),
    (67, 20, 0x8040c0),
    (68, 20, 0x2060ff),
    (69, 20, 0xe0a000),
    (70, 20, 0x00b0b0),
    (71, 20, 0xff40ff),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for layer, datatype, colour in layers:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5 if layer in (64, 69, 70) else 1
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
box = view.box()
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), True)
