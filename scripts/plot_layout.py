#!/usr/bin/env python3
"""Picture of a built GDS, drawn with KLayout's layout view."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour; drawn bottom first
LAYERS = [
    (64, 20, "#d0d0d0", "nwell"),
    (65, 20, "#40a040", "diff"),
    (66, 20, "#c03030", "poly"),
    (67, 20, "#6060ff", "li1"),
    (68, 20, "#00a0c0", "met1"),
    (69, 20, "#c000c0", "met2"),
    (70, 20, "#c08000", "met3"),
    (71, 20, "#008080", "met4"),
    (72, 20, "#606060", "met5"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=800)
    parser.add_argument("--window", help="x0,y0,x1,y1 in um; default the whole cell")
    parser.add_argument("--hide", default="", help="layer names to leave out, commas between them")
    args = parser.parse_args()

    view = lay.LayoutView()
    index = view.load_layout(args.gds, True)
    view.max_hier()
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        sys.exit(f"{args.gds}: no top cell")

    hidden = set(filter(None, args.hide.split(",")))
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        if name in hidden:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        props.name = name
        view.insert_layer(view.end_layers(), props)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    if args.window:
        x0, y0, x1, y1 = (float(value) for value in args.window.split(","))
        view.zoom_box(db.DBox(x0, y0, x1, y1))
    else:
        view.zoom_fit()
    view.save_image(args.out, args.width, args.height)


if __name__ == "__main__":
    main()
