#!/usr/bin/env python3
"""Main job: tune the schematic filter at tt, print its figures and plot its response."""

import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import filterbench  # noqa: E402

CELLS = ["vtoi", "cccs", "rcnet", "cmfb", "bias"]
MODELS = ["cornerMOShv.lib mos_tt", "cornerRES.lib res_typ", "cornerCAP.lib cap_typ"]


def main():
    workdir = ROOT / "build" / "main"
    workdir.mkdir(parents=True, exist_ok=True)
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

    header = workdir / "header.spice"
    header.write_text("".join(f".lib {models / line.split()[0]} {line.split()[1]}\n" for line in MODELS)
                      + ".temp 27\n.param vdd=3.3\n")
    netlist = workdir / "cells.spice"
    netlist.write_text("".join((ROOT / "build" / "xschem" / f"{cell}.spice").read_text() for cell in CELLS))
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(workdir),
                      SIGNOFF_VDD="3.3", SIGNOFF_CORNER="tt")

    figures, f, h = filterbench.tuned_response(workdir)
    if figures is None:
        sys.exit("main: the filter did not tune to 10 MHz at tt")
    for name in ("f0_mhz", "q", "gain_dc_db", "atten60_db", "vtune_v"):
        print(f"{name} = {figures[name]:.4g}")
    plot(f, h, figures, ROOT / "doc" / "response_tt.png")


def plot(f, h, figures, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogx(f / 1e6, 20 * np.log10(np.abs(h)), color="tab:blue")
    axis.axvline(10, color="gray", linewidth=0.6, linestyle="--")
    axis.axvline(60, color="gray", linewidth=0.6, linestyle="--")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-60, 10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_title(f"schematic, tt: f0 {figures['f0_mhz']:.2f} MHz, Q {figures['q']:.2f}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    main()
