#!/usr/bin/env python3
"""thd bench with probes: harmonic phasors, node trajectories and 4 MHz ripple, with optional injection."""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import filterbench as fb  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.response import pole_pair  # noqa: E402
from measure.spectrum import harmonics_db, thd_db, window_mean  # noqa: E402

TONE = 2e6
RIPPLE = 2 * TONE
WINDOW, STOP = fb.thd_window(TONE)
POINTS_PER_PERIOD = 64

# pins of the blocks in the top level
CCCS_PINS = {"x1": 3, "x2": 4, "b1": 5, "b2": 6}
RCNET_PINS = {"vtune": 8, "well": 9}
CHAIN_ENDS = {"xmr11": "ar", "xmr12": "ar", "xmr22": "b1", "xmr24": "b2"}

# antiphase AC test currents into B, across R1 and across R2, for the transimpedance to A at 3f
TEST_CURRENTS = [
    "iacb1 0 b1 dc 0 ac {acb}", "iacb2 0 b2 dc 0 ac {-acb}",
    "iacr11 outp ar dc 0 ac {acr1}", "iacr12 outn ar dc 0 ac {-acr1}",
    "iacr21 outp b1 dc 0 ac {acr2}", "iacr22 outn b2 dc 0 ac {-acr2}"]
TONE_SOURCES = f"""
.param acin=0.5 acb=0 acr1=0 acr2=0
vginp0 ginp vmid dc 0 ac {{acin}} sin(0 {{fsd/2}} {{tone}} {{tone_on}})
vginn0 ginn vmid dc 0 ac {{-acin}} sin(0 {{-fsd/2}} {{tone}} {{tone_on}})
"""


def phasors(time, signal, freqs, window, origin):
    """Complex peak amplitudes over a window of whole periods, phase against `origin`."""
    start, stop = window
    freqs = np.atleast_1d(freqs)
    count = int(np.ceil(POINTS_PER_PERIOD * freqs.max() * (stop - start)))
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, signal)
    return 2 / count * np.exp(-2j * np.pi * np.outer(freqs, grid - origin)) @ samples


def at_frequency(f, h, frequency):
    magnitude = np.interp(frequency, f, np.abs(h))
    return magnitude * np.exp(1j * np.interp(frequency, f, np.unwrap(np.angle(h))))


def referred(factor):
    # normalised so that X3 conj(X1)^3 / |X1|^4 of a part becomes that of the output
    return {"db": 20 * np.log10(abs(factor)), "deg": float(np.degrees(np.angle(factor)))}


def sine_phase_deg(phasor):
    # phase of a sin() that starts at the origin
    return float(np.degrees(np.angle(phasor * 1j)))


def resistor_units(netlist):
    """Drain, gate and source nets of the resistor units of rcnet, in netlist order."""
    inside = False
    units = []
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "rcnet"
        elif inside and words[0].lower().startswith("xmr"):
            units.append((words[1].lower(), words[2].lower(), words[3].lower()))
    return units


def gate_lines(netlist):
    return [gate for _, gate, _ in resistor_units(netlist) if gate != "vtune"]


def append_to_subckt(text, subckt, extra):
    lines = text.splitlines()
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() == subckt
        elif inside and words and words[0].lower().startswith(".ends"):
            lines[index:index] = extra
            return "\n".join(lines) + "\n"
    raise fb.SimulationError(f"no subcircuit {subckt}")


def with_source(text, name, stimulus):
    """Append a stimulus to the voltage source `name`, which must stand at 0 V DC."""
    pattern = re.compile(rf"^({name}\s+\S+\s+\S+\s+dc\s+0)\s*$", re.IGNORECASE | re.MULTILINE)
    text, count = pattern.subn(rf"\1 {stimulus}", text)
    if count != 1:
        raise fb.SimulationError(f"no source {name} at 0 V to inject into")
    return text


