"""The committed bias schematic and symbol are exactly what their generator types out."""

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_bias_schematic_is_generated(tmp_path):
    generator = ROOT / "xschem" / "generate" / "bias_schematic.py"
    subprocess.run([sys.executable, str(generator), str(tmp_path)], check=True, cwd=generator.parent)
    for name in ("bias.sch", "bias.sym"):
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name
