#!/usr/bin/env python3
"""HD3 of the filter by part, from block runs and from ripple injections into an ideal-hold run."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCHES = ROOT / "benches" / "budget"
CELLS = ["vtoi", "cccs", "rcnet", "cmfb", "bias"]
VARIANTS = {"filter": [], "hold": ["hold.patch"]}

# block benches and the figures of the filter run that they take
BLOCKS = {"block_vtoi": {"vx": ("x1_quiet_v", 1)},
          "block_cccs": {"ixq": ("ix_quiet_ua", 1e-6), "ixac": ("ix_ua", 1e-6), "vcmb": ("vcm_quiet_v", 1),
                         "vb": ("b_mv", 1e-3), "phb": ("b_from_ix_deg", 1)},
          "block_resistors": {"va": ("a_mv", 1e-3), "pha": ("a_deg", 1), "vb": ("b_mv", 1e-3),
                              "phb": ("b_deg", 1), "vtuned": ("vtune_v", 1), "vwl": ("well_quiet_v", 1)}}

# injected 4 MHz amplitudes: volts in series with the hold references, vtune and the wells,
# amperes into ar and into each gate line
# A gets less, because the A loop of cmfb fights the hold and moves ar by about seven times
# A's ripple. At 6 mV on A the ar driver is no longer linear (10 mV of DC shift at ar).
AMPLITUDES = {"b": (2e-3, 6e-3), "a": (0.5e-3, 1.5e-3), "ar": (20e-6, 60e-6), "gate": (25e-9, 75e-9),
              "well": (2e-3, 6e-3), "vtune": (2e-3, 6e-3)}
RIPPLE_NODES = ["b", "a", "ar", "gate", "well", "vtune"]

# a ripple term may take this much; the ripple lines follow from it
TERM_TARGET_DB = -60.0

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$")


def phasor(level_db, phase_deg):
    return 10 ** (level_db / 20) * np.exp(1j * np.radians(phase_deg))


def db(value):
    return 20 * np.log10(abs(value))


def deg(value):
    return float(np.degrees(np.angle(value)))


def read_figures(log):
    figures = {}
    if log.exists():
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def project_copy(destination, patches):
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=ROOT,
                           check=True, capture_output=True, text=True).stdout.split("\0")
    for name in filter(None, files):
        source = ROOT / name
        if source.is_file():
            target = destination / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    for patch in patches:
        subprocess.run(["patch", "-p1", "--quiet", "-i", str(PATCHES / patch)], cwd=destination, check=True)
    subprocess.run(["make", "--quiet", "netlists"], cwd=destination, check=True, stdout=subprocess.DEVNULL)


def environment():
    env = dict(os.environ)
    env["PATH"] = f"{pathlib.Path(sys.executable).parent}{os.pathsep}{env['PATH']}"
    return env


def run_thd(out, variant, inject=None, corner="ff_cold", reuse=False):
    """One probed thd run of a variant on a patched copy; its figures."""
    tag = variant if inject is None else f"{variant}_{inject[0]}_{inject[1]:g}"
    folder = out / tag
    log = folder / "spec" / "thd_probe" / corner / "command.log"
    if reuse and "hd3_re" in read_figures(log):
        return read_figures(log)
    command = "python3 benches/thd_probe.py"
    if inject is not None:
        command += f" --inject {inject[0]}={inject[1]:g}"
    cells = ", ".join(f'"{cell}"' for cell in CELLS)
    bench = f'\n[[bench]]\nname = "thd_probe"\ncommand = "{command}"\ncell = [{cells}]\n'

    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="copy_", dir=out) as copy:
        copy = pathlib.Path(copy)
        project_copy(copy, VARIANTS[variant])
        with open(copy / "signoff" / "biquad.toml", "a") as config:
            config.write(bench)
        result = subprocess.run(
            ["signoff", "sim", "signoff/biquad.toml", "thd_probe", "--schematic", "--corner", corner, "--samples", "0",
             "--out", str(folder), "-j", "1"], cwd=copy, env=environment(), capture_output=True, text=True)
    figures = read_figures(log)
    if result.returncode != 0 or "hd3_re" not in figures:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError(f"run {tag} failed, see {folder}")
    return figures


def run_block(out, bench, corner, trajectory):
    """One block bench in the tree itself, on the filter's trajectory; its figures."""
    folder = out / bench
    # signoff refuses a parameter that a deck does not use
    settings = [f"--at={name}={value:.6g}" for name, value in trajectory.items()]
    result = subprocess.run(
        ["signoff", "sim", "signoff/biquad.toml", bench, "--schematic", "--corner", corner, "--samples", "0", *settings,
         "--out", str(folder), "-j", "1"], cwd=ROOT, env=environment(), capture_output=True, text=True)
    logs = list((folder / "spec" / bench).glob(f"{corner}*/run.log"))
    figures = read_figures(logs[0]) if len(logs) == 1 else {}
    if result.returncode != 0 or not figures:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError(f"block bench {bench} failed, see {folder}")
    return figures


