"""Comparator GDS: add EXTBlock over each rppd."""

import sys

import klayout.db as db

PSD, POLYRES, EXTBLOCK = (14, 0), (128, 0), (111, 0)


def main(source, target, top="comparator"):
    layout = db.Layout()
    layout.read(source)
    cell = layout.cell(top)
    if cell is None:
        sys.exit(f"{source} has no cell {top}")

    # Magic leaves EXTBlock out, so copy each resistor's pSD onto it
    resistors = db.Region(cell.begin_shapes_rec(layout.layer(*POLYRES)))
    implant = db.Region(cell.begin_shapes_rec(layout.layer(*PSD))).merged()
    blocks = implant.interacting(resistors)
    if blocks.count() != resistors.merged().count():
        sys.exit(f"{resistors.merged().count()} resistors but {blocks.count()} pSD shapes over them: keep each resistor's pSD apart")
    cell.shapes(layout.layer(*EXTBLOCK)).insert(blocks)
    layout.write(target)
    print(f"EXTBlock over {blocks.count()} resistors, written {target}")


if __name__ == "__main__":
    main(*sys.argv[1:])
