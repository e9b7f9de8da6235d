"""Add the EXTBlock layer that Magic leaves out of rppd resistors."""

import sys

import klayout.db as db

POLY = (5, 0)
POLY_RESISTOR = (128, 0)
EXTBLOCK = (111, 0)

# The kit's deck wants EXTBlock 0.18 um around the whole resistor poly,
# heads included, which is exactly where the PCell draws pSD.
MARGIN = 0.18


def add_extblock(layout):
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLY_RESISTOR))).merged()
    heads = poly.interacting(bodies)
    grow = round(MARGIN / layout.dbu)
    blocks = (bodies + heads).merged().sized(grow)
    top.shapes(layout.layer(*EXTBLOCK)).insert(blocks)
    return bodies.count()


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: nz_core_extblock.py IN.gds OUT.gds")
    layout = db.Layout()
    layout.read(argv[1])
    count = add_extblock(layout)
    layout.write(argv[2])
    print(f"EXTBlock added over {count} rppd bodies")


if __name__ == "__main__":
    main(sys.argv)
