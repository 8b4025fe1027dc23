# CDAC array picture

import os

import pya

# Layers drawn, bottom up, as (layer, datatype, colour, fill pattern)
SHOWN = [
    (30, 0, 0x3060c0, 1),
    (50, 0, 0x20a0a0, 1),
    (67, 0, 0x808080, 1),
    (36, 0, 0xd08020, 5),
    (126, 0, 0xc03030, 9),
    (134, 0, 0x8040c0, 9),
]

# Load the array and keep only the metals and the MIM
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)  # noqa: F821 (gds and png come from -rd)
view.max_hier()
view.clear_layers()
for layer, datatype, colour, pattern in SHOWN:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()

# Write a small picture with the array's own proportions
extent = view.cellview(0).cell.dbbox()
width = 900
height = round(width * extent.height() / extent.width())
view.save_image_with_options(png, width, height, 1, 1, 0, pya.DBox(), False)  # noqa: F821
print(f"cdac_array: wrote {png} ({os.path.getsize(png)} bytes)")  # noqa: F821
