"""Runs Tcl lines after sourcing the shared layout procedures."""

import shutil
import subprocess
import tempfile
from pathlib import Path

COMMON = Path(__file__).resolve().parents[1] / "layout" / "common.tcl"


def run_tcl(lines):
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is needed to run the layout procedures"
    # from a file, since tclsh reading its standard input exits 0 on an error
    with tempfile.NamedTemporaryFile("w", suffix=".tcl") as file:
        file.write(f"source {{{COMMON}}}\n{lines}\n")
        file.flush()
        return subprocess.run([tclsh, file.name], capture_output=True, text=True)
