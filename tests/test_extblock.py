"""layout/extblock.py adds EXTBlock over poly resistors and nSD over rhigh alone."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

from extblock import add_extblock  # noqa: E402

GATPOLY, PSD, NSD, POLYRES, EXTBLOCK = (5, 0), (14, 0), (7, 0), (128, 0), (111, 0)


def resistor(layout, name):
    cell = layout.create_cell(name)
    for layer, box in ((GATPOLY, (0, -0.4, 0.5, 10.4)), (PSD, (-0.43, -0.6, 0.93, 10.6)), (POLYRES, (0, 0, 0.5, 10))):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    return cell


def test_rhigh_gets_nsd_and_rppd_does_not(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, x in (("rhigh_A1", 0), ("rppd_B2", 20)):
        top.insert(db.DCellInstArray(resistor(layout, name).cell_index(), db.DTrans(db.DVector(x, 0))))
    path = tmp_path / "two.gds"
    layout.write(str(path))

    assert add_extblock(path) == 2

    done = db.Layout()
    done.read(str(path))

    def region(cell, layer, deep=True):
        index = done.find_layer(*layer)
        if index is None:
            return db.Region()
        shapes = done.cell(cell).begin_shapes_rec(index) if deep else done.cell(cell).shapes(index)
        return db.Region(shapes)

    assert (region("rhigh_A1", NSD) ^ region("rhigh_A1", PSD)).is_empty()
    assert not region("rhigh_A1", NSD).is_empty()
    assert region("rppd_B2", NSD).is_empty()
    assert region("top", EXTBLOCK, deep=False).count() == 2
