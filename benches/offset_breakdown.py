#!/usr/bin/env python3
"""Offset breakdown: the dc bench with mismatch left on in one part of the filter at a time."""

import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from project_copy import copy_project

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["vtoi", "cccs", "rcnet", "cmfb", "bias"]
STORE = ROOT / "build" / "offset"

# Random numbers that one instance takes with mm_ok=1 (ngspice-45 and this kit, see the
# draws action). A MOS instance takes 24 because every branch of the kit's .if blocks is
# evaluated. With mm_ok=0 an instance takes none.
DRAWS = {"sg13_hv_nmos": 24, "sg13_hv_pmos": 24, "rppd": 3, "rhigh": 3, "cap_cmim": 2}

# figures of the dc bench that the breakdown can split, with their scale to mV
FIGURES = {"vos_mv": 1.0, "acm": 1e3, "bcm": 1e3}

DEVICE_LINE = re.compile(r"^X(\S+)\s.*?\s(" + "|".join(DRAWS) + r")\s")

# parts of the breakdown, matched pairs together
PARTS = {
    "vtoi pair M1A-D, M2A-D": ["vtoi.M1A", "vtoi.M1B", "vtoi.M1C", "vtoi.M1D",
                               "vtoi.M2A", "vtoi.M2B", "vtoi.M2C", "vtoi.M2D"],
    "vtoi degeneration R1, R2": ["vtoi.R1", "vtoi.R2"],
    "vtoi tail MREF, MTAIL": ["vtoi.MREF", "vtoi.MTAIL"],
    "cccs input mirror M21, M22": ["cccs.M21", "cccs.M22"],
    "cccs copy M31, M32": ["cccs.M31", "cccs.M32"],
    "cccs nMOS mirror input M41, M42": ["cccs.M41", "cccs.M42"],
    "cccs nMOS mirror output M51, M52": ["cccs.M51", "cccs.M52"],
    "cccs pMOS output M61, M62": ["cccs.M61", "cccs.M62"],
    "cccs pMOS degeneration Rs21-Rs62": ["cccs.Rs21", "cccs.Rs22", "cccs.Rs31", "cccs.Rs32",
                                         "cccs.Rs61", "cccs.Rs62"],
    "cccs nMOS degeneration Rs41-Rs52": ["cccs.Rs41", "cccs.Rs42", "cccs.Rs51", "cccs.Rs52"],
    "cccs cascodes": ["cccs.M21c", "cccs.M22c", "cccs.M31c", "cccs.M32c", "cccs.M41c",
                      "cccs.M42c", "cccs.M51c", "cccs.M52c", "cccs.M61c", "cccs.M62c",
                      "cccs.Mpsc1", "cccs.Mpsc2"],
    "cccs regulated inputs": ["cccs.Mi1", "cccs.Mi2", "cccs.Ma1", "cccs.Ma2", "cccs.Mpl1",
                              "cccs.Mpl2", "cccs.RL1", "cccs.RL2", "cccs.Rb1", "cccs.Rb2"],
    "cccs sources Mps1, Mps2": ["cccs.Mps1", "cccs.Mps2"],
    "cccs split cascodes Mcmc1, Mcmc2": ["cccs.Mcmc1", "cccs.Mcmc2"],
    "cccs sink and local bias": ["cccs.Mcm", "cccs.Mrep", "cccs.Mcr", "cccs.Rcr",
                                 "cccs.Mad", "cccs.Mbn", "cccs.Mbp"],
    "rcnet": ["rcnet"],
    "cmfb": ["cmfb"],
    "bias": ["bias"],
}


# netlist editing

def device_name(instance):
    return instance.split("[")[0]


def selected(cell, instance, selectors):
    for selector in selectors:
        sel_cell, _, sel_device = selector.partition(".")
        if sel_cell == cell and sel_device in ("", instance, device_name(instance)):
            return True
    return False


def edit_netlist(cell, text, selectors):
    lines = []
    for line in text.splitlines():
        match = DEVICE_LINE.match(line)
        if not match or selected(cell, match.group(1), selectors):
            lines.append(line)
            continue
        # A switched-off instance takes no random numbers, which would move every later draw.
        # The dummy takes the same count, so each part sees the draws of the whole-part run.
        lines.append(line + " mm_ok=0")
        draws = "+".join(["agauss(0, 1, 1)"] * DRAWS[match.group(2)])
        name = re.sub(r"\W", "_", match.group(1))
        lines.append(f"Rdraw_{name} 0 0 r='1e12+0*({draws})'")
    return "\n".join(lines) + "\n"


