import sys

import klayout.db as db
import klayout.lay as lay

# drawing layers only, in the kit's usual colours
STYLE = [
    ((64, 20), 0xa0a0ff, 8), ((65, 20), 0x00cc66, 1), ((65, 44), 0x88aa00, 1), ((66, 20), 0xff3030, 1),
    ((67, 20), 0x9966ff, 2), ((68, 20), 0x3399ff, 3), ((69, 20), 0xff66cc, 3), ((70, 20), 0x33cccc, 3),
]


def render(gds, png, longest=900):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    layout = view.cellview(0).layout()
    for (layer, datatype), colour, pattern in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.remove_unused_layers()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    scale = longest / max(box.width(), box.height())
    view.save_image(png, int(box.width() * scale), int(box.height() * scale))


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])
