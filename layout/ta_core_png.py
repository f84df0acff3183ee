# ------------------------------------------------------------------------------
# ta_core_png.py  picture of the ta_core layout
# ------------------------------------------------------------------------------

import sys

import klayout.lay as lay

# drawn layers shown, back to front, with their fill colours
SHOWN = [
    ((64, 20), 0xa0a0a0), ((65, 20), 0x00cc66), ((65, 44), 0x008844),
    ((66, 20), 0xcc2222), ((67, 20), 0xcc66ff), ((68, 20), 0x3366ff),
    ((69, 20), 0xff66cc), ((70, 20), 0x33cccc), ((89, 44), 0xffcc00),
    ((71, 20), 0x996633),
]


def render(gds, png, width=1500, height=360):
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), colour in SHOWN:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ta_core.gds",
           sys.argv[2] if len(sys.argv) > 2 else "layout/ta_core.png")
