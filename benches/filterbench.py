#!/usr/bin/env python3
"""Command testbenches of skbiquad: each tunes the filter, then measures one thing."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.loop import band_phase_margin, double_injection, phase_margin, suppression_db  # noqa: E402
from measure.noise import integrated_rms, snr_db  # noqa: E402
from measure.response import attenuation_db, dc_gain_db, falling_crossing, pole_pair  # noqa: E402
from measure.spectrum import harmonics_db, rejection_db, thd_db, tone_amplitudes, window_mean  # noqa: E402
from measure.table import read_table  # noqa: E402
from measure.tuning import RegulaFalsi, headroom  # noqa: E402
from measure.worst import least  # noqa: E402

TUNE_STEPS = 10
TUNE_PRECISION = 5e-4
TUNE_TOP_BELOW_AGND = 0.3
# the loops are checked where the resistors conduct at every corner
LOOP_TOP_BELOW_AGND = 1.0
FULL_SCALE_DIFF = 0.3
AC_SWEEP = "ac dec 20 1e5 3e8"
# Double injection gives the loop gain itself, which stays below unity above the crossovers,
# where the two sides of a break couple without wiring and the voltage ratio alone returns
# above it, so the common-mode loops are swept to 1 GHz.
LOOP_SWEEP = "ac dec 20 1e5 1e9"
# the search reads only the pole fit and the falling crossing, both near f0
SEARCH_BAND = (1e6, 1e8)
# the regulated inputs are AC-coupled, and their loop gain rises through unity below 100 kHz
# at the slow corners
RGC_SWEEP = "ac dec 20 1e3 3e8"
MIN_SUPPLY_CURRENT = 1.0e-3
# keepopinfo: every ac sweep leaves the operating point it solved in a plot of its own, so the
# check reads it there rather than solving it a second time with an op.
# noopiter: the direct Newton solve of the operating point never converged on this filter and
# every op went on to gmin stepping, so it is skipped. Do not raise the gmin steps as well:
# with gminfactor=3 one cmfb sweep at tt landed in the zero-current state.
DECK_OPTIONS = ".option method=gear reltol=1e-4 trtol=1 rshunt=1e12 keepopinfo noopiter"
# transient windows open at the start-up limit of the startup row
STARTUP_LIMIT = 10e-6
MAIN_WINDOW = (STARTUP_LIMIT, STARTUP_LIMIT + 2e-6)
# The thd tone starts 2 us ahead of its window, the time the slow common-mode loops take to
# settle on the tone, so the no-signal levels are read from 7 to 8 us.
THD_TONE_ON = STARTUP_LIMIT - 2e-6
THD_START = STARTUP_LIMIT
THD_PERIODS = 8
# main's tones start 2 us ahead of its window as the thd tone does. Before them the power-up
# runs at the 2 ns limit, and once they are on the truncation-error control (trtol=1) holds the
# step near 0.7 ns for the 60 MHz tone: against 0.5 ns from power-up, rejection_db moved by
# 0.07 dB at tt, ss_hot and ss_cold and the run took half the time. A tone record takes
# 250 steps per period of its tone: at 2 MHz, 2 ns against 0.5 ns moved THD and HD3 by at
# most 0.04 dB and the ripple by 0.07 %, at full scale and at a third of it.
MAIN_TONE_ON = STARTUP_LIMIT - 2e-6
MAIN_STEP = 2e-9
TONE_STEPS_PER_PERIOD = 250
TONE_STEP_RANGE = (0.5e-9, 2e-9)
SUPPRESSION_BAND = (0.1e6, 4e6)
MAX_CM_ERROR = 0.05

# lines of ngspice output that void a run
# (a singular-matrix warning during gmin or source stepping is recovered from, and the
# operating point is checked on its own afterwards)
FAILURE = re.compile(
    r"^\s*error|no such command|timestep too small|could not be simulated|not found|"
    r"cannot|aborted|fatal",
    re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


class NotWorking(RuntimeError):
    """The circuit simulated, but it is not a working filter, so there is nothing to measure."""


class Spice:
    """An ngspice process in pipe mode, so the tuning search can steer it."""

    def __init__(self, deck, workdir):
        env = dict(os.environ, PDK="ihp-sg13g2")
        self.count = 0
        self.log = open(workdir / "ngspice.log", "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=workdir, env=env, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.run()

    def run(self, *lines):
        self.count += 1
        marker = f"@@done{self.count}"
        for line in lines:
            self.process.stdin.write(line + "\n")
        self.process.stdin.write(f"echo {marker}\n")
        self.process.stdin.flush()

        output = []
        for line in self.process.stdout:
            if line.strip() == marker:
                break
            output.append(line)
        else:
            raise SimulationError("ngspice ended unexpectedly:\n" + "".join(output[-20:]))
        text = "".join(output)
        self.log.write(text)
        self.log.flush()
        for line in output:
            if FAILURE.search(line) and "echo" not in line:
                raise SimulationError(line.strip())
        return text

    def value(self, expression):
        text = self.run(f"print {expression}")
        values = [re.match(r"^[^>]*=\s*([-+0-9.eE]+)\s*$", line) for line in text.splitlines()
                  if not line.startswith("ngspice")]
        values = [match for match in values if match]
        if len(values) != 1:
            raise SimulationError(f"cannot read {expression} from: {text.strip()[-200:]}")
        return float(values[0].group(1))

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        self.process.wait()
        self.log.close()


# netlist editing

def splice(text, subckt, instance, pin, new_net, extra):
    """Move one pin of one instance of a subcircuit to a new net and add lines to that subcircuit.

    instance is a name, or a GateNet that picks every MOS whose gate is on one net.
    """
    if isinstance(instance, GateNet):
        picks = instance.picks
    else:
        def picks(words):
            return words[0].lower() == instance.lower()
    found = []

    def edit(words):
        if picks(words):
            found.append(words[0])
            if len(words) <= pin:
                raise SimulationError(f"{instance} in {subckt} has no pin {pin}")
            words[pin] = new_net
        return words

    text = edit_subckt(text, subckt, edit, extra, must_change=False)
    if not found:
        raise SimulationError(f"no instance {instance} in subcircuit {subckt}")
    return text


class GateNet:
    """Every MOS of a subcircuit whose gate is on one net. A netlist extracted from a layout numbers
    its devices afresh, and splits fingers into devices of their own, so a device is found by its gate."""

    def __init__(self, net):
        self.net = net.lower()

    def picks(self, words):
        return len(words) > 5 and words[2].lower() == self.net and words[5].lower().endswith("mos")

    def __str__(self):
        return f"MOS with its gate on {self.net}"


# ideal stand-ins for parts of the B common-mode loop

# henry and farad that keep a node's DC and open or short it for AC above 100 kHz
AC_OPEN = "1e9"
AC_SHORT = "1e3"


def edit_subckt(text, subckt, edit, extra, must_change=True):
    """Pass the lines of one subcircuit through edit(words), which returns new words, or None to
    drop the line, and add `extra` lines at its end. Unless told otherwise, at least one line
    must change."""
    lines = text.splitlines()
    inside = False
    changed = 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == subckt:
            inside = True
        elif inside and key.startswith(".ends"):
            lines[index:index] = extra
            break
        elif inside:
            new = edit(list(words))
            if new != words:
                lines[index] = None if new is None else " ".join(new)
                changed += 1
    if must_change and not changed:
        raise SimulationError(f"nothing to change in subcircuit {subckt}")
    return "\n".join(line for line in lines if line is not None) + "\n"


def is_mos(words):
    return len(words) > 5 and words[0].lower().startswith("x") and words[5].lower().endswith("mos")


def channel_pin(words, net):
    """Drain or source pin of a MOS on `net` (an extraction may swap the two), or None."""
    for pin in (1, 3):
        if words[pin].lower() == net:
            return pin
    return None


def ac_coupled(name, node):
    """A node that follows `node` for AC and sits at vss for DC, for an ideal source's output."""
    return [f"l{name} {name} vss {AC_OPEN}", f"c{name} {name} {node} {AC_SHORT}"]