def build(inject):
    top = (ROOT / "spice" / "skbiquad.sp").read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # current probes at the CCCS inputs and outputs and at one end of each resistor chain
    for pin, index in CCCS_PINS.items():
        top = fb.splice(top, "skbiquad", "xcccs", index, f"{pin}c", [f"vpr{pin} {pin}c {pin} 0"])
    for device, net in CHAIN_ENDS.items():
        netlist = fb.splice(netlist, "rcnet", device, 1, f"{net}{device}", [f"vpr{device} {net}{device} {net} 0"])
    top = append_to_subckt(top, "skbiquad", TEST_CURRENTS)
    nets = {"ar": "xdut.ar", "well": "xdut.vwell", "vtune": "vtune"}

    if inject:
        node, amplitude = inject
        stimulus = f"sin(0 {amplitude:g} {RIPPLE:g} {fb.THD_TONE_ON:g})"
        if node in ("a", "b"):
            top = with_source(top, f"vhold{node}", stimulus)
        elif node == "ar":
            # ar is driven from cmfb, so a series source would move the cmfb side instead;
            # a current is injected and the change of ar measured
            top = append_to_subckt(top, "skbiquad", [f"iinjar 0 ar dc 0 {stimulus}"])
        elif node in RCNET_PINS:
            # a series source at the rcnet pin, so only the network sees the ripple
            net = f"{node}inj"
            source = {"vtune": "vtune", "well": "vwell"}[node]
            top = fb.splice(top, "skbiquad", "xrcnet", RCNET_PINS[node], net,
                            [f"vinj{node} {net} {source} dc 0 {stimulus}"])
            nets[node] = f"xdut.{net}"
        elif node == "gate":
            extra = [f"iinj{line} 0 {line} dc 0 {stimulus}" for line in gate_lines(netlist)]
            if not extra:
                raise fb.SimulationError("the gates share vtune, so there is no gate line to inject into")
            netlist = append_to_subckt(netlist, "rcnet", extra)
        else:
            raise fb.SimulationError(f"unknown injection node {node}")
    return top, netlist, nets


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--inject", help="NODE=AMPLITUDE, NODE one of a, b, ar, gate, well, vtune "
                        "(volts, or amperes into ar and into each gate line)")
    args = parser.parse_args()
    inject = None
    if args.inject:
        node, amplitude = args.inject.split("=")
        inject = (node, float(amplitude))

    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = fb.supply()
    try:
        top, netlist, nets = build(inject)
        body = (f".param fsd={fb.FULL_SCALE_DIFF:g} tone={TONE:g} tone_on={fb.THD_TONE_ON:g}\n"
                + TONE_SOURCES)
        spice = fb.Spice(fb.write_deck(workdir, "thd", body, netlist=netlist, top=top), workdir)
        vtune = fb.tuned_or_report(spice, workdir, vdd)
        if vtune is None:
            sys.exit(1)
        f, h = fb.response(spice, workdir, vtune, vdd)

        # transimpedance to A per unit of antiphase test current, input off
        transimpedance = {}
        for name in ("acb", "acr1", "acr2"):
            spice.run("alterparam acin=0", f"alterparam {name}=0.5", "reset")
            _, z = fb.response(spice, workdir, vtune, vdd)
            transimpedance[name] = at_frequency(f, z, 3 * TONE)
            spice.run("alterparam acin=0.5", f"alterparam {name}=0", "reset")
        spice.run(f"alter vtune dc={vtune:.6f}")

        units = [unit for unit in resistor_units(netlist) if unit[1] != "vtune"]
        probes = {"a1": "v(outp)", "a2": "v(outn)", "b1": "v(xdut.b1)", "b2": "v(xdut.b2)",
                  "agnd": "v(agnd)", "x1": "v(xdut.x1)", "vcm": "v(xdut.vcm)",
                  "ar": f"v({nets['ar']})", "well": f"v({nets['well']})", "vtune": f"v({nets['vtune']})"}
        for unit in units:
            for net in unit:
                probes.setdefault(net, f"v(xdut.xrcnet.{net})")
        probes.update({f"i_{pin}": f"v.xdut.vpr{pin}#branch" for pin in CCCS_PINS})
        probes.update({f"i_{device}": f"v.xdut.xrcnet.vpr{device}#branch" for device in CHAIN_ENDS})
        data = fb.transient(spice, workdir, STOP, "0.5n", list(probes.values()))
        spice.close()
    except (fb.SimulationError, MeasureError) as error:
        print(f"thd_probe: {error}", file=sys.stderr)
        sys.exit(1)

    time = data["time"]
    trace = {name: data[vector] for name, vector in probes.items()}
    window = WINDOW
    quiet = (fb.THD_TONE_ON - 1e-6, fb.THD_TONE_ON)
    origin = fb.THD_TONE_ON

    # output spectrum
    output = trace["a1"] - trace["a2"]
    hd2, hd3 = harmonics_db(time, output, TONE, window)
    first, _, third = phasors(time, output, [TONE, 2 * TONE, 3 * TONE], window, origin)
    hd3_phasor = third / first * (np.conj(first) / abs(first)) ** 2
    f0, q = pole_pair(f, h)
    figures = dict(thd_db=thd_db(time, output, TONE, window), hd2_db=hd2, hd3_db=hd3,
                   hd3_re=hd3_phasor.real, hd3_im=hd3_phasor.imag,
                   hd3_deg=float(np.degrees(np.angle(hd3_phasor))),
                   vtune_v=vtune, f0_mhz=f0 / 1e6, q=q)
    fundamental = at_frequency(f, h, TONE)
    vtoi = referred(at_frequency(f, h, 3 * TONE) / fundamental ** 3 * abs(fundamental) ** 2)
    figures.update(vtoi_to_output_db=vtoi["db"], vtoi_to_output_deg=vtoi["deg"])

    # fundamentals of the half-differential voltages and currents
    halves = {"a": (trace["a1"] - trace["a2"]) / 2, "b": (trace["b1"] - trace["b2"]) / 2,
              "ix": (trace["i_x1"] - trace["i_x2"]) / 2, "ib": (trace["i_b1"] - trace["i_b2"]) / 2,
              "ir1": (trace["i_xmr11"] - trace["i_xmr12"]) / 2, "ir2": (trace["i_xmr22"] - trace["i_xmr24"]) / 2}
    scale = {"a": ("mv", 1e3), "b": ("mv", 1e3), "ix": ("ua", 1e6), "ib": ("ua", 1e6),
             "ir1": ("ua", 1e6), "ir2": ("ua", 1e6)}
    for name, signal in halves.items():
        unit, factor = scale[name]
        phasor = phasors(time, signal, [TONE], window, origin)[0]
        figures[f"{name}_{unit}"] = factor * abs(phasor)
        figures[f"{name}_deg"] = sine_phase_deg(phasor)
    # a part's HD3, of its own current, referred to the output's; the test currents flow
    # the way the probes count the parts' currents
    a_phasor = phasors(time, halves["a"], [TONE], window, origin)[0]
    for part, current, name in (("cccs", "ib", "acb"), ("r1", "ir1", "acr1"), ("r2", "ir2", "acr2")):
        ratio = phasors(time, halves[current], [TONE], window, origin)[0] / a_phasor
        factor = referred(transimpedance[name] * ratio ** 3 / abs(ratio) ** 2)
        figures[f"{part}_to_output_db"] = factor["db"]
        figures[f"{part}_to_output_deg"] = factor["deg"]
    ix = phasors(time, halves["ix"], [TONE], window, origin)[0]
    ib = phasors(time, halves["ib"], [TONE], window, origin)[0]
    figures["k_ratio"] = abs(ib / ix)
    figures["k_deg"] = float(np.degrees(np.angle(ib / ix)))

    # quiescent levels before the tone and means under it
    agnd = trace["agnd"]
    for name, signal in (("ix", (trace["i_x1"] + trace["i_x2"]) / 2),
                         ("ib", (trace["i_b1"] + trace["i_b2"]) / 2)):
        figures[f"{name}_quiet_ua"] = 1e6 * window_mean(time, signal, quiet)
        figures[f"{name}_mean_ua"] = 1e6 * window_mean(time, signal, window)
    for name in ("agnd", "x1", "vcm", "well", "ar", "vtune"):
        figures[f"{name}_quiet_v"] = window_mean(time, trace[name], quiet)
        figures[f"{name}_mean_v"] = window_mean(time, trace[name], window)

    # 4 MHz ripple against agnd, with its phasor for the injection differences
    ripple = {"a": (trace["a1"] + trace["a2"]) / 2 - agnd, "b": (trace["b1"] + trace["b2"]) / 2 - agnd,
              "ar": trace["ar"] - agnd, "well": trace["well"], "vtune": trace["vtune"], "agnd": agnd}
    # each gate line against the mean of its own unit's ends, which is what the bootstrap holds
    if units:
        against_channel = {gate: trace[gate] - (trace[drain] + trace[source]) / 2
                           for drain, gate, source in units}
        ripple["gate"] = np.mean(list(against_channel.values()), axis=0)
        ripple.update({f"gate_{gate}": value for gate, value in against_channel.items()})
        ripple["gate_line"] = np.mean([trace[gate] for _, gate, _ in units], axis=0)
    for name, signal in ripple.items():
        phasor = 1e3 * phasors(time, signal, [RIPPLE], window, origin)[0]
        figures[f"ripple_{name}_mv"] = abs(phasor)
        figures[f"ripple_{name}_re"] = phasor.real
        figures[f"ripple_{name}_im"] = phasor.imag
    for name in ("a", "b"):
        figures[f"shift_{name}_mv"] = 1e3 * (window_mean(time, ripple[name], window)
                                             - window_mean(time, ripple[name], quiet))
    fb.report(**figures)


if __name__ == "__main__":
    main()