def ripple(figures, node):
    return (figures[f"ripple_{node}_re"] + 1j * figures[f"ripple_{node}_im"]) * 1e-3


def hd3(figures):
    return figures["hd3_re"] + 1j * figures["hd3_im"]


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def sensitivities(reference, injections, nodes):
    """HD3 per volt of 4 MHz ripple at each node, from every injection run at once.

    An injection moves the other references a little as well, so the changes of all of them
    are fitted together; the single-node ratios are printed beside the fit for the scaling check.
    """
    rows, changes = [], []
    for (node, amplitude), figures in injections.items():
        moved = np.array([ripple(figures, other) - ripple(reference, other) for other in nodes])
        change = hd3(figures) - hd3(reference)
        rows.append(moved)
        changes.append(change)
        direct = change / moved[nodes.index(node)]
        show({f"inject_{node}_{amplitude:g}_ripple_mv": 1e3 * abs(moved[nodes.index(node)]),
              f"inject_{node}_{amplitude:g}_hd3_db": figures["hd3_db"],
              f"inject_{node}_{amplitude:g}_change_db": db(change),
              f"inject_{node}_{amplitude:g}_db_per_mv": db(direct * 1e-3),
              f"inject_{node}_{amplitude:g}_deg": deg(direct)})
    fit = np.linalg.lstsq(np.array(rows), np.array(changes), rcond=None)[0]
    result = dict(zip(nodes, fit))
    for node, value in result.items():
        show({f"sensitivity_{node}_db_per_mv": db(value * 1e-3), f"sensitivity_{node}_deg": deg(value)})
    fitted = np.array(rows) @ fit
    show({"fit_worst_error_db": db(np.max(np.abs(fitted - np.array(changes)))),
          "fit_smallest_change_db": db(np.min(np.abs(changes)))})
    return result