def buffered_gates(netlist, cell, net, source):
    """Every MOS gate on `net` in `cell` moved to a copy of `net` from a unity buffer named `source`."""
    def edit(words):
        if is_mos(words) and words[2].lower() == net:
            words[2] = f"{net}_ideal"
        return words
    return edit_subckt(netlist, cell, edit, [f"{source} {net}_ideal vss {net} vss 1"])


def ideal_sink_gate(netlist):
    # the sink's gate driven from vcm by a buffer, so vcm carries none of its capacitance
    return buffered_gates(netlist, "cccs", "vcm", "e_ideal_sink")


def ideal_vcm_wiring(netlist):
    # every extracted wiring capacitance on vcm left out; a schematic has none
    def edit(words):
        plain = words[0].lower().startswith("c") and len(words) == 4
        return None if plain and "vcm" in (word.lower() for word in words[1:3]) else words
    for cell in ("cmfb", "cccs"):
        netlist = edit_subckt(netlist, cell, edit, [], must_change=False)
    return netlist


def ideal_ota_mirror(netlist):
    # the B amplifier's mirror gates driven from nb by a buffer, so its pole is left with the
    # junctions and wiring of nb alone
    return buffered_gates(netlist, "cmfb", "nb", "e_ideal_mirror")


def ideal_cascodes(netlist):
    # the split cascodes as ideal current followers: ncm held still for AC, and half of the
    # sink's AC current taken from each of z1 and z2
    def edit(words):
        if is_mos(words) and words[2].lower() in ("vcm", "vcm_ideal") and channel_pin(words, "ncm"):
            words[channel_pin(words, "ncm")] = "ncm_ideal"
        return words
    extra = ["v_ideal_sink ncm ncm_ideal 0", f"c_ideal_ncm ncm vss {AC_SHORT}"]
    for side in ("z1", "z2"):
        extra += [f"f_ideal_{side} {side}_ideal vss v_ideal_sink 0.5", *ac_coupled(f"{side}_ideal", side)]
    return edit_subckt(netlist, "cccs", edit, extra)


