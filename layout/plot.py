import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS SHOWN
# number, datatype, fill colour
LAYERS = [
    (64, 18, 0x9090ff),  # deep n-well
    (64, 20, 0xb0b0ff),  # n-well
    (65, 20, 0x20a020),  # diffusion
    (66, 20, 0xd02020),  # poly
    (67, 20, 0xa060d0),  # li
    (68, 20, 0x4060ff),  # metal 1
    (69, 20, 0xff40ff),  # metal 2
    (70, 20, 0x20c0c0),  # metal 3
    (71, 20, 0xe0a000),  # metal 4
    (89, 44, 0x606060),  # MIM
]


def main(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.clear_layers()
    layout = view.cellview(index).layout()
    for number, datatype, colour in LAYERS:
        properties = lay.LayerProperties()
        properties.source = f"{number}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 900)
