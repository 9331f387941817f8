"""The layout procedures draw mirrored halves and an interleaved MIM array that match their netlist."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.skipif(not (shutil.which("magic") and shutil.which("signoff")), reason="needs Magic and signoff")
def test_parts_match_their_netlist():
    gds = ROOT / "build/layout-test/parts.gds"
    gds.unlink(missing_ok=True)
    rc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    drawn = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "layout/run.tcl"], cwd=ROOT,
                           env=os.environ | {"LAYOUT_SCRIPT": "tests/layout/parts.tcl"}, stdin=subprocess.DEVNULL,
                           capture_output=True, text=True)
    assert drawn.returncode == 0 and gds.exists(), drawn.stdout[-2000:] + drawn.stderr[-2000:]
    assert "magic drc: 0 errors in parts" in drawn.stdout

    matched = subprocess.run(["signoff", "extract", "tests/layout/parts.toml", "parts"], cwd=ROOT, capture_output=True, text=True)
    assert matched.returncode == 0, matched.stdout + matched.stderr
