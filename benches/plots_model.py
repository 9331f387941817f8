#!/usr/bin/env python3
"""THD against input amplitude from the model records' table of points, one curve per tone."""

import argparse
import csv
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from model_records import FULL_SCALE, THD_LIMIT, tone_name  # noqa: E402

TITLE = "skbiquad.va at tt, make model-records (rcnet, cmfb, cccs extracted; vtoi, bias schematic)"


def read_points(path):
    curves = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["thd_db"]:
                curves.setdefault(float(row["tone_hz"]), []).append(
                    (float(row["amplitude_v"]), float(row["thd_db"])))
    if not curves:
        sys.exit(f"plots_model: no points in {path}")
    return {tone: sorted(points) for tone, points in sorted(curves.items())}


def plot(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for tone, points in curves.items():
        amplitude = [1e3 * a for a, _ in points]
        axis.semilogx(amplitude, [thd for _, thd in points], marker=".", markersize=3, linewidth=1,
                      label=tone_name(tone).replace("k", " kHz").replace("m", " MHz"))
    axis.axhline(THD_LIMIT, color="black", linewidth=0.8, linestyle="--", label=f"limit {THD_LIMIT:g} dBc")
    axis.axvline(1e3 * FULL_SCALE, color="gray", linewidth=0.6, linestyle=":")
    axis.set_xticks([30, 50, 100, 200, 300, 500, 1000, 1500])
    axis.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlabel("input amplitude, differential peak (mV)")
    axis.set_ylabel("THD (dBc)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower right")
    axis.set_title(TITLE, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("points", type=pathlib.Path)
    parser.add_argument("picture", type=pathlib.Path)
    arguments = parser.parse_args()
    plot(read_points(arguments.points), arguments.picture)


if __name__ == "__main__":
    main()
