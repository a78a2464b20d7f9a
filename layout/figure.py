# PNG of a drawn cell, with the kit's layer colours

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, hatch pattern
LAYERS = [
    ((1, 0), 0x2e8b57, 1), ((5, 0), 0xb22222, 5), ((128, 0), 0x8b4513, 9), ((8, 0), 0x1e90ff, 0),
    ((10, 0), 0xda70d6, 5), ((30, 0), 0xff8c00, 9), ((50, 0), 0x32cd32, 5), ((67, 0), 0x9370db, 9),
    ((36, 0), 0x696969, 2), ((126, 0), 0xdc143c, 13),
]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="figure.py")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    arguments = parser.parse_args(argv)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(arguments.gds, False)
    for (number, datatype), colour, pattern in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@1"
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    layout = view.cellview(index).layout()
    if not layout.has_cell(arguments.cell):
        print(f"figure.py: {arguments.gds} has no cell {arguments.cell}", file=sys.stderr)
        return 1
    view.cellview(index).cell = layout.cell(arguments.cell)
    view.max_hier()
    box = layout.cell(arguments.cell).dbbox()
    height = max(1, round(arguments.width * box.height() / box.width()))
    view.zoom_box(box.enlarged(1, 1))
    view.save_image_with_options(arguments.png, arguments.width, height, 0, 0, 0, db.DBox(), False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
