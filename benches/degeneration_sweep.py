#!/usr/bin/env python3
"""Sweep of the CCCS mirror degeneration: offset at ss_cold and ss_hot, reach and stopband at ss_hot."""

import argparse
import json
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from project_copy import copy_project

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["vtoi", "cccs", "rcnet", "cmfb", "bias"]
STORE = ROOT / "build" / "sweep"

# rppd at the typical sheet: R = RSH l / (w + DW) + END / w
RSH = 260.0
DW = 6e-9
END = 35e-6

# cascode gate replicas in bias: the mirror whose drop each follows, and the current through it
REPLICAS = {"RVCN": ("n", 25e-6), "RVCP": ("p", 10e-6)}
UNIT_CURRENT = 25e-6

OFFSET_CORNERS = ["ss_cold", "ss_hot"]
TUNE_CORNER = "ss_hot"
# the corner where the drop's swing costs most THD
THD_CORNER = "ff_cold"


def rppd_length(resistance, width):
    return (resistance - END / width) * (width + DW) / RSH


def rppd_value(line):
    width = float(re.search(r"\bw=(\S+)", line).group(1))
    length = float(re.search(r"\bl=(\S+)", line).group(1))
    return RSH * length / (width + DW) + END / width


def set_size(line, width, length):
    line = re.sub(r"\bw=\S+", f"w={width:.4g}", line)
    return re.sub(r"\bl=\S+", f"l={length:.4g}", line)


def degenerated(cccs, bias, resistance, width):
    """Netlists with every mirror unit's source resistor at `resistance` (by kind, "p" and "n"),
    and the cascode gates moved by its drop."""
    lines = []
    drawn = {}
    for line in cccs.splitlines():
        match = re.match(r"^XRs(\d)\d\[", line)
        if match:
            kind = "p" if match.group(1) in "236" else "n"
            drawn[kind] = rppd_value(line)
            line = set_size(line, width, rppd_length(resistance[kind], width))
        lines.append(line)
    if sorted(drawn) != ["n", "p"]:
        sys.exit("cccs lacks degeneration resistors")
    cccs = "\n".join(lines) + "\n"

    lines = []
    for line in bias.splitlines():
        name = line.split()[0][1:] if line.startswith("X") else ""
        if name in REPLICAS:
            kind, through = REPLICAS[name]
            # the schematic's value already holds the drop of the schematic's own resistor
            target = rppd_value(line) + (resistance[kind] - drawn[kind]) * UNIT_CURRENT / through
            replica_width = float(re.search(r"\bw=(\S+)", line).group(1))
            line = set_size(line, replica_width, rppd_length(target, replica_width))
        lines.append(line)
    return cccs, "\n".join(lines) + "\n"


# the cascode gate replicas and the mirrors on vcnt in bias, as fractions of a 25 uA unit
PMOS_REPLICAS = {"MRP": 0.4}
NMOS_REPLICAS = {"MRN": 1.0, "MRN2": 0.4, "MT": 0.2, "MOS": 0.2}


def resize(line, width, length):
    line = re.sub(r"\bw=\S+", f"w={width:.4g}u", line)
    return re.sub(r"\bl=\S+", f"l={length:.4g}u", line)


def sized(cccs, bias, pmos, nmos):
    """Mirror units resized (W/L in um), with bias's replicas at the units' current density."""
    sizes = {kind: tuple(float(value) for value in size.split("/")) for kind, size in (("p", pmos), ("n", nmos)) if size}
    lines = []
    for line in cccs.splitlines():
        match = re.match(r"^XM([2-6])[12]\[", line)
        kind = match and ("p" if match.group(1) in "236" else "n")
        if kind in sizes:
            line = resize(line, *sizes[kind])
        lines.append(line)
    cccs = "\n".join(lines) + "\n"

    lines = []
    for line in bias.splitlines():
        name = line.split()[0][1:] if line.startswith("X") else ""
        for kind, replicas in (("p", PMOS_REPLICAS), ("n", NMOS_REPLICAS)):
            if name in replicas and kind in sizes:
                width, length = sizes[kind]
                line = resize(line, width * replicas[name], length)
        lines.append(line)
    return cccs, "\n".join(lines) + "\n"


def bypassed(cccs, side):
    """Bypass capacitors of the mirror units as squares of `side` um."""
    if side is None:
        return cccs
    lines = [re.sub(r"\bw=\S+ l=\S+", f"w={side}e-6 l={side}e-6", line) if re.match(r"^XCs\d\d\[", line) else line
             for line in cccs.splitlines()]
    return "\n".join(lines) + "\n"


def simulate(project, out, bench, corners, samples, jobs):
    command = ["signoff", "sim", "signoff/biquad.toml", bench, "--schematic", "--corner", corners,
               "--samples", str(samples), "-j", str(jobs), "--out", str(out)]
    result = subprocess.run(command, cwd=project, capture_output=True, text=True)
    (out.parent / f"{bench}.log").write_text(result.stdout + result.stderr)


def figures(out, bench, corner, sample_pattern="*"):
    values = {}
    for log in sorted((out / "spec" / bench).glob(f"{corner}{sample_pattern}/*.log")):
        if log.name == "ngspice.log":
            continue
        for name, value in re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M):
            values.setdefault(name, []).append(float(value))
    return values


