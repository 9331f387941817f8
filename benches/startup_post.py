#!/usr/bin/env python3
"""Settling time after the supply ramp, from the startup deck's record."""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.settle import settle_time  # noqa: E402
from measure.table import read_table  # noqa: E402
from measure.worst import larger_magnitude  # noqa: E402

# supply current at tt of this revision (startup bench, schematic: 2.40 mA; 2.07 to 2.81 mA
# over the five corners); half of it marks a dead circuit. With the bias core dead, the
# common-mode holds, fed from iref, still draw 1.05 to 1.09 mA, so the line must sit above that.
DESIGN_SUPPLY_CURRENT = 2.4e-3


def main():
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    ramp = float(os.environ["SIGNOFF_TRAMP_US"]) * 1e-6
    table = read_table(workdir / "startup.txt", ["time", "supply", "acm", "bcm"], allow_repeats=True)
    worst = larger_magnitude(table["acm"], table["bcm"])
    try:
        settle = settle_time(table["time"], table["supply"], worst, ramp, DESIGN_SUPPLY_CURRENT)
    except MeasureError as error:
        # a dead or unsettled circuit has no settling time: no figure, so the row fails
        print(f"startup: {error}", file=sys.stderr)
        return
    print(f"settle_us = {settle * 1e6:.4g}")


if __name__ == "__main__":
    main()
