#!/usr/bin/env python3
"""Model bench: skbiquad.va from block simulations at one corner, against the transistor filter."""

import argparse
import json
import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import filterbench as fb  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.conductance import anchor, fit_softplus  # noqa: E402
from measure.dc import offset_mv  # noqa: E402
from measure.harmonics import memory_terms, phasors, series_terms  # noqa: E402
from measure.response import attenuation_db, dc_gain_db, pole_pair  # noqa: E402
from measure.spectrum import harmonics_db, thd_db  # noqa: E402
from measure.table import read_table  # noqa: E402
from model import network  # noqa: E402

OSDI = ROOT / "build" / "model" / "skbiquad.osdi"
TONE = 2e6
FULL_SCALE = fb.FULL_SCALE_DIFF
# block transients: settle, then eight periods of the tone
SETTLE = 1e-6
# the CCCS input regulation is AC-coupled (a pole near 90 kHz), and the tail that the tone's start
# leaves in the X voltage lasts several us: at 1 us it read as -26 dB of differential HD2
CCCS_SETTLE = 15e-6
PERIODS = 8
# vtune points of the resistor law, over the search's range
LAW_POINTS = 14
# frequency at which the network's elements are read
ELEMENT_FREQUENCY = 10e6
LOW_FREQUENCY = 1e4
STOPBAND = 60e6
WORST_LAW_ERROR = 0.05


# decks