def budget(corner, out, jobs, reuse):
    nodes = RIPPLE_NODES
    runs = [("filter", None), ("hold", None)]
    runs += [("hold", (node, amplitude)) for node in nodes for amplitude in AMPLITUDES[node]]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda run: run_thd(out, *run, corner=corner, reuse=reuse), runs))
    full, hold = results[0], results[1]
    injections = {inject: figures for (_, inject), figures in zip(runs[2:], results[2:])}

    full["b_from_ix_deg"] = full["b_deg"] - full["ix_deg"]
    trajectories = {bench: {name: full[figure] * scale for name, (figure, scale) in setting.items()}
                    for bench, setting in BLOCKS.items()}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        blocks = dict(zip(BLOCKS, pool.map(
            lambda bench: run_block(out, bench, corner, trajectories[bench]), BLOCKS)))

    print(f"# corner {corner}")
    show({f"filter_{name}": full[name] for name in ("thd_db", "hd2_db", "hd3_db", "hd3_deg", "vtune_v", "q")})
    show({f"filter_ripple_{node}_mv": full[f"ripple_{node}_mv"] for node in nodes + ["agnd"]})
    show({f"hold_{name}": hold[name] for name in ("thd_db", "hd3_db", "hd3_deg")})
    show({f"hold_ripple_{node}_mv": hold[f"ripple_{node}_mv"] for node in nodes})
    for bench, trajectory in trajectories.items():
        show({f"{bench}_{name}": value for name, value in trajectory.items()})

    # the parts, each referred to the output through the filter's own transfer
    levels = {"vtoi": ("block_vtoi", "hd3_db", "hd3_deg"), "cccs": ("block_cccs", "hd3_db", "hd3_deg"),
              "r1": ("block_resistors", "hd3_r1_boot_db", "hd3_r1_boot_deg"),
              "r2": ("block_resistors", "hd3_r2_boot_db", "hd3_r2_boot_deg")}
    terms = {}
    for part, (bench, level, phase) in levels.items():
        own = phasor(blocks[bench][level], blocks[bench][phase])
        terms[part] = own * phasor(full[f"{part}_to_output_db"], full[f"{part}_to_output_deg"])
        show({f"{part}_own_db": db(own), f"{part}_own_deg": deg(own)})

    # ripple terms at the filter's own ripple, and the line that holds each at the target
    sensitivity = sensitivities(hold, injections, nodes)

    # The chains make part of the gate ripple themselves, through their nonlinear channel
    # charge, and that part is inside their block figures, so the gate term takes the rest.
    chain_ripple = {node: 0 for node in nodes}
    chain_ripple["gate"] = 1e-3 * (blocks["block_resistors"]["gate_ripple_re"]
                                   + 1j * blocks["block_resistors"]["gate_ripple_im"])
    show({"chain_gate_ripple_mv": 1e3 * abs(chain_ripple["gate"]),
          "filter_gate_ripple_beyond_chain_mv": 1e3 * abs(ripple(full, "gate") - chain_ripple["gate"])})
    for node in nodes:
        terms[f"ripple_{node}"] = sensitivity[node] * (ripple(full, node) - chain_ripple[node])
        show({f"line_{node}_mv": 1e3 * 10 ** (TERM_TARGET_DB / 20) / abs(sensitivity[node])})

    total = sum(terms.values())
    for name, value in terms.items():
        show({f"term_{name}_db": db(value), f"term_{name}_deg": deg(value)})
    measured = hd3(full)
    show({"sum_db": db(total), "sum_deg": deg(total),
          "sum_of_amplitudes_db": db(sum(abs(value) for value in terms.values())),
          "filter_hd3_db": db(measured), "filter_hd3_deg": deg(measured),
          "rest_db": db(measured - total), "rest_deg": deg(measured - total)})

    # hold run as a check, the parts with that run's own ripple
    held = sum(terms[part] for part in levels)
    held += sum(sensitivity[node] * (ripple(hold, node) - chain_ripple[node]) for node in nodes)
    show({"hold_predicted_db": db(held), "hold_predicted_deg": deg(held),
          "hold_measured_db": db(hd3(hold)), "hold_measured_deg": deg(hd3(hold))})


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="ff_cold")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "hd3")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="runs side by side, one core each")
    parser.add_argument("--thd", metavar="VARIANT", choices=sorted(VARIANTS),
                        help="one probed thd run of a variant instead of the budget")
    parser.add_argument("--inject", metavar="NODE=AMPLITUDE", help="with --thd: a 4 MHz ripple")
    parser.add_argument("--reuse", action="store_true",
                        help="take the thd runs already complete in --out instead of running them again")
    args = parser.parse_args()
    out = args.out.resolve() / args.corner

    if args.thd:
        inject = None
        if args.inject:
            node, amplitude = args.inject.split("=")
            inject = (node, float(amplitude))
        show(run_thd(out, args.thd, inject, args.corner))
    else:
        budget(args.corner, out, args.jobs, args.reuse)


if __name__ == "__main__":
    main()
