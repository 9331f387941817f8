"""layout/kitrules.py on small layouts drawn here, with planted violations."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "kitrules.py"

ACTIV, PSD, CONT, NWELL, METAL1, METAL2, METAL3 = (1, 0), (14, 0), (6, 0), (31, 0), (8, 0), (10, 0), (30, 0)


def draw(path, shapes):
    """shapes: (layer, datatype) -> list of boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def block(path, tie_x=14.0, line_gap=0.6, wide_gap=1.0):
    """An N+ device area at the origin, a substrate tie to its right, a pMOS area in a tied well,
    two wide Metal2 lines and two 12 um wide Metal3 lines."""
    return draw(path, {
        ACTIV: [(0, 0, 4, 4), (tie_x, 0, tie_x + 1, 4), (0, 20, 4, 24), (6, 20, 7, 24)],
        PSD: [(tie_x - 0.2, -0.2, tie_x + 1.2, 4.2), (-0.2, 19.8, 4.2, 24.2)],
        NWELL: [(-1, 19, 8, 25)],
        CONT: [(tie_x + 0.4, 1.9, tie_x + 0.56, 2.06), (6.4, 21.9, 6.56, 22.06)],
        METAL2: [(0, 40, 5, 40.5), (0, 40.5 + line_gap, 5, 41 + line_gap)],
        METAL3: [(0, 50, 20, 62), (0, 62 + wide_gap, 20, 74 + wide_gap)],
    })


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def line(output, rule):
    return next(text for text in output.splitlines() if text.startswith(rule + ":"))


def test_clean_block_passes_and_reports_worst_reach(tmp_path):
    result = run(block(tmp_path / "clean.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    # the left edge of the N+ area lies 14 um from the tie
    reach = float(line(result.stdout, "LU.b").split("tie ")[1].split(" um")[0])
    assert reach == pytest.approx(14.0, abs=0.05)
    assert "smallest space 0.600 um" in line(result.stdout, "M2.e")
    assert "smallest space 1.000 um" in line(result.stdout, "M3.f")


def test_tie_out_of_reach_fails(tmp_path):
    result = run(block(tmp_path / "far.gds", tie_x=25.0))
    assert result.returncode == 1
    assert line(result.stdout, "LU.b").endswith("broken")
    assert "rules broken" in result.stdout


def test_wide_lines_too_close_fail(tmp_path):
    result = run(block(tmp_path / "close.gds", line_gap=0.22, wide_gap=0.5))
    assert result.returncode == 1
    assert "smallest space 0.220 um" in line(result.stdout, "M2.e") and line(result.stdout, "M2.e").endswith("broken")
    assert "smallest space 0.500 um" in line(result.stdout, "M3.f") and line(result.stdout, "M3.f").endswith("broken")
    assert line(result.stdout, "LU.b").endswith("ok")


def test_narrow_lines_are_not_judged_as_wide(tmp_path):
    path = draw(tmp_path / "narrow.gds", {METAL2: [(0, 0, 5, 0.39), (0, 0.6, 5, 0.99)]})
    result = run(path)
    assert result.returncode == 0
    assert "no space under" in line(result.stdout, "M2.e")
    assert "no N+ diffusion" in line(result.stdout, "LU.b")


def test_missing_input_fails_plainly(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode == 2
    assert "no GDS file" in result.stderr


def test_unreadable_input_fails_plainly(tmp_path):
    path = tmp_path / "junk.gds"
    path.write_bytes(b"this is not a layout\n")
    result = run(path)
    assert result.returncode == 2
    assert "can't read" in result.stderr