def block_deck(workdir, name, body):
    """A deck of blocks alone, with the corner's models and the cells under test."""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "cells.sp").write_text(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    fb.spice_init(workdir)
    deck = workdir / f"{name}.sp"
    deck.write_text("\n".join([
        f"* skbiquad model bench, {name} block at {os.environ.get('SIGNOFF_CORNER', 'unknown')}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        ".include cells.sp",
        f".param vdd={fb.supply()}",
        ".option method=gear reltol=1e-4 trtol=1 rshunt=1e12",
        body,
        ".end",
        ""]))
    return deck


BIAS = """
xbias vdd vss iref agnd ivtoi icccs icmfb vcp vcn vwell bias
vsup vdd 0 {vdd}
vgnd vss 0 0
vagnd agnd 0 {vdd/2}
iref 0 iref 20u
cvcp vcp 0 0.2p
cvcn vcn 0 0.2p
cwell vwell 0 1p
"""


def diode(net):
    return f"xml{net} {net} {net} 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1\n"


def sine(level, phasor, frequency=None):
    """A source at `level` plus Re(phasor exp(j w t)) from t = 0, at the tone unless given."""
    frequency = TONE if frequency is None else frequency
    phase = math.degrees(np.angle(phasor)) + 90
    return f"sin({level:.9g} {abs(phasor):.9g} {frequency:g} 0 0 {phase:.6f})"


def complex_value(spice, expression):
    return complex(spice.value(f"real({expression})"), spice.value(f"imag({expression})"))


def single_ac(spice, frequency):
    spice.run(f"ac lin 1 {frequency:g} {frequency:g}")


def tone_record(spice, workdir, nodes, settle=SETTLE):
    """Transient of one settle time and eight periods of the tone; phasors 1 to 3 of each node."""
    stop = settle + PERIODS / TONE
    data = fb.transient(spice, workdir, f"{stop:g}", f"{fb.tone_step(TONE):g}", nodes)
    window = (settle, stop)
    return {node: phasors(data["time"], data[node], TONE, [1, 2, 3], window) for node in nodes}


# the transistor filter

def transistor_filter(workdir):
    """Tune the transistor filter as the tune bench does; its figures and operating point."""
    vdd = fb.supply()
    workdir.mkdir(parents=True, exist_ok=True)
    spice = fb.Spice(fb.write_deck(workdir, "filter", fb.AC_SOURCES), workdir)
    search, responses = fb.tuning_search(spice, workdir, vdd)
    vtune, _ = search.result()
    if vtune is None:
        raise fb.NotWorking("the transistor filter shows no pole pair anywhere in the tuning range")
    f, h, plot = responses[vtune]
    f0, q = pole_pair(f, h)
    point = dict(vtune=vtune, within=search.within(), f0=f0, q=q, gain_dc_db=dc_gain_db(f, h),
                 atten60_db=attenuation_db(f, h, at=60e6))
    # levels from the checked operating point of the tuned probe
    for node in ("x1", "x2", "b1", "b2", "ar", "vwell", "vcm"):
        point[node] = spice.value(f"{plot}.v(xdut.{node})")
    for node in ("agnd", "outp", "outn"):
        point[node] = spice.value(f"{plot}.v({node})")
    point["a"] = (point["outp"] + point["outn"]) / 2
    point["b"] = (point["b1"] + point["b2"]) / 2
    point["x"] = (point["x1"] + point["x2"]) / 2
    point["idd"] = -spice.value(f"{plot}.i(vdd)")
    spice.close()
    return point


# blocks

def characterise_vtoi(workdir, point):
    body = BIAS + diode("icccs") + diode("icmfb") + f"""
xdut vdd vss inp inn x1 x2 ivtoi vtoi
vinp inp agnd dc 0 ac 0.5 {sine(0, FULL_SCALE / 2)}
vinn inn agnd dc 0 ac -0.5 {sine(0, -FULL_SCALE / 2)}
vx1 x1 0 dc {point['x1']:.6f}
vx2 x2 0 dc {point['x2']:.6f}
"""
    spice = fb.Spice(block_deck(workdir, "vtoi", body), workdir)
    spice.run("op")
    quiescent = spice.value("i(vx1)"), spice.value("i(vx2)")

    # i(vx) is the current that vtoi drives into X
    single_ac(spice, LOW_FREQUENCY)
    gm = complex_value(spice, "i(vx1)-i(vx2)").real
    single_ac(spice, ELEMENT_FREQUENCY)
    tau = (gm / complex_value(spice, "i(vx1)-i(vx2)")).imag / (2 * np.pi * ELEMENT_FREQUENCY)

    record = tone_record(spice, workdir, ["i(vx1)", "i(vx2)"])
    spice.close()
    current = [a - b for a, b in zip(record["i(vx1)"], record["i(vx2)"])]
    k2, k3 = series_terms(FULL_SCALE, *current, gain=gm)
    return dict(gm=gm, tau_gm=max(tau, 0.0), vos=-(quiescent[0] - quiescent[1]) / gm, k2=k2, k3=k3,
                itail=-(quiescent[0] + quiescent[1]), icut=-(quiescent[0] + quiescent[1]) / 2)


def cccs_body(point, ixq, drive_x, drive_b):
    """The x sources sink the vtoi's quiescent current, and drive_x per half flows into the CCCS."""
    return BIAS + diode("ivtoi") + diode("icmfb") + f"""
xdut vdd vss x1 x2 b1 b2 vcm vcp vcn icccs cccs
ix1 x1 0 dc {ixq:.6g} ac {-drive_x}
ix2 x2 0 dc {ixq:.6g} ac {drive_x}
vb1 b1 0 dc {point['b1']:.6f} ac {drive_b}
vb2 b2 0 dc {point['b2']:.6f} ac {-drive_b}
vvcm vcm 0 dc {point['vcm']:.6f}
"""


def characterise_cccs(workdir, point, ixq):
    # input current drive: ac into the CCCS at x1, out at x2, so w = i_in1 - i_in2 = 1
    spice = fb.Spice(block_deck(workdir / "input", "cccs", cccs_body(point, ixq, 0.5, 0)),
                     workdir / "input")
    spice.run("op")
    offset = spice.value("i(vb1)-i(vb2)")
    single_ac(spice, LOW_FREQUENCY)
    kgain = complex_value(spice, "i(vb1)-i(vb2)").real
    single_ac(spice, ELEMENT_FREQUENCY)
    lag = kgain / complex_value(spice, "i(vb1)-i(vb2)")
    impedance = complex_value(spice, "v(x1)-v(x2)")
    # above the regulation's band the input turns inductive, which sets the stopband floor
    single_ac(spice, STOPBAND)
    inductance = complex_value(spice, "v(x1)-v(x2)").imag / (2 * np.pi * STOPBAND)
    spice.close()

    # output drive: B swings, the inputs carry their quiescent current only
    spice = fb.Spice(block_deck(workdir / "output", "cccs", cccs_body(point, ixq, 0, 0.5)),
                     workdir / "output")
    single_ac(spice, ELEMENT_FREQUENCY)
    admittance = -complex_value(spice, "i(vb1)-i(vb2)")
    spice.close()

    omega = 2 * np.pi * ELEMENT_FREQUENCY
    return dict(kgain=kgain, tau_k=max(lag.imag / omega, 0.0), ios=offset, rin=impedance.real,
                lin=max(inductance, 0.0), gout=max(admittance.real, 0.0), cout=max(admittance.imag / omega, 0.0))


def cccs_distortion(workdir, point, ixq, kgain, rin, half):
    """Distortion terms of the CCCS with the filter's full-scale X current and B swing at the tone.

    The output gives the static terms m2, m3 and the derivative terms n2, n3, and the input
    voltage of half 1 gives e2, e3 against its current.
    """
    a, b, x, current = half
    body = BIAS + diode("ivtoi") + diode("icmfb") + f"""
xdut vdd vss x1 x2 b1 b2 vcm vcp vcn icccs cccs
ix1 x1 0 {sine(ixq, -current)}
ix2 x2 0 {sine(ixq, current)}
vb1 b1 0 {sine(point['b1'], b)}
vb2 b2 0 {sine(point['b2'], -b)}
vvcm vcm 0 dc {point['vcm']:.6f}
"""
    spice = fb.Spice(block_deck(workdir, "cccs", body), workdir)
    record = tone_record(spice, workdir, ["i(vb1)", "i(vb2)", "v(x1)"], settle=CCCS_SETTLE)
    spice.close()
    output = [p - n for p, n in zip(record["i(vb1)"], record["i(vb2)"])]
    # most of the mirrors' third order lies in quadrature with the fundamental: their lag
    # moves with their current
    m2, n2, m3, n3 = memory_terms(2 * current, *output, TONE, gain=kgain)
    # the input of half 1 carries the current phasor into the CCCS; its resistive part is
    # nonlinear beside the reactance, so its terms are read against the current
    e2, e3 = series_terms(current, *record["v(x1)"], gain=rin, against_drive=True)
    return dict(m2=m2, n2=n2, m3=m3, n3=n3, e2=e2, e3=e3)


def characterise_cmfb(workdir, point):
    """Differential admittance of the sense networks at A and at B, with vcm and ar held."""
    body = BIAS + diode("ivtoi") + diode("icccs") + f"""
xdut vdd vss agnd a1 a2 b1 b2 vcm ar icmfb cmfb
.param da=0 db=0
va1 a1 0 dc {point['a']:.6f} ac {{da}}
va2 a2 0 dc {point['a']:.6f} ac {{-da}}
vb1 b1 0 dc {point['b']:.6f} ac {{db}}
vb2 b2 0 dc {point['b']:.6f} ac {{-db}}
vvcm vcm 0 dc {point['vcm']:.6f}
var ar 0 dc {point['ar']:.6f}
"""
    spice = fb.Spice(block_deck(workdir, "cmfb", body), workdir)
    omega = 2 * np.pi * ELEMENT_FREQUENCY
    load = {}
    for node in "ab":
        spice.run(*[f"alterparam d{n}={0.5 if n == node else 0}" for n in "ab"], "reset")
        single_ac(spice, ELEMENT_FREQUENCY)
        y = -complex_value(spice, f"i(v{node}1)-i(v{node}2)")
        load[f"g{node}"] = max(y.real, 0.0)
        load[f"c{node}"] = max(y.imag / omega, 0.0)
    spice.close()
    return load


RCNET = """
xdut a1 a2 b1 b2 x1 x2 ar vtune vwell vss agnd rcnet
vgnd vss 0 0
vagnd agnd 0 {point[agnd]:.6f}
var ar 0 dc {point[ar]:.6f}
vwell vwell 0 dc {point[vwell]:.6f}
vtune vtune 0 dc {vtune:.6f}
"""


def characterise_rcnet(workdir, point, vtune_points, vtune):
    drives = ".param da=0 db=0 dx=0\n" + "".join(
        f"v{node}1 {node}1 0 dc {point[level]:.6f} ac {{d{node}}}\n"
        f"v{node}2 {node}2 0 dc {point[level]:.6f} ac {{-d{node}}}\n"
        for node, level in (("a", "a"), ("b", "b"), ("x", "x")))
    body = RCNET.format(point=point, vtune=vtune) + drives
    spice = fb.Spice(block_deck(workdir, "rcnet", body), workdir)
    omega = 2 * np.pi * ELEMENT_FREQUENCY

    # each half's currents into the network for 0.5 V per half at one pair of nodes
    def admittances(node, level):
        spice.run(*[f"alterparam d{n}={0.5 if n == node else 0}" for n in "abx"], "reset",
                  f"alter vtune dc={level:.6f}")
        single_ac(spice, ELEMENT_FREQUENCY)
        return {n: -complex_value(spice, f"i(v{n}1)-i(v{n}2)") for n in "abx"}

    law = []
    for level in vtune_points:
        y = admittances("a", level)
        law.append((y["a"].real + y["b"].real, -y["b"].real))

    ya, yb, yx = admittances("a", vtune), admittances("b", vtune), admittances("x", vtune)
    spice.close()
    cab = max(-ya["b"].imag / omega, 0.0)
    c1 = -ya["x"].imag / omega
    elements = dict(c1=c1, c3=ya["a"].imag / omega - c1 - cab, c2=yb["b"].imag / omega - cab,
                    cab=cab, cx=max(yx["x"].imag / omega - c1, 0.0),
                    g1=ya["a"].real + ya["b"].real, g2=-ya["b"].real)
    return elements, np.array(law)


def rcnet_distortion(workdir, point, vtune, half, g1, g2):
    """Series terms of R1 and R2 with A, B and X at the filter's full-scale phasors."""
    a, b, x, _ = half
    body = RCNET.format(point=point, vtune=vtune) + "".join(
        f"v{node}1 {node}1 0 {sine(level, phasor)}\nv{node}2 {node}2 0 {sine(level, -phasor)}\n"
        for node, level, phasor in (("a", point["a"], a), ("b", point["b"], b), ("x", point["x"], x)))
    spice = fb.Spice(block_deck(workdir, "rcnet", body), workdir)
    record = tone_record(spice, workdir, ["i(va1)", "i(va2)", "i(vb1)", "i(vb2)"])
    spice.close()

    # i(vb) at the harmonics is R2's current into B; R1's is what A gives less that
    into_b = [(p - n) / 2 for p, n in zip(record["i(vb1)"], record["i(vb2)"])]
    into_a = [(p - n) / 2 for p, n in zip(record["i(va1)"], record["i(va2)"])]
    r1 = [-(i + j) for i, j in zip(into_a, into_b)]
    r1[0] = g1 * a
    r2 = list(into_b)
    r2[0] = g2 * (a - b)
    a12, a13 = series_terms(a, *r1, gain=g1)
    a22, a23 = series_terms(a - b, *r2, gain=g2)
    return dict(a12=a12, a13=a13, a22=a22, a23=a23)


def characterise(workdir, point):
    vdd = fb.supply()
    parameters = characterise_vtoi(workdir / "vtoi", point)
    ixq = parameters["icut"]
    parameters.update(characterise_cccs(workdir / "cccs", point, ixq))
    parameters.update(characterise_cmfb(workdir / "cmfb", point))
    parameters["idd"] = point["idd"]

    top = vdd / 2 - fb.TUNE_TOP_BELOW_AGND
    levels = np.linspace(0.0, top, LAW_POINTS)
    elements, law = characterise_rcnet(workdir / "rcnet", point, levels, point["vtune"])
    for level, (g1, g2) in zip(levels, law):
        print(f"# law at vtune {level:.4f} V: G1 {g1:.6g} S, G2 {g2:.6g} S", file=sys.stderr)
    for index, name in ((0, "1"), (1, "2")):
        gon, von, slope, goff, error = fit_softplus(levels, law[:, index])
        if error > WORST_LAW_ERROR:
            raise MeasureError(f"R{name} law misses a point by {100 * error:.1f} %")
        gon = anchor(gon, von, slope, goff, point["vtune"], elements[f"g{name}"])
        parameters.update({f"g{name}on": gon, f"v{name}on": von, f"s{name}": slope, f"g{name}off": goff})
        print(f"# R{name} law: worst point {100 * error:.2f} % off before anchoring at the tuned vtune",
              file=sys.stderr)
    parameters.update({key: elements[key] for key in ("c1", "c2", "c3", "cab", "cx")})

    # full-scale phasors of the linear model, then the distortion of the CCCS and of the network
    half = network.half_phasors(parameters, point["vtune"], TONE, FULL_SCALE)
    g1, g2 = network.conductances(parameters, point["vtune"])
    parameters.update(cccs_distortion(workdir / "cccs_tone", point, ixq, parameters["kgain"], parameters["rin"],
                                      half))
    parameters.update(rcnet_distortion(workdir / "rcnet_tone", point, point["vtune"], half,
                                       elements["g1"], elements["g2"]))
    print(f"# resistors at vtune {point['vtune']:.4f} V: R1 {1 / elements['g1']:.1f}, "
          f"law {1 / g1:.1f} ohm; R2 {1 / elements['g2']:.1f}, law {1 / g2:.1f} ohm", file=sys.stderr)
    return parameters


# the model in the filter's fixture

MODEL_PARAMETERS = ("gm", "tau_gm", "vos", "k2", "k3", "itail", "rin", "lin", "e2", "e3", "kgain", "tau_k", "m2", "m3", "n2", "n3",
                    "icut", "ios", "gout", "cout", "ga", "ca", "gb", "cb", "c1", "c2", "c3", "cab", "cx", "g1on", "v1on", "s1", "g2on",
                    "v2on", "s2", "g1off", "g2off", "a12", "a13", "a22", "a23", "idd")


def model_card(parameters):
    values = " ".join(f"{name}={parameters[name]:.9g}" for name in MODEL_PARAMETERS)
    return (".subckt skbiquad vdd vss inp inn outp outn agnd vtune iref\n"
            "nmodel vdd vss inp inn outp outn agnd vtune iref skbiquad_va\n"
            ".ends skbiquad\n"
            f".model skbiquad_va skbiquad {values}\n")


def model_spice(workdir, name, body, parameters):
    if not OSDI.is_file():
        raise fb.SimulationError(f"no compiled model at {OSDI.relative_to(ROOT)}; run make model")
    workdir.mkdir(parents=True, exist_ok=True)
    deck = fb.write_deck(workdir, name, body, top=model_card(parameters))
    fb.spice_init(workdir, f"osdi {OSDI}")
    return fb.Spice(deck, workdir)


def model_figures(workdir, parameters, transistor_vtune):
    vdd = fb.supply()
    spice = model_spice(workdir / "ac", "model", fb.AC_SOURCES, parameters)
    f, h = fb.response(spice, workdir / "ac", transistor_vtune, vdd)
    at_transistor_vtune = pole_pair(f, h)[0]

    vtune, _, within = fb.tune(spice, workdir / "ac", vdd)
    if not within:
        raise fb.NotWorking("the model does not tune to 10 MHz +/- 1%")
    f, h = fb.response(spice, workdir / "ac", vtune, vdd)
    f0, q = pole_pair(f, h)
    spice.run("op")
    output = spice.value("v(outp)-v(outn)")
    spice.close()
    gain = h[0].real
    figures = dict(f0_at_vtune=at_transistor_vtune, f0=f0, q=q, vtune=vtune, gain_dc_db=dc_gain_db(f, h),
                   atten60_db=attenuation_db(f, h, at=60e6),
                   offset_mv=offset_mv(output, output + gain * 0.02, 0.02))

    spice = model_spice(workdir / "tone", "model_thd", fb.tone_sources([(FULL_SCALE / 2, f"{TONE:g}")],
                                                                        fb.THD_TONE_ON), parameters)
    spice.run(f"alter vtune dc={vtune:.6f}")
    window, stop = fb.thd_window(TONE)
    data = fb.transient(spice, workdir / "tone", stop, "0.5n", ["v(outp)", "v(outn)"])
    spice.close()
    output = data["v(outp)"] - data["v(outn)"]
    figures["hd2_db"], figures["hd3_db"] = harmonics_db(data["time"], output, TONE, window)
    figures["thd_db"] = thd_db(data["time"], output, TONE, window)
    return figures


def bench_model(workdir):
    point = transistor_filter(workdir / "filter")
    (workdir / "transistors.json").write_text(json.dumps(point, indent=1) + "\n")
    parameters = characterise(workdir / "blocks", point)
    (workdir / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    (workdir / "skbiquad_model.sp").write_text(model_card(parameters))
    model = model_figures(workdir / "model", parameters, point["vtune"])

    fb.report(f0_error_pct=100 * abs(model["f0_at_vtune"] / point["f0"] - 1),
              f0_mhz=model["f0"] / 1e6, q=model["q"], gain_dc_db=model["gain_dc_db"],
              atten60_db=model["atten60_db"], vtune_v=model["vtune"], offset_mv=model["offset_mv"],
              hd2_db=model["hd2_db"], hd3_db=model["hd3_db"], thd_db=model["thd_db"],
              f0_at_transistor_vtune_mhz=model["f0_at_vtune"] / 1e6,
              transistor_f0_mhz=point["f0"] / 1e6, transistor_q=point["q"],
              transistor_gain_dc_db=point["gain_dc_db"], transistor_atten60_db=point["atten60_db"],
              transistor_vtune_v=point["vtune"],
              q_error_pct=100 * (model["q"] / point["q"] - 1),
              gain_error_db=model["gain_dc_db"] - point["gain_dc_db"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        bench_model(workdir)
    except fb.NotWorking as error:
        print(f"model: not a working filter: {error}", file=sys.stderr)
    except (fb.SimulationError, MeasureError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
