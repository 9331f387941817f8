#!/usr/bin/env python3
"""Datasheet plots from the run folders of the tune and noise benches."""

import argparse
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.table import read_table  # noqa: E402

RESPONSE_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
NOISE_CORNERS = ["tt", "ss_hot"]
SIZE = (6.4, 4.2)
DPI = 100
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|[-+]?inf|nan)$", re.MULTILINE)
CELL = re.compile(r"^\* (\w+)(, extracted by Magic)?$", re.MULTILINE)


def run_folder(runs, bench, corner):
    folder = runs / f"{bench}_{corner}" / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"no run folder {folder}")
    return folder


def run_figures(folder, names):
    """Figure lines that the bench printed, which it does only once the filter has tuned."""
    log = folder / "command.log"
    if not log.is_file():
        raise MeasureError(f"no {log}")
    figures = dict(FIGURE.findall(log.read_text()))
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{log} has no {', '.join(missing)}, so the run did not tune")
    return {name: float(figures[name]) for name in names}


def netlists(folders):
    """Which blocks the runs simulated extracted and which as schematics, the same in every run."""
    kinds = set()
    for folder in folders:
        netlist = folder / "cells.spice"
        if not netlist.is_file():
            raise MeasureError(f"no {netlist}")
        cells = CELL.findall(netlist.read_text())
        if not cells:
            raise MeasureError(f"no cell headers in {netlist}")
        kinds.add(tuple(cells))
    if len(kinds) != 1:
        raise MeasureError(f"the runs simulated different netlists: {sorted(kinds)}")
    cells = kinds.pop()
    extracted = [name for name, mark in cells if mark]
    schematic = [name for name, mark in cells if not mark]
    return f"{', '.join(extracted) or 'no block'} extracted, {', '.join(schematic) or 'no block'} schematic"


def figure(title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    drawing, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    return drawing, axis


def plot_response(runs, path):
    folders = {corner: run_folder(runs, "tune", corner) for corner in RESPONSE_CORNERS}
    drawing, axis = figure(f"tune bench at {', '.join(RESPONSE_CORNERS)}, samples 0\n{netlists(folders.values())}")
    for corner, folder in folders.items():
        figures = run_figures(folder, ["f0_mhz", "q"])
        table = read_table(folder / "ac.txt", ["frequency", "hr", "hi"])
        gain = 20 * np.log10(np.abs(table["hr"] + 1j * table["hi"]))
        label = f"{corner}: f0 {figures['f0_mhz']:.2f} MHz, Q {figures['q']:.2f}"
        axis.semilogx(table["frequency"] / 1e6, gain, linewidth=1, label=label)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("tuned response (dB)")
    axis.set_ylim(-60, 10)
    axis.legend(fontsize=8, loc="lower left")
    drawing.tight_layout()
    drawing.savefig(path)


def plot_noise(runs, path):
    folders = {corner: run_folder(runs, "noise", corner) for corner in NOISE_CORNERS}
    drawing, axis = figure(f"noise bench at {', '.join(NOISE_CORNERS)}, samples 0\n{netlists(folders.values())}")
    for corner, folder in folders.items():
        figures = run_figures(folder, ["noise_uv"])
        table = read_table(folder / "noise.txt", ["frequency", "onoise_spectrum"])
        label = f"{corner}: {figures['noise_uv']:.0f} uV rms from 0.1 to 10 MHz"
        axis.semilogx(table["frequency"] / 1e6, table["onoise_spectrum"] * 1e9, linewidth=1, label=label)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("differential output noise (nV/sqrt(Hz))")
    axis.set_ylim(bottom=0)
    axis.legend(fontsize=8, loc="upper left")
    drawing.tight_layout()
    drawing.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=pathlib.Path, default=ROOT / "build" / "plots",
                        help="folder that holds one run folder per bench and corner, e.g. tune_tt")
    parser.add_argument("--doc", type=pathlib.Path, default=ROOT / "doc")
    args = parser.parse_args()
    try:
        plot_response(args.runs, args.doc / "response_corners.png")
        plot_noise(args.runs, args.doc / "noise_density.png")
    except MeasureError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