IDEAL_PARTS = {"sink_gate": ideal_sink_gate, "vcm_wiring": ideal_vcm_wiring,
               "ota_mirror": ideal_ota_mirror, "cascodes": ideal_cascodes}


# decks

def spice_init(workdir, *lines):
    """The kit's .spiceinit in the run folder, one thread, tables with their names, and `lines`."""
    kit_init = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit_init, workdir / ".spiceinit")
    with open(workdir / ".spiceinit", "a") as init:
        init.write("\n".join(["", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *lines, ""]))


def write_deck(workdir, name, body, netlist=None, top=None):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = netlist if netlist is not None else pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    top = top if top is not None else (ROOT / "spice" / "skbiquad.sp").read_text()
    (workdir / "cells.sp").write_text(netlist)
    (workdir / "top.sp").write_text(top)
    spice_init(workdir)

    deck = workdir / f"{name}.sp"
    deck.write_text("\n".join([
        f"* skbiquad {name} at {os.environ.get('SIGNOFF_CORNER', 'unknown')}",
        f".include {header}",
        ".include cells.sp",
        ".include top.sp",
        ".param tramp=1u vt=0.4",
        f".include {ROOT / 'benches' / 'fixture.sp'}",
        DECK_OPTIONS,
        body,
        ".end",
        ""]))
    return deck


AC_SOURCES = """
vginp ginp vmid dc 0 ac 0.5
vginn ginn vmid dc 0 ac -0.5
"""


def supply():
    return float(os.environ["SIGNOFF_VDD"])


# tuning

PLOT_LINE = re.compile(r"^\s*(Current\s+)?(\w+)\s+.*\(([^()]*)\)\s*$")


def kept_operating_point(listing):
    """The plot that holds the operating point of the current ac plot, from setplot's listing.

    ngspice lists the plots newest first, and with keepopinfo it writes the operating point of
    a sweep just ahead of the sweep itself, so it is the entry right after the current one.
    """
    plots = [PLOT_LINE.match(line) for line in listing.splitlines()]
    plots = [(bool(match.group(1)), match.group(2), match.group(3)) for match in plots if match]
    current = [index for index, (is_current, _, _) in enumerate(plots) if is_current]
    if len(current) != 1 or plots[current[0]][2] != "AC Analysis":
        raise SimulationError(f"the current plot is no ac sweep: {listing.strip()[-300:]}")
    following = current[0] + 1
    if following >= len(plots) or plots[following][2] != "AC Operating Point":
        raise SimulationError(f"no operating point kept for {plots[current[0]][1]}; "
                              f"is option keepopinfo set? {listing.strip()[-300:]}")
    return plots[following][1]


def check_operating_point(spice, vdd, plot):
    current = -spice.value(f"{plot}.i(vdd)")
    common = spice.value(f"({plot}.v(outp)+{plot}.v(outn))/2-{plot}.v(agnd)")
    if current < MIN_SUPPLY_CURRENT or abs(common) > MAX_CM_ERROR:
        raise NotWorking(
            f"operating point is not the working one: supply {current * 1e3:.3f} mA, "
            f"output common mode {common * 1e3:.1f} mV from agnd (vdd {vdd} V)")


def checked_response(spice, workdir, vtune, vdd, probe="v(outp)-v(outn)", reference=None, sweep=AC_SWEEP):
    """The response at vtune, and the name of the plot of its operating point, which is checked."""
    spice.run(f"alter vtune dc={vtune:.6f}", sweep)
    plot = kept_operating_point(spice.run("setplot"))
    check_operating_point(spice, vdd, plot)
    ratio = probe if reference is None else f"({probe})/({reference})"
    path = workdir / "ac.txt"
    if path.exists():
        path.unlink()
    spice.run(f"let hr = real({ratio})", f"let hi = imag({ratio})", f"wrdata {path.name} hr hi")
    table = read_table(path, ["frequency", "hr", "hi"])
    return table["frequency"], table["hr"] + 1j * table["hi"], plot


