#!/usr/bin/env python3
"""Draw the top cell of a GDS to a small PNG."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# name, GDS layer, datatype, colour, dither pattern (0 solid, 1 hollow, 5 sparse hatch)
LAYERS = [
    ("capm", 89, 44, 0xe377c2, 1),
    ("met4", 71, 20, 0xbcbd22, 1),
    ("met3", 70, 20, 0x17becf, 1),
    ("met2", 69, 20, 0xff7f0e, 5),
    ("met1", 68, 20, 0x1f77b4, 5),
    ("li1", 67, 20, 0x9467bd, 9),
    ("poly", 66, 20, 0xd62728, 0),
    ("diff", 65, 20, 0x2ca02c, 0),
    ("tap", 65, 44, 0x98df8a, 0),
    ("nwell", 64, 20, 0x8c8c8c, 9),
]
TITLE_LAYER = (255, 0)
WIDTH_PX = 800


def fail(message):
    print(f"plot_layout: {message}", file=sys.stderr)
    sys.exit(2)


def read_top(path):
    if not os.path.isfile(path):
        fail(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path} as GDS: {error}")
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].bbox().empty():
        fail(f"{path} holds no single drawn top cell")
    return layout, tops[0]


def add_title(layout, top, text):
    box = top.dbbox()
    height_um = 22 * box.width() / WIDTH_PX
    generator = db.TextGenerator.default_generator()
    region = generator.text(text, layout.dbu, height_um / generator.dheight())
    lift = db.Trans(db.Point.from_dpoint(db.DPoint(box.left, box.top + 0.6 * height_um) * (1 / layout.dbu)))
    top.shapes(layout.layer(*TITLE_LAYER)).insert(region.transformed(lift))


def plot(gds, png):
    layout, top = read_top(gds)
    box = top.dbbox()
    add_title(layout, top, f"{top.name}  {box.width():.2f} x {box.height():.2f} um  drawn layout")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.max_hier()
    view.clear_layers()
    for name, number, datatype, colour, pattern in LAYERS + [("title", *TITLE_LAYER, 0x000000, 0)]:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)

    target = top.dbbox().enlarged(0.03 * box.width(), 0.03 * box.width())
    height_px = max(100, round(WIDTH_PX * target.height() / target.width()))
    view.save_image_with_options(png, WIDTH_PX, height_px, 0, 0, 0, target, False)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args()
    plot(args.gds, args.png)


if __name__ == "__main__":
    main()