def check_parts():
    instances = set()
    for cell in CELLS:
        text = (ROOT / "build" / "xschem" / f"{cell}.spice").read_text()
        for line in text.splitlines():
            match = DEVICE_LINE.match(line)
            if match and match.group(2) != "cap_cmim":
                instances.add((cell, match.group(1)))
    covered = {(cell, name) for cell, name in instances
               if any(selected(cell, name, selectors) for selectors in PARTS.values())}
    missing = sorted(f"{cell}.{name}" for cell, name in instances - covered)
    if missing:
        sys.exit("instances in no part: " + ", ".join(missing))


# one named run

def netlist_digest():
    digest = hashlib.sha256()
    for cell in CELLS:
        digest.update((ROOT / "build" / "xschem" / f"{cell}.spice").read_bytes())
    return digest.hexdigest()[:16]


def run_folder(corner, name):
    return STORE / corner / re.sub(r"[^\w.+-]", "_", name)


def make_copy(folder, selectors):
    netlists = {}
    for cell in CELLS:
        text = (ROOT / "build" / "xschem" / f"{cell}.spice").read_text()
        netlists[cell] = text if selectors is None else edit_netlist(cell, text, selectors)
    return copy_project(folder, netlists)


def read_figures(out):
    """Every figure of the breakdown from each run's log, in mV, as lists in sample order."""
    runs = {}
    for log in sorted((out / "spec" / "dc").glob("*/run.log")):
        text = log.read_text()
        values = {}
        for figure, scale in FIGURES.items():
            found = re.findall(rf"^{figure}\s*=\s*(\S+)", text, re.M)
            if len(found) != 1:
                sys.exit(f"no {figure} in {log}")
            values[figure] = scale * float(found[0])
        match = re.search(r"_sample_(\d+)$", log.parent.name)
        runs[int(match.group(1)) if match else 0] = values
    return {figure: [runs[key][figure] for key in sorted(runs)] for figure in FIGURES}


def run(name, selectors, corner, samples, jobs):
    folder = run_folder(corner, name)
    folder.mkdir(parents=True, exist_ok=True)
    project = make_copy(folder, selectors)
    out = folder / "sim"
    if out.exists():
        shutil.rmtree(out)
    command = ["signoff", "sim", "signoff/biquad.toml", "dc", "--schematic", "--corner", corner,
               "--samples", str(samples), "-j", str(jobs), "--out", str(out)]
    result = subprocess.run(command, cwd=project, capture_output=True, text=True)
    (folder / "signoff.log").write_text(result.stdout + result.stderr)
    figures = read_figures(out)
    if len(figures["vos_mv"]) != max(samples, 1):
        sys.exit(f"{name}: {len(figures['vos_mv'])} results, see {folder / 'signoff.log'}")

    record = {"name": name, "corner": corner, "samples": samples, "netlists": netlist_digest(),
              "selectors": selectors, "figures": figures}
    (folder / "vos.json").write_text(json.dumps(record, indent=1))
    shutil.rmtree(project)
    return record


def load(corner, name):
    path = run_folder(corner, name) / "vos.json"
    return json.loads(path.read_text()) if path.exists() else None


# statistics

def table(corner, nominal, full, parts, samples, figure="vos_mv"):
    offset = nominal["figures"][figure][0]
    values = full["figures"][figure]
    whole = np.array(values[:samples]) - offset
    variance = np.var(np.array(values) - offset, ddof=1)
    script = "python3 benches/offset_breakdown.py parts" + ("" if figure == "vos_mv" else f" --figure {figure}")

    print(f"\n{corner}, {figure}: {offset:+.3f} mV with no mismatch (`{script} --corner {corner}`, nominal); "
          f"whole part, {len(values)} samples: mean {np.mean(values):+.3f} mV, "
          f"sigma {np.sqrt(variance):.3f} mV, mean + 3 sigma {abs(np.mean(values)) + 3 * np.sqrt(variance):.2f} mV")
    print("| part | sigma (mV) | mean shift (mV) | share of the whole variance (%) | command |")
    print("|---|---|---|---|---|")
    for name, dev in parts:
        sigma = dev.std(ddof=1)
        command = f'`{script} --corner {corner} --samples {samples} "{name}"`'
        print(f"| {name} | {sigma:.3f} | {dev.mean():+.3f} | {100 * sigma**2 / variance:.1f} | {command} |")

    total = np.sum([dev for _, dev in parts], axis=0)
    quadrature = np.sqrt(sum(dev.var(ddof=1) for _, dev in parts))
    residue = whole - total
    print(f"| quadrature sum of the parts | {quadrature:.3f} | | {100 * quadrature**2 / variance:.1f} | |")
    print(f"| per-sample sum of the parts | {total.std(ddof=1):.3f} | {total.mean():+.3f} | | |")
    print(f"| whole part, first {samples} samples | {whole.std(ddof=1):.3f} | {whole.mean():+.3f} | | |")
    print(f"| whole part minus the sum of the parts | {residue.std(ddof=1):.3f} | {residue.mean():+.3f} | | |")

    print("\nlargest per-sample residues (sample, whole, sum of the parts, residue in mV):")
    for index in np.argsort(-np.abs(residue))[:3]:
        print(f"  {index + 1}: {whole[index]:+.3f} {total[index]:+.3f} {residue[index]:+.3f}")