def response(spice, workdir, vtune, vdd, probe="v(outp)-v(outn)", reference=None, sweep=AC_SWEEP):
    f, h, _ = checked_response(spice, workdir, vtune, vdd, probe, reference, sweep)
    return f, h


def search_band(f, h):
    """The points of a sweep inside SEARCH_BAND, with slack for the nine digits of wrdata."""
    inside = (f >= SEARCH_BAND[0] * (1 - 1e-6)) & (f <= SEARCH_BAND[1] * (1 + 1e-6))
    return f[inside], h[inside]


def pole_frequency(f, h):
    """Pole-pair frequency, or None when the response is no lowpass biquad (f0 too low).

    That is the case when the phase never falls through -90 degrees, or when no complex pole
    pair fits the response: both happen once vtune turns the resistors off, so the search
    moves down. The tuned point itself must fit, which tuned_response checks.
    """
    if falling_crossing(f, h) is None:
        return None
    try:
        return pole_pair(f, h)[0]
    except MeasureError as error:
        print(f"# no pole pair, read as f0 too low: {error}", file=sys.stderr)
        return None


def tuning_search(spice, workdir, vdd):
    """The finished search of vtune for 10 MHz, and each probe's checked response by vtune.

    Every probe is swept in full, so the tuned point, which is one of the probes, needs no
    sweep of its own. The first probe, at vtune = 0, reads f0 from the whole sweep, so that it
    gives the reach as well, and the others read it inside SEARCH_BAND.
    """
    search = RegulaFalsi(0.0, vdd / 2 - TUNE_TOP_BELOW_AGND, steps=TUNE_STEPS, precision=TUNE_PRECISION)
    responses = {}
    while not search.done:
        vtune = search.next_probe()
        responses[vtune] = checked_response(spice, workdir, vtune, vdd)
        f, h, _ = responses[vtune]
        search.update(vtune, pole_frequency(*(search_band(f, h) if search.probes else (f, h))))
    return search, responses


def tune(spice, workdir, vdd):
    search, _ = tuning_search(spice, workdir, vdd)
    vtune, f0 = search.result()
    return vtune, f0, search.within()


