"""EXTBlock over rppd resistors."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18


def add_extblock(source, target):
    """Copy source to target with EXTBlock over each poly resistor; returns their count."""
    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{source}: {len(tops)} top cells, one expected")
    top = tops[0]

    # find poly strips that carry a resistor body
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY))).merged()
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if bodies.is_empty():
        raise ValueError(f"{source}: no rppd body (layer {POLYRES[0]}/{POLYRES[1]})")
    resistors = (poly.interacting(bodies) + bodies).merged()

    # block the implant around each strip
    margin = round(MARGIN_UM / layout.dbu)
    block = db.Region([db.Box(shape.bbox()).enlarged(margin, margin) for shape in resistors.each()])
    top.shapes(layout.layer(*EXTBLOCK)).insert(block.merged())
    layout.write(target)
    return resistors.count()


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: extblock.py SOURCE.gds TARGET.gds")
    count = add_extblock(*arguments)
    print(f"extblock: {count} resistor(s) in {arguments[1]}")


if __name__ == "__main__":
    main(sys.argv[1:])
