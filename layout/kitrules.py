"""Worst substrate-tie reach (LU.b) and smallest wide-metal space in a block's GDS."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

TIE_REACH = 20.0

# rule, metal, width above, parallel run above, least space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[rule for index in range(2, 6) for rule in (
        (f"M{index}.e", f"Metal{index}", 0.39, 1.0, 0.24),
        (f"M{index}.f", f"Metal{index}", 10.0, 10.0, 0.6))],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# layers named as in the kit's layer properties (libs.tech/klayout/tech/sg13g2.lyp)
NEEDED = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block", "Cont.drawing",
          *{f"{rule[1]}.drawing" for rule in WIDE_RULES}]


class Unreadable(Exception):
    pass


def kit_layers(path=None):
    """Layer and datatype of every layer that the kit's layer properties name."""
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise Unreadable("PDK_ROOT is not set, so the kit's layer table can't be found (or give --layers)")
        path = Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise Unreadable(f"can't read the layer table {path}: {error}")
    table = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, _, datatype = source.partition("@")[0].strip().partition("/")
            if layer.isdigit() and datatype.isdigit():
                table.setdefault(name.strip(), (int(layer), int(datatype)))
    missing = [name for name in NEEDED if name not in table]
    if missing:
        raise Unreadable(f"the layer table {path} lacks {', '.join(missing)}")
    return table


def read_top(path, name=None):
    if not Path(path).is_file():
        raise Unreadable(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"can't read {path} as a layout: {str(error).splitlines()[0]}")
    if name:
        if not layout.has_cell(name):
            raise Unreadable(f"{path} has no cell {name}")
        return layout, layout.cell(name)
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise Unreadable(f"{path} has {len(tops)} top cells; name one with --cell")
    return layout, tops[0]


class Block:
    def __init__(self, layout, cell, table):
        self.layout, self.cell, self.table = layout, cell, table

    def region(self, name):
        layer, datatype = self.table[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def um(self, value):
        return value * self.layout.dbu

    def dbu(self, microns):
        return round(microns / self.layout.dbu)

    def place(self, box):
        centre = box.center()
        return f"({self.um(centre.x):.3f}, {self.um(centre.y):.3f})"


def disc(radius, points=64):
    """A polygon inside the circle of that radius, so that a reach found with it is never short."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)), round(radius * math.sin(2 * math.pi * k / points)))
                       for k in range(points)])


def tie_reach(block):
    """(worst distance in um, where) from N+ diffusion outside n-wells to a substrate tie, or None for no N+."""
    active = block.region("Activ.drawing")
    wells = block.region("NWell.drawing") + block.region("PWell.block")
    implant = block.region("pSD.drawing")
    nplus = (active - implant - block.region("nSD.block") - wells).merged()
    if nplus.is_empty():
        return None
    ties = ((active & implant) - wells).interacting(block.region("Cont.drawing"))
    if ties.is_empty():
        return math.inf, block.place(nplus.bbox())

    def left(radius):
        return nplus - ties.minkowski_sum(disc(radius)) if radius > 0 else nplus - ties

    if left(0).is_empty():
        return 0.0, block.place(nplus.bbox())
    low, high = 0, max(block.cell.bbox().width(), block.cell.bbox().height()) * 2
    while high - low > block.dbu(0.005):
        middle = (low + high) // 2
        if left(middle).is_empty():
            high = middle
        else:
            low = middle
    return block.um(high), block.place(left(low).bbox())


def wide_space(block, metal, width, run, search):
    """(smallest space in um, where) beside parts of metal wider than width over runs above run, or None."""
    shapes = block.region(metal)
    wide = shapes.sized(-block.dbu(width / 2)).sized(block.dbu(width / 2))
    if wide.is_empty():
        return None
    # Unshielded, since the wide part's own edges lie on the metal's and would hide every neighbour.
    pairs = shapes.separation_check(wide, block.dbu(search), metrics=db.Metrics.Projection,
                                    min_projection=block.dbu(run + 0.001), shielded=False)
    if pairs.is_empty():
        return None
    closest = min(pairs.each(), key=lambda pair: pair.distance())
    return block.um(closest.distance()), block.place(closest.bbox())


def check(path, cell=None, layers=None):
    """Printed lines and whether every rule holds."""
    block = Block(*read_top(path, cell), kit_layers(layers))
    lines, clean = [], True

    found = tie_reach(block)
    if found is None:
        lines.append("LU.b: no N+ diffusion outside an n-well")
    elif math.isinf(found[0]):
        lines.append(f"LU.b: N+ diffusion outside an n-well near {found[1]} but no substrate tie at all; limit {TIE_REACH:g} um: broken")
        clean = False
    else:
        ok = found[0] <= TIE_REACH
        clean &= ok
        lines.append(f"LU.b: worst N+ to substrate tie {found[0]:.2f} um at {found[1]}; limit {TIE_REACH:g} um: {'ok' if ok else 'broken'}")

    for rule, metal, width, run, space in WIDE_RULES:
        search = max(4 * space, space + 1.0)
        found = wide_space(block, f"{metal}.drawing", width, run, search)
        what = f"{rule}: {metal} wider than {width:g} um over runs above {run:g} um"
        if found is None:
            lines.append(f"{what}: no space under {search:g} um; rule {space:g} um: ok")
            continue
        ok = found[0] >= space - 1e-6
        clean &= ok
        lines.append(f"{what}: smallest space {found[0]:.3f} um at {found[1]}; rule {space:g} um: {'ok' if ok else 'broken'}")
    return lines, clean


# exit status 1: a rule is broken; 2: the input can't be read
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", help="the cell to measure (default: the only top cell)")
    parser.add_argument("--layers", help="the kit's layer properties file (default: from PDK_ROOT)")
    arguments = parser.parse_args(argv)
    try:
        lines, clean = check(arguments.gds, arguments.cell, arguments.layers)
    except Unreadable as error:
        print(f"kitrules: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"kitrules: {'every rule holds' if clean else 'rules broken'} in {arguments.gds}")
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main())
