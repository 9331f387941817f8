"""The thermal noise of one CCCS source resistor in ngspice's .noise, against 4kTR.

One rppd unit as drawn in the CCCS mirrors (w 2 um, l 77.02 um, about 10 kohm) is fed by an AC
current source and carries the mirror unit's 25 uA. The deck prints the resistance from the
operating point and the output noise density at 1 MHz; this script compares that density with
sqrt(4kTR) at -40, 27 and 85 C, typical resistor corner. A difference above 2 % fails, so a
kit resistor that were silent or wrongly noisy in .noise would show here. Outside CI.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
STORE = Path("build/rppd")


def run(temp):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    STORE.mkdir(parents=True, exist_ok=True)
    shutil.copy(models / ".spiceinit", STORE / ".spiceinit")
    deck = [
        "rppd unit noise",
        f".lib {models}/models/cornerRES.lib res_typ",
        f".temp {temp}",
        "ibias 0 n dc 25u ac 1",
        "xr n 0 0 rppd w=2e-6 l=77.02e-6 m=1 b=0",
        ".control",
        "set num_threads=1",
        "op",
        "let r_ohm = v(n) / 25u",
        "print r_ohm",
        "noise v(n) ibias lin 1 1meg 1meg",
        "setplot noise1",
        "print onoise_spectrum",
        ".endc",
        ".end",
    ]
    (STORE / f"deck_{temp}.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", f"deck_{temp}.sp"], cwd=STORE, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    resistance = re.search(r"^r_ohm\s*=\s*(\S+)", result.stdout, re.M)
    density = re.search(r"^onoise_spectrum\s*=\s*(\S+)", result.stdout, re.M)
    if result.returncode != 0 or not resistance or not density:
        sys.exit(f"rppd noise deck at {temp} C gave no figures:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return float(resistance.group(1)), float(density.group(1))


def main():
    worst = 0.0
    print("| temperature | resistance | .noise density at 1 MHz | sqrt(4kTR) | difference |")
    print("|---|---|---|---|---|")
    for temp in (-40, 27, 85):
        resistance, density = run(temp)
        expected = math.sqrt(4 * BOLTZMANN * (temp + 273.15) * resistance)
        difference = density / expected - 1
        worst = max(worst, abs(difference))
        print(f"| {temp} C | {resistance / 1e3:.3f} kohm | {density * 1e9:.3f} nV/rtHz | "
              f"{expected * 1e9:.3f} nV/rtHz | {100 * difference:+.2f} % |")
    if worst > 0.02:
        sys.exit(f"rppd noise differs from 4kTR by {100 * worst:.2f} %")


if __name__ == "__main__":
    main()