# kit draw counts

def draws():
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder = STORE / "draws"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")
    header = [f".lib {models}/models/cornerMOShv.lib mos_tt_mismatch",
              f".lib {models}/models/cornerRES.lib res_typ_mismatch",
              f".lib {models}/models/cornerCAP.lib cap_typ_mismatch",
              ".option seed=7", "vd d 0 1", "vg g 0 1"]
    probe = "r='agauss(1k, 100, 1)'"

    def values(body, count):
        deck = ["draw count"] + header + body + [".control", "op"]
        deck += [f"print @rp{index}[resistance]" for index in range(1, count + 1)]
        (folder / "deck.sp").write_text("\n".join(deck + [".endc", ".end"]) + "\n")
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
        return re.findall(r"\[resistance\] = (\S+)", result.stdout)

    reference = values([f"rp{index} d 0 {probe}" for index in range(1, 61)], 60)
    devices = {"sg13_hv_nmos": "d g 0 0 sg13_hv_nmos w=5u l=2u ng=1",
               "sg13_hv_pmos": "0 g d d sg13_hv_pmos w=40u l=1u ng=4",
               "rppd": "d 0 0 rppd w=1e-6 l=30e-6 b=0",
               "rhigh": "d 0 0 rhigh w=0.5e-6 l=40e-6 b=0",
               "cap_cmim": "d 0 cap_cmim w=30e-6 l=30e-6"}
    for model, line in devices.items():
        for flag in (1, 0):
            second = values([f"rp1 d 0 {probe}", f"xd {line} mm_ok={flag}", f"rp2 d 0 {probe}"], 2)[1]
            print(f"{model} mm_ok={flag}: {reference.index(second) - 1} draws, table {DRAWS[model] if flag else 0}")

        dummy = "+".join(["agauss(0, 1, 1)"] * DRAWS[model])
        second = values([f"rp1 d 0 {probe}", f"rdummy d 0 r='1e12+0*({dummy})'", f"rp2 d 0 {probe}"], 2)[1]
        print(f"{model} dummy resistor: {reference.index(second) - 1} draws")


# command line

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("action", choices=["parts", "run", "draws"])
    parser.add_argument("names", nargs="*", help="run: NAME CELL[.DEVICE] ...; parts: part names")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--samples", type=int, default=16, help="samples per part")
    parser.add_argument("--full-samples", type=int, default=30)
    parser.add_argument("--figure", choices=sorted(FIGURES), default="vos_mv",
                        help="dc figure to split: the offset, or the common mode of A or B")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--rerun", action="store_true")
    args = parser.parse_args()

    if args.action == "draws":
        draws()
        return
    check_parts()

    # a stored run counts only for the same netlists and sample count
    digest = netlist_digest()

    def ensure(name, selectors, samples):
        record = load(args.corner, name)
        stale = (record is None or record["samples"] != samples or record.get("netlists") != digest
                 or "figures" not in record)
        if stale or args.rerun:
            print(f"running {name} at {args.corner}, {samples} samples", flush=True)
            record = run(name, selectors, args.corner, samples, args.jobs)
        return record

    nominal = ensure("nominal", None, 0)
    full = ensure("whole", None, args.full_samples)

    if args.action == "run":
        name, selectors = args.names[0], args.names[1:]
        record = ensure(name, selectors, args.samples)
        dev = np.array(record["figures"][args.figure]) - nominal["figures"][args.figure][0]
        print(f"{name}, {args.figure}: sigma {dev.std(ddof=1):.3f} mV, mean shift {dev.mean():+.3f} mV")
        return

    unknown = [name for name in args.names if name not in PARTS]
    if unknown:
        sys.exit("no such part: " + ", ".join(unknown))
    parts = []
    for name in args.names or PARTS:
        record = ensure(name, PARTS[name], args.samples)
        parts.append((name, np.array(record["figures"][args.figure]) - nominal["figures"][args.figure][0]))
    table(args.corner, nominal, full, parts, args.samples, args.figure)


if __name__ == "__main__":
    main()
