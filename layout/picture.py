#!/usr/bin/env python3
"""Layout picture."""

import argparse
import os
import sys
import tempfile

import klayout.db as kdb
import klayout.lay as klay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Layers left out, because they cover the drawing without telling anything
HIDDEN = {(189, 4), (189, 0), (63, 0), (14, 0), (7, 0), (5, 0), (8, 25), (10, 25), (30, 25), (50, 25), (67, 25)}


def side_by_side(paths, folder):
    """Place the top cells of several GDS files in a row, 10 um apart, in one file."""
    sheet = kdb.Layout()
    row = sheet.create_cell("row")
    x = 0.0
    for path in paths:
        part = kdb.Layout()
        part.read(path)
        top = part.top_cell()
        copy = sheet.create_cell(top.name)
        copy.copy_tree(top)
        box = copy.dbbox()
        row.insert(kdb.DCellInstArray(copy.cell_index(), kdb.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 10.0
    merged = os.path.join(folder, "row.gds")
    sheet.write(merged)
    return merged


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", help="one GDS file, or several to draw side by side")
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
    with tempfile.TemporaryDirectory(prefix="picture-") as folder:
        gds = args.gds[0] if len(args.gds) == 1 else side_by_side(args.gds, folder)
        index = view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    layout = view.cellview(index).layout()
    if args.cell:
        if not layout.has_cell(args.cell):
            sys.exit(f"picture: {gds} has no cell {args.cell}")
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