def report(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def tuned(search):
    """The tuned vtune, or None after printing f0 alone when the search ended outside 10 MHz +/- 1%."""
    vtune, f0 = search.result()
    if not search.within():
        if f0 is not None:
            report(f0_mhz=f0 / 1e6)
        print(f"# tuning ended outside 10 MHz +/- 1% (best vtune {vtune})", file=sys.stderr)
        return None
    return vtune


def tuned_or_report(spice, workdir, vdd):
    """Tune, and return the tuning voltage, or None after printing f0 alone."""
    search, _ = tuning_search(spice, workdir, vdd)
    return tuned(search)


# benches

def tuned_response(workdir):
    """Tune, then return the figures of the tune bench and the tuned response (None if untuned)."""
    vdd = supply()
    spice = Spice(write_deck(workdir, "tune", AC_SOURCES), workdir)
    search, responses = tuning_search(spice, workdir, vdd)
    spice.close()
    vtune = tuned(search)
    if vtune is None:
        return None, None, None
    f, h, _ = responses[vtune]
    f0, q = pole_pair(f, h)
    figures = dict(f0_mhz=f0 / 1e6, vtune_v=vtune, vtune_headroom_v=headroom(vtune, 0.0, vdd), q=q,
                   gain_dc_db=dc_gain_db(f, h), atten60_db=attenuation_db(f, h, at=60e6),
                   f90_mhz=falling_crossing(f, h) / 1e6, reach_mhz=search.reach() / 1e6)
    return figures, f, h


def bench_tune(workdir):
    figures, _, _ = tuned_response(workdir)
    if figures:
        report(**figures)


def transient(spice, workdir, stop, step, nodes):
    path = workdir / "tran.txt"
    if path.exists():
        path.unlink()
    spice.run("save " + " ".join(nodes), f"tran {step} {stop} 0 {step}")
    spice.run(f"wrdata {path.name} " + " ".join(nodes))
    return read_table(path, ["time"] + nodes, allow_repeats=True)


def tone_sources(tones, delay=0):
    """Antiphase generators at vmid, one pair per (peak amplitude, frequency) tone, AC on the first.

    The tones start after `delay` seconds.
    """
    lines = []
    for index, (amplitude, frequency) in enumerate(tones):
        ac_p, ac_n = ("ac 0.5", "ac -0.5") if index == 0 else ("", "")
        last = index == len(tones) - 1
        below_p, below_n = ("vmid", "vmid") if last else (f"ginp{index + 1}", f"ginn{index + 1}")
        above_p, above_n = ("ginp", "ginn") if index == 0 else (f"ginp{index}", f"ginn{index}")
        lines.append(f"vginp{index} {above_p} {below_p} dc 0 {ac_p} sin(0 {amplitude} {frequency} {delay})")
        lines.append(f"vginn{index} {above_n} {below_n} dc 0 {ac_n} sin(0 {-amplitude} {frequency} {delay})")
    return "\n".join(lines) + "\n"


def tone_step(tone):
    """Transient step for a record of one tone, TONE_STEPS_PER_PERIOD to a period, within TONE_STEP_RANGE."""
    if not tone > 0 or tone == float("inf"):
        raise MeasureError(f"tone must be a positive frequency, got {tone!r}")
    return min(max(1 / (TONE_STEPS_PER_PERIOD * tone), TONE_STEP_RANGE[0]), TONE_STEP_RANGE[1])


def tuned_transient(workdir, name, tones, stop, step, nodes=("v(outp)", "v(outn)"), delay=0):
    """Tune, then run a transient from power-up; the table of `nodes`, or None if untuned."""
    vdd = supply()
    spice = Spice(write_deck(workdir, name, tone_sources(tones, delay)), workdir)
    vtune = tuned_or_report(spice, workdir, vdd)
    if vtune is None:
        return None
    spice.run(f"alter vtune dc={vtune:.6f}")
    data = transient(spice, workdir, stop, f"{step:g}", list(nodes))
    spice.close()
    return data


def bench_main(workdir):
    # equal tones, 0.1 V differential peak each, well inside full scale together
    data = tuned_transient(workdir, "main", [(0.05, "1meg"), (0.05, "60meg")], f"{MAIN_WINDOW[1]:g}",
                           MAIN_STEP, delay=MAIN_TONE_ON)
    if data is not None:
        output = data["v(outp)"] - data["v(outn)"]
        report(rejection_db=rejection_db(data["time"], output, 1e6, 60e6, window=MAIN_WINDOW))


def thd_window(tone):
    """Whole periods of the tone after the start-up limit, and the transient's stop time as text.

    A stop time that six digits cannot hold ended the record just short of the window (6 MHz),
    so such a window runs half a nanosecond longer.
    """
    window = (THD_START, THD_START + THD_PERIODS / tone)
    stop = window[1] if abs(float(f"{window[1]:g}") / window[1] - 1) < 1e-12 else window[1] + 0.5e-9
    return window, f"{stop:.12g}"


def bench_thd(workdir, tone=2e6, amplitude=FULL_SCALE_DIFF):
    # harmonics, ripple and shift over 8 periods from the start-up limit, and the no-signal
    # levels in the microsecond before the tone
    nodes = ["v(outp)", "v(outn)", "v(xdut.b1)", "v(xdut.b2)", "v(agnd)"]
    window, stop = thd_window(tone)
    data = tuned_transient(workdir, "thd", [(amplitude / 2, f"{tone:g}")], stop, tone_step(tone),
                           nodes=nodes, delay=THD_TONE_ON)
    if data is None:
        return
    time = data["time"]
    output = data["v(outp)"] - data["v(outn)"]
    hd2, hd3 = harmonics_db(time, output, tone, window)
    fundamental = tone_amplitudes(time, output, [tone], window=window)[0]
    figures = dict(thd_db=thd_db(time, output, tone, window), hd2_db=hd2, hd3_db=hd3,
                   fund_gain_db=20 * np.log10(fundamental / amplitude))
    quiet = (THD_TONE_ON - 1e-6, THD_TONE_ON)
    for node in ("a", "b"):
        pair = ("v(outp)", "v(outn)") if node == "a" else ("v(xdut.b1)", "v(xdut.b2)")
        common = (data[pair[0]] + data[pair[1]]) / 2 - data["v(agnd)"]
        figures[f"ripple_{node}_mv"] = 1e3 * tone_amplitudes(time, common, [2 * tone], window=window)[0]
        figures[f"shift_{node}_mv"] = 1e3 * (window_mean(time, common, window)
                                             - window_mean(time, common, quiet))
    report(**figures)


def bench_noise(workdir):
    vdd = supply()
    spice = Spice(write_deck(workdir, "noise", AC_SOURCES), workdir)
    search, responses = tuning_search(spice, workdir, vdd)
    vtune = tuned(search)
    if vtune is None:
        return
    f, h, _ = responses[vtune]
    path = workdir / "noise.txt"
    # the last probe need not be the tuned one
    spice.run(f"alter vtune dc={vtune:.6f}", "noise v(outp,outn) vginp dec 20 1e5 2e7")
    plots = re.findall(r"^\s*(?:Current\s+)?(noise\d+)\s.*Noise Spectral Density",
                       spice.run("setplot"), re.MULTILINE)
    if len(plots) != 1:
        raise SimulationError(f"expected one noise density plot, found {plots}")
    spice.run(f"setplot {plots[0]}", f"wrdata {path.name} onoise_spectrum")
    spice.close()
    table = read_table(path, ["frequency", "onoise_spectrum"])
    noise = integrated_rms(table["frequency"], table["onoise_spectrum"], density="v")
    signal = FULL_SCALE_DIFF * 10 ** (dc_gain_db(f, h) / 20) / np.sqrt(2)
    report(snr_db=snr_db(signal, noise), noise_uv=noise * 1e6)


def bench_qsens(workdir):
    vdd = supply()
    top = (ROOT / "spice" / "skbiquad.sp").read_text()
    extra = ["vsense1 b1s b1 0", "vsense2 b2s b2 0",
             "fgain1 0 b1 vsense1 {kgain}", "fgain2 0 b2 vsense2 {kgain}"]
    top = splice(top, "skbiquad", "xcccs", 5, "b1s", [])
    top = splice(top, "skbiquad", "xcccs", 6, "b2s", extra)
    spice = Spice(write_deck(workdir, "qsens", ".param kgain=0\n" + AC_SOURCES, top=top), workdir)
    vtune = tuned_or_report(spice, workdir, vdd)
    if vtune is None:
        return
    quality = {}
    for step in (0.01, -0.01, 0.0):
        spice.run(f"alterparam kgain={step}", "reset")
        f, h = response(spice, workdir, vtune, vdd)
        quality[step] = pole_pair(f, h)[1]
    spice.close()
    sensitivity = (quality[0.01] - quality[-0.01]) / (0.02 * quality[0.0])
    report(s_q_k=abs(sensitivity))


def loop_margins(spice, workdir, vdd, loops, margin=phase_margin, sweep=AC_SWEEP):
    """The margin and the unity-gain frequency of each loop at both ends of the tuning range."""
    margins = {}
    for vtune in (0.0, vdd / 2 - LOOP_TOP_BELOW_AGND):
        for name, (param, back, forward) in loops.items():
            settings = [f"alterparam {p}={1 if p == param else 0}" for p, _, _ in loops.values()]
            spice.run(*settings, "reset")
            f, t = response(spice, workdir, vtune, vdd, probe=f"-{back}", reference=forward, sweep=sweep)
            shutil.copy(workdir / "ac.txt", workdir / f"loop_{name}_{vtune:.2f}.txt")
            try:
                result = margin(f, t)
                margins[(name, vtune)] = (result["pm_deg"], result["f_unity"])
            except MeasureError as error:
                raise NotWorking(f"{name} loop at vtune {vtune:.2f} V: {error}") from error
    return margins


class Break:
    """A loop broken between its driver and its load by a series voltage source, with a shunt
    current source at the node between them. `back` and `forward` are the driver-side and
    load-side voltages, and `into_driver` and `into_load` the currents that leave that node.
    """

    def __init__(self, name, back, forward, into_driver, into_load):
        self.name = name
        self.back = back
        self.forward = forward
        self.into_driver = into_driver
        self.into_load = into_load


BREAK_LINES = ["l{name} {drive} {name}o {{lopen}}", "c{name} {name}o vss {{copen}}",
               "v{name} {name}k {name}o dc 0 ac {{{name}v}}", "i{name} vss {name}o dc 0 ac {{{name}i}}"]


def break_lines(name, drive):
    return [line.format(name=name, drive=drive) for line in BREAK_LINES]


def injected_loop_gain(spice, workdir, vtune, vdd, loop, breaks, sweep):
    """Loop gain at one break by double injection, with every other source of `breaks` at zero."""
    ratios = {}
    for kind, (probe, reference) in (("v", (f"-{loop.back}", loop.forward)),
                                     ("i", (loop.into_driver, loop.into_load))):
        settings = [f"alterparam {name}{source}={int(name == loop.name and source == kind)}"
                    for name in breaks for source in "vi"]
        spice.run(*settings, "reset")
        f, ratios[kind] = response(spice, workdir, vtune, vdd, probe=probe, reference=reference, sweep=sweep)
    return f, ratios["v"], ratios["i"]


def injected_margins(spice, workdir, vdd, loops, points, sweep=LOOP_SWEEP):
    """The margin and the unity-gain frequency of each loop at each named vtune of `points`."""
    margins = {}
    for label, vtune in points.items():
        for name, loop in loops.items():
            f, t_voltage, t_current = injected_loop_gain(spice, workdir, vtune, vdd, loop,
                                                         [other.name for other in loops.values()], sweep)
            t = double_injection(t_voltage, t_current)
            np.savetxt(workdir / f"loop_{name}_{vtune:.3f}.txt",
                       np.column_stack([f, t.real, t.imag, t_voltage.real, t_voltage.imag]),
                       header="frequency t_real t_imag t_voltage_real t_voltage_imag")
            try:
                result = phase_margin(f, t)
            except MeasureError as error:
                raise NotWorking(f"{name} loop at vtune {vtune:.3f} V ({label}): {error}") from error
            margins[(name, label)] = (vtune, result["pm_deg"], result["f_unity"])
    return margins


def bench_cmfb(workdir, ideal=()):
    """Phase margin of each common-mode loop, and the common-mode suppression at A and at B.

    Each loop is broken at its driver's output and its loop gain taken by double injection, at
    vss, at the tuned vtune, at agnd - 1.0 V and at the top of the tuning range. For the
    suppression, a common-mode current is injected at A or B and the response is taken with
    every loop closed and with every loop opened for AC (a large inductor in series with the
    driver and a large capacitor to vss behind it, which leave the operating point alone).
    `ideal` names parts of the B loop to replace by ideal elements (IDEAL_PARTS).
    """
    vdd = supply()
    top = splice((ROOT / "spice" / "skbiquad.sp").read_text(), "skbiquad", "xcccs", 7, "breakbk",
                 break_lines("breakb", "vcm")
                 + ["iinja1 vss outp dc 0 ac {inja}", "iinja2 vss outn dc 0 ac {inja}",
                    "iinjb1 vss b1 dc 0 ac {injb}", "iinjb2 vss b2 dc 0 ac {injb}"])
    netlist = splice(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "cmfb", GateNet("vca"), 2,
                     "breakak", break_lines("breaka", "vca"))
    body = (".param breakbv=0 breakbi=0 breakav=0 breakai=0 inja=0 injb=0 lopen=1e-12 copen=1e-18 drive=0\n"
            "vginp ginp vmid dc 0 ac {drive/2}\nvginn ginn vmid dc 0 ac {-drive/2}\n")
    spice = Spice(write_deck(workdir, "cmfb", body, netlist=netlist, top=top), workdir)

    spice.run("alterparam drive=1", "reset")
    search, _ = tuning_search(spice, workdir, vdd)
    tuned_vtune, f0 = search.result()
    if not search.within():
        raise NotWorking(f"tuning ended outside 10 MHz +/- 1% (f0 {f0}, vtune {tuned_vtune})")
    spice.run("alterparam drive=0", "reset")

    # Ideal parts can change the filter's own response, so the loops of a split are taken at the
    # vtune that tunes the circuit as it is, in a deck of their own.
    if ideal:
        spice.close()
        for part in ideal:
            netlist = IDEAL_PARTS[part](netlist)
        workdir = workdir / "ideal"
        workdir.mkdir(exist_ok=True)
        spice = Spice(write_deck(workdir, "cmfb", body, netlist=netlist, top=top), workdir)

    loops = {"b": Break("breakb", "v(xdut.vcm)", "v(xdut.breakbk)", "i(l.xdut.lbreakb)", "i(v.xdut.vbreakb)"),
             "a": Break("breaka", "v(xdut.xcmfb.vca)", "v(xdut.xcmfb.breakak)",
                        "i(l.xdut.xcmfb.lbreaka)", "i(v.xdut.xcmfb.vbreaka)")}
    points = {"vss": 0.0, "tuned": tuned_vtune, "agnd - 1.0 V": vdd / 2 - LOOP_TOP_BELOW_AGND,
              "agnd - 0.3 V": vdd / 2 - TUNE_TOP_BELOW_AGND}
    margins = injected_margins(spice, workdir, vdd, loops, points)
    suppression = {}
    probes = {"a": "(v(outp)+v(outn))/2", "b": "(v(xdut.b1)+v(xdut.b2))/2"}
    for vtune in (0.0, vdd / 2 - LOOP_TOP_BELOW_AGND):
        for node, probe in probes.items():
            responses = {}
            for state, (inductor, capacitor) in (("closed", ("1e-12", "1e-18")), ("open", ("1e9", "1e3"))):
                spice.run(*(f"alterparam {loop.name}{source}=0" for loop in loops.values() for source in "vi"),
                          f"alterparam inja={int(node == 'a')}", f"alterparam injb={int(node == 'b')}",
                          f"alterparam lopen={inductor}", f"alterparam copen={capacitor}", "reset")
                f, responses[state] = response(spice, workdir, vtune, vdd, probe=probe)
            suppression[(node, vtune)] = suppression_db(f, responses["open"], responses["closed"],
                                                        SUPPRESSION_BAND)
    spice.close()
    for (name, label), (vtune, margin, f_unity) in sorted(margins.items(), key=lambda item: (item[0][0], item[1][0])):
        print(f"# {name} loop at vtune {vtune:.3f} V ({label}): {margin:.1f} deg at {f_unity / 1e6:.1f} MHz",
              file=sys.stderr)
    for (node, vtune), value in sorted(suppression.items()):
        print(f"# {node} suppression at vtune {vtune:.2f} V: {value:.1f} dB", file=sys.stderr)
    report(pm_deg=least((m for _, m, _ in margins.values()), "pm_deg"),
           pm_b_deg=least((m for (n, _), (_, m, _) in margins.items() if n == "b"), "pm_b_deg"),
           pm_a_deg=least((m for (n, _), (_, m, _) in margins.items() if n == "a"), "pm_a_deg"),
           suppression_a_db=least((v for (n, _), v in suppression.items() if n == "a"), "suppression_a_db"),
           suppression_b_db=least((v for (n, _), v in suppression.items() if n == "b"), "suppression_b_db"))


def bench_rgc(workdir):
    vdd = supply()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    netlist = splice(netlist, "cccs", GateNet("ga1"), 2, "gabreak1", ["vbreak1 gabreak1 ga1 dc 0 ac {break1}"])
    netlist = splice(netlist, "cccs", GateNet("ga2"), 2, "gabreak2", ["vbreak2 gabreak2 ga2 dc 0 ac {break2}"])
    body = ".param break1=0 break2=0\nvginp ginp vmid dc 0\nvginn ginn vmid dc 0\n"
    spice = Spice(write_deck(workdir, "rgc", body, netlist=netlist), workdir)
    loops = {"x1": ("break1", "v(xdut.xcccs.ga1)", "v(xdut.xcccs.gabreak1)"),
             "x2": ("break2", "v(xdut.xcccs.ga2)", "v(xdut.xcccs.gabreak2)")}
    # the regulation is AC-coupled through Cc, so the loop has a rising crossing as well
    margins = loop_margins(spice, workdir, vdd, loops, margin=band_phase_margin, sweep=RGC_SWEEP)
    spice.close()
    for (name, vtune), (margin, f_unity) in sorted(margins.items()):
        print(f"# input loop {name} at vtune {vtune:.2f} V: {margin:.1f} deg at {f_unity / 1e6:.1f} MHz",
              file=sys.stderr)
    report(pm_deg=least((m for m, _ in margins.values()), "pm_deg"))


BENCHES = {"tune": bench_tune, "main": bench_main, "thd": bench_thd, "noise": bench_noise,
           "qsens": bench_qsens, "cmfb": bench_cmfb, "rgc": bench_rgc}


def ideal_parts(text):
    parts = [] if text == "none" else text.split(",")
    unknown = [part for part in parts if part not in IDEAL_PARTS]
    if unknown:
        raise argparse.ArgumentTypeError(f"no such part: {', '.join(unknown)}")
    return parts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--tone", type=float, help="tone frequency of the thd bench in Hz (2e6)")
    parser.add_argument("--amplitude", type=float,
                        help=f"differential peak input of the thd bench in V ({FULL_SCALE_DIFF}, full scale)")
    parser.add_argument("--ideal", type=ideal_parts, default=[],
                        help="cmfb bench: parts of the B loop to make ideal, with commas between them, "
                             f"or none ({', '.join(IDEAL_PARTS)})")
    args = parser.parse_args()
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    if (args.tone is not None or args.amplitude is not None) and args.bench != "thd":
        parser.error("--tone and --amplitude apply to the thd bench only")
    if args.amplitude is not None and args.amplitude <= 0:
        parser.error("--amplitude must be positive")
    if args.ideal and args.bench != "cmfb":
        parser.error("--ideal applies to the cmfb bench only")
    try:
        if args.bench == "thd":
            options = dict(tone=args.tone, amplitude=args.amplitude)
            bench_thd(workdir, **{name: value for name, value in options.items() if value is not None})
        elif args.bench == "cmfb":
            bench_cmfb(workdir, ideal=args.ideal)
        else:
            BENCHES[args.bench](workdir)
    except NotWorking as error:
        # no figure is printed, so every row of this bench fails as not measured
        print(f"{args.bench}: not a working filter: {error}", file=sys.stderr)
    except (SimulationError, MeasureError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
