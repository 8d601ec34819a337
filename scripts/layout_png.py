"""Layout picture: render a GDS cell to PNG with the kit's layer colours."""

import argparse
import os
import sys

import klayout.lay as lay

# Drawn layers only: wells, diffusion, poly, contacts, Metal1 to Metal4 and their vias
SHOWN = {(31, 0), (1, 0), (5, 0), (128, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="comparator")
    parser.add_argument("--width", type=int, default=640)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    cell = view.cellview(index).layout().cell(args.cell)
    if cell is None:
        sys.exit(f"{args.gds} has no cell {args.cell}")
    view.active_cellview().cell = cell
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))

    # Hide everything but the drawn layers, so the picture stays readable
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()

    box = cell.dbbox()
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png} ({args.width} x {height}, {os.path.getsize(args.png) // 1024} kB)")


if __name__ == "__main__":
    main()
