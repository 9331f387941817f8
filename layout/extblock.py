"""Adds EXTBlock over every poly resistor of a GDS written by Magic, and nSD over every rhigh, in place."""

import argparse
import sys

import klayout.db as db

from kitrules import Unreadable, kit_layers, read_top

ENCLOSURE = 0.18


# Magic's GDS leaves EXTBlock off rppd and rhigh, and without it the extraction finds no resistor.
# We draw it as the kit's PCells do, over the whole poly with its contact heads, 0.18 um around (Rppd.d).
def add_extblock(path, cell=None, layers=None):
    """Returns the number of resistors that got EXTBlock."""
    layout, top = read_top(path, cell)
    table = kit_layers(layers)

    def region(name):
        index = layout.find_layer(*table[name])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    bodies = region("PolyRes.drawing")
    if bodies.is_empty():
        return 0
    poly = region("GatPoly.drawing").interacting(bodies) + bodies
    block = poly.merged().sized(round(ENCLOSURE / layout.dbu)).merged()
    top.shapes(layout.layer(*table["EXTBlock.drawing"])).insert(block)
    add_rhigh_nsd(layout, table)
    layout.write(str(path))
    return bodies.count()


# Magic writes rhigh with pSD alone, which reads back as rppd. The kit's PCell puts nSD on the
# same shape as pSD, so we copy pSD to nSD inside every cell that Magic's generator named rhigh.
def add_rhigh_nsd(layout, table):
    psd = layout.find_layer(*table["pSD.drawing"])
    nsd = layout.layer(*table["nSD.drawing"])
    count = 0
    for cell in layout.each_cell():
        if cell.name.startswith("rhigh") and psd is not None:
            shapes = db.Region(cell.shapes(psd))
            if not shapes.is_empty():
                cell.shapes(nsd).insert(shapes)
                count += 1
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--layers", help="the kit's layer properties file (default: from PDK_ROOT)")
    arguments = parser.parse_args(argv)
    try:
        count = add_extblock(arguments.gds, arguments.cell, arguments.layers)
    except (Unreadable, KeyError) as error:
        print(f"extblock: {error}", file=sys.stderr)
        return 2
    print(f"extblock: {count} resistor(s) covered in {arguments.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
