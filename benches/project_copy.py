"""A copy of the project's tracked files with netlists of its own, for runs on edited circuits."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def copy_project(folder, netlists):
    """Copy every tracked file into folder/project and write `netlists` ({cell: text}) into its build."""
    project = folder / "project"
    if project.exists():
        shutil.rmtree(project)
    tracked = subprocess.run(["git", "ls-files"], cwd=ROOT, check=True, capture_output=True, text=True)
    for path in tracked.stdout.split():
        target = project / path
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / path, target)

    built = project / "build" / "xschem"
    built.mkdir(parents=True)
    for cell, text in netlists.items():
        (built / f"{cell}.spice").write_text(text)
    return project
