#!/usr/bin/env python3
"""Layout picture."""

import argparse
import os
import sys

import klayout.db as kdb
import klayout.lay as klay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Layers left out, because they cover the drawing without telling anything
HIDDEN = {(189, 4), (189, 0), (63, 0), (14, 0), (7, 0), (5, 0), (8, 25), (10, 25), (30, 25), (50, 25), (67, 25)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="cell to draw (default: the only top cell)")
    parser.add_argument("--width", type=int, default=1400, help="width in pixels")
    args = parser.parse_args()

    # Load the layout with the kit's colours
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("full-hierarchy-new-cell", "true")
    index = view.load_layout(args.gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    layout = view.cellview(index).layout()
    if args.cell:
        if not layout.has_cell(args.cell):
            sys.exit(f"picture: {args.gds} has no cell {args.cell}")
        view.cellview(index).cell = layout.cell(args.cell)
    view.max_hier_levels = 20
    view.min_hier_levels = 0

    # Hide implants, markers and labels
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False

    # Save at the layout's own aspect ratio
    box = view.cellview(index).cell.dbbox()
    height = max(200, round(args.width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, kdb.DBox(), False)
    print(f"picture: wrote {args.png}, {args.width} x {height} pixels, {os.path.getsize(args.png) // 1024} kB")


if __name__ == "__main__":
    main()
