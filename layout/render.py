"""Picture of the drawn core, build/layout/core.gds to a PNG."""

import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, fill pattern (0 solid, 1 hollow, 5 hatched)
LAYERS = [
    ((65, 20), 0x33aa33, 5),   # diffusion
    ((66, 20), 0xcc3333, 5),   # poly
    ((68, 20), 0x3366ff, 5),   # metal 1
    ((69, 20), 0xcc66cc, 5),   # metal 2
    ((70, 20), 0x33cccc, 5),   # metal 3
    ((71, 20), 0xddaa22, 5),   # metal 4
    ((89, 44), 0x996633, 1),   # MIM top plate
]


def main(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    for (layer, datatype), colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: render.py CORE.gds OUT.png WIDTH")
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]))