def point(label, resistance, width, pmos, nmos, bypass, corners, samples, jobs):
    """One design point; resistance is a dict by mirror kind, "p" and "n"."""
    folder = STORE / label
    folder.mkdir(parents=True, exist_ok=True)
    base = {cell: (ROOT / "build" / "xschem" / f"{cell}.spice").read_text() for cell in CELLS}
    cccs, bias = degenerated(base["cccs"], base["bias"], resistance, width)
    cccs, bias = sized(cccs, bias, pmos, nmos)
    netlists = dict(base, cccs=bypassed(cccs, bypass), bias=bias)
    project = copy_project(folder, netlists)

    simulate(project, folder / "dc", "dc", ",".join(corners), samples, jobs)
    simulate(project, folder / "tune", "tune", TUNE_CORNER, 0, 1)
    simulate(project, folder / "thd", "thd", THD_CORNER, 0, 1)
    row = {"label": label, "rs_p_ohm": resistance["p"], "rs_n_ohm": resistance["n"], "w_um": width * 1e6, "pmos": pmos, "nmos": nmos,
           "bypass_um": bypass}
    row["samples"] = samples
    for corner in corners:
        offsets = figures(folder / "dc", "dc", corner, "_sample_*").get("vos_mv", [])
        if len(offsets) != samples:
            sys.exit(f"{label}: {len(offsets)} offsets at {corner}, see {folder / 'dc.log'}")
        row[f"offset_{corner}_mv"] = abs(np.mean(offsets)) + 3 * np.std(offsets, ddof=1)
        row[f"sigma_{corner}_mv"] = np.std(offsets, ddof=1)
    tuned = figures(folder / "tune", "tune", TUNE_CORNER)
    # a point that does not tune prints f0 alone, and is a result too
    row["tuned"] = not (set(tuned) == {"f0_mhz"} and len(tuned["f0_mhz"]) == 1)
    for name in ("reach_mhz", "atten60_db", "q", "f0_mhz", "vtune_v"):
        if not row["tuned"]:
            row[name] = tuned.get(name, [None])[0]
        elif len(tuned.get(name, [])) != 1:
            sys.exit(f"{label}: no single {name}, see {folder}")
        else:
            row[name] = tuned[name][0]
    distortion = figures(folder / "thd", "thd", THD_CORNER).get("thd_db", [])
    if len(distortion) != 1:
        sys.exit(f"{label}: no single thd_db at {THD_CORNER}, see {folder}")
    row["thd_db"] = distortion[0]
    (folder / "row.json").write_text(json.dumps(row, indent=1))
    shutil.rmtree(project)
    return row


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rs", type=float, nargs="+", required=True, help="source resistance per unit, ohm")
    parser.add_argument("--rs-n", type=float, help="nMOS units' source resistance, ohm (as --rs if unset)")
    parser.add_argument("--width", type=float, default=2e-6, help="rppd width, m")
    parser.add_argument("--pmos", help="pMOS unit W/L in um (schematic's if unset)")
    parser.add_argument("--nmos", help="nMOS unit W/L in um (schematic's if unset)")
    parser.add_argument("--bypass", type=float, help="bypass capacitor side in um (schematic's if unset)")
    parser.add_argument("--corners", default=",".join(OFFSET_CORNERS), help="corners of the offset runs")
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples of the offset runs")
    parser.add_argument("--tag", default="", help="added to each point's folder name")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="points run at once, 2 cores each")
    args = parser.parse_args()

    points = [dict(p=value, n=value if args.rs_n is None else args.rs_n) for value in args.rs]
    labels = [f"rs{values['p'] / 1e3:g}k_{values['n'] / 1e3:g}k_w{args.width * 1e6:g}{args.tag}" for values in points]
    with ThreadPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(lambda item: point(item[0], item[1], args.width, args.pmos, args.nmos, args.bypass,
                                               args.corners.split(","), args.samples, 2),
                             zip(labels, points)))
    corners = args.corners.split(",")
    offsets = " | ".join(f"offset {corner}, sigma" for corner in corners)
    print(f"| R_s pMOS | R_s nMOS | rppd w | pMOS unit | nMOS unit | bypass | {offsets} | reach {TUNE_CORNER} "
          f"| stopband {TUNE_CORNER} | Q {TUNE_CORNER} | THD {THD_CORNER} |")
    print("|---" * (10 + len(corners)) + "|")
    for row in rows:
        offsets = " | ".join(f"{row[f'offset_{corner}_mv']:.2f} mV, {row[f'sigma_{corner}_mv']:.2f} mV"
                             for corner in corners)
        if row["tuned"]:
            tuned = f"{row['reach_mhz']:.2f} MHz | {row['atten60_db']:.2f} dB | {row['q']:.3f}"
        else:
            tuned = f"does not tune, f0 {row['f0_mhz']:.2f} MHz at vss | |"
        tuned += f" | {row['thd_db']:.1f} dBc"
        print(f"| {row['rs_p_ohm'] / 1e3:g} kohm | {row['rs_n_ohm'] / 1e3:g} kohm | {row['w_um']:g} um "
              f"| {row['pmos'] or 'as drawn'} | {row['nmos'] or 'as drawn'} | {row['bypass_um'] or 'as drawn'} "
              f"| {offsets} | {tuned} |")

if __name__ == "__main__":
    main()
