#!/usr/bin/env python3
"""Model records on skbiquad.va: THD against tone and amplitude, largest input and 8 MHz compression."""

import argparse
import csv
import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import filterbench as fb  # noqa: E402
import modelbench as mb  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.linearity import compression_point, limit_crossing  # noqa: E402
from measure.response import pole_pair  # noqa: E402
from measure.spectrum import harmonics_db, thd_db, tone_amplitudes  # noqa: E402

FULL_SCALE = fb.FULL_SCALE_DIFF
TONES = (0.5e6, 1e6, 2e6, 4e6, 6e6, 8e6)
AMPLITUDES = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3)
THD_LIMIT = -50.0
SEARCH_TOP = 1.5
SEARCH_STEPS = 10
COMPRESSION_TONE = 8e6
COMPRESSION_REFERENCE = 0.03
COMPRESSION_AMPLITUDES = (0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4)
STEP = 0.5e-9
TARGET = 10e6
TOLERANCE = 0.01

# amplitude and tone are parameters, so one deck serves every point through alterparam and reset
SOURCES = f"""
.param half=0.15 tone=2e6
vginp ginp vmid dc 0 ac 0.5 sin(0 {{half}} {{tone}} {fb.THD_TONE_ON:g})
vginn ginn vmid dc 0 ac -0.5 sin(0 {{-half}} {{tone}} {fb.THD_TONE_ON:g})
"""

COLUMNS = ["sweep", "tone_hz", "amplitude_v", "thd_db", "hd2_db", "hd3_db", "fundamental_v", "gain_db", "note"]


def tone_name(tone):
    return f"{tone / 1e6:g}m" if tone >= 1e6 else f"{tone / 1e3:g}k"


def millivolts(amplitude):
    return f"{1e3 * amplitude:.0f}mv"


def tone_window(tone):
    """Whole periods after the start-up limit, and the transient's stop time as text.

    The record runs one step past the window, because wrdata writes time with nine digits,
    and at 6 MHz the rounded end of an exact record falls short of the window.
    """
    window, _ = fb.thd_window(tone)
    return window, f"{window[1] + STEP:.12g}"


def note(text):
    print(f"note: {text}", flush=True)


def figure(name, value):
    fb.report(**{name: value})
    sys.stdout.flush()


class ModelTones:
    """The model in one ngspice pipe, tuned once; a tone transient from power-up for each point."""

    def __init__(self, workdir, parameters, table):
        self.workdir = workdir
        self.vdd = fb.supply()
        self.spice = mb.model_spice(workdir, "records", SOURCES, parameters)
        self.vtune, _, within = fb.tune(self.spice, workdir, self.vdd)
        if not within:
            raise fb.NotWorking("the model does not tune to 10 MHz +/- 1%")

        # the tuned pole pair again after a reset, as every point is run
        self.spice.run("reset")
        f, h = fb.response(self.spice, workdir, self.vtune, self.vdd)
        self.f0, self.q = pole_pair(f, h)
        if abs(self.f0 / TARGET - 1) > TOLERANCE:
            raise fb.NotWorking(f"the model sits at {self.f0 / 1e6:.3f} MHz after a reset")

        self.table = table
        self.points = {}
        self.failures = []

    def point(self, sweep, tone, amplitude):
        """THD, harmonics and fundamental at one differential peak amplitude, or None if it failed."""
        key = (tone, round(amplitude, 9))
        if key in self.points:
            return self.points[key]
        row = dict(sweep=sweep, tone_hz=f"{tone:g}", amplitude_v=f"{amplitude:.6g}")
        try:
            self.spice.run(f"alterparam half={amplitude / 2:.9g}", f"alterparam tone={tone:.9g}", "reset",
                           f"alter vtune dc={self.vtune:.6f}")
            window, stop = tone_window(tone)
            data = fb.transient(self.spice, self.workdir, stop, f"{STEP:g}", ["v(outp)", "v(outn)"])
            time, output = data["time"], data["v(outp)"] - data["v(outn)"]
            fundamental = tone_amplitudes(time, output, [tone], window=window)[0]
            hd2, hd3 = harmonics_db(time, output, tone, window)
            result = dict(thd_db=thd_db(time, output, tone, window), hd2_db=hd2, hd3_db=hd3,
                          fundamental_v=fundamental, gain_db=20 * math.log10(fundamental / amplitude))
        except (fb.SimulationError, MeasureError) as error:
            self.failures.append(f"{tone_name(tone)} at {millivolts(amplitude)}: {error}")
            row["note"] = f"failed: {error}"
            result = None
        else:
            row.update({name: f"{value:.6g}" for name, value in result.items()})
        self.table.writerow(row)
        self.points[key] = result
        return result

    def curve(self, tone, name):
        """Amplitudes and one column of every point run at this tone, in amplitude order."""
        known = sorted((amplitude, result[name]) for (at, amplitude), result in self.points.items()
                       if at == tone and result is not None)
        return np.array([a for a, _ in known]), np.array([v for _, v in known])

    def close(self):
        self.spice.close()


def thd_grid(tones):
    for tone in TONES:
        for amplitude in AMPLITUDES:
            result = tones.point("grid", tone, amplitude)
            if result is not None:
                figure(f"thd_{tone_name(tone)}_{millivolts(amplitude)}_db", result["thd_db"])


def largest_input(tones, tone):
    """Bisection inside the first bracket of the grid and the top point, then the crossing."""
    name = tone_name(tone)
    top = tones.point("search", tone, SEARCH_TOP)
    if top is not None:
        figure(f"thd_{name}_{millivolts(SEARCH_TOP)}_db", top["thd_db"])
    ladder = [(amplitude, tones.points[(tone, round(amplitude, 9))]) for amplitude in AMPLITUDES + (SEARCH_TOP,)]
    if any(result is None for _, result in ladder):
        note(f"largest input at {name}: a point of the ladder failed, so no figure")
        return

    first, first_thd = ladder[0][0], ladder[0][1]["thd_db"]
    if first_thd > THD_LIMIT:
        note(f"largest input at {name}: THD is {first_thd:.1f} dBc already at {millivolts(first)}, "
             f"above {THD_LIMIT:g} dBc, so no figure")
        return
    failing = [index for index, (_, result) in enumerate(ladder) if result["thd_db"] > THD_LIMIT]
    if not failing:
        note(f"largest input at {name}: THD is still {top['thd_db']:.1f} dBc at {millivolts(SEARCH_TOP)}, "
             f"at or below {THD_LIMIT:g} dBc, so no figure")
        return

    low, high = ladder[failing[0] - 1][0], ladder[failing[0]][0]
    for _ in range(SEARCH_STEPS):
        middle = (low + high) / 2
        result = tones.point("search", tone, middle)
        if result is None:
            note(f"largest input at {name}: the search failed at {millivolts(middle)}, so no figure")
            return
        if result["thd_db"] <= THD_LIMIT:
            low = middle
        else:
            high = middle
    amplitude, thd = tones.curve(tone, "thd_db")
    figure(f"largest_input_{name}_mv", 1e3 * limit_crossing(amplitude, thd, THD_LIMIT))


def compression(tones):
    name = tone_name(COMPRESSION_TONE)
    for amplitude in (COMPRESSION_REFERENCE,) + COMPRESSION_AMPLITUDES:
        tones.point("compression", COMPRESSION_TONE, amplitude)
    reference = tones.points[(COMPRESSION_TONE, round(COMPRESSION_REFERENCE, 9))]
    if reference is None:
        note(f"compression at {name}: the reference point failed, so no figure")
        return
    figure(f"gain_{name}_{millivolts(COMPRESSION_REFERENCE)}_db", reference["gain_db"])
    amplitude, gain = tones.curve(COMPRESSION_TONE, "gain_db")
    if gain.min() >= gain[0] - 1:
        note(f"compression at {name}: the gain stays within 1 dB of its {millivolts(COMPRESSION_REFERENCE)} "
             f"value up to {millivolts(amplitude[-1])}, so 1 dB compression is not reached")
        return
    figure(f"compression_1db_{name}_mv", 1e3 * compression_point(amplitude, gain))


def records(workdir):
    point = mb.transistor_filter(workdir / "filter")
    parameters = mb.characterise(workdir / "blocks", point)
    (workdir / "skbiquad_model.sp").write_text(mb.model_card(parameters))

    with open(workdir / "points.csv", "w", newline="") as handle:
        table = csv.DictWriter(handle, COLUMNS)
        table.writeheader()
        tones = ModelTones(workdir / "model", parameters, table)
        figure("vtune_v", tones.vtune)
        figure("f0_mhz", tones.f0 / 1e6)
        figure("q", tones.q)
        figure("transistor_vtune_v", point["vtune"])
        try:
            thd_grid(tones)
            for tone in TONES:
                largest_input(tones, tone)
            compression(tones)
        finally:
            tones.close()

    for failure in tones.failures:
        print(f"model_records: point {failure}", file=sys.stderr)
    return not tones.failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        complete = records(workdir)
    except fb.NotWorking as error:
        print(f"model_records: not a working filter: {error}", file=sys.stderr)
        sys.exit(1)
    except (fb.SimulationError, MeasureError, np.linalg.LinAlgError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
    if not complete:
        sys.exit(1)


if __name__ == "__main__":
    main()
