# HD3 budget at ff_cold

## Current revision

`make hd3-budget` was run at ff_cold (schematic, samples 0) on commit "startup bench:
dead-circuit line at half of this revision's 2.4 mA", the revision with the holds retuned, the
CCCS and vtoi resized for offset and Ccb at six units. The target simulates every block as a
schematic (`signoff sim --schematic`), so the drawn blocks enter without their parasitics.
The filter gives -56.3 dBc of HD3 and -55.8 dBc of THD, with 0.96 mV of 4 MHz ripple at B
and 0.55 mV at A. The lines are copied from build/hd3/budget_ff_cold.txt.

| part or term | HD3 at the output (dBc) | phase (deg) | line for a -60 dBc term |
|---|---|---|---|
| vtoi | -52.8 | 178 | |
| R1 chain, gates bootstrapped | -54.9 | 10 | |
| CCCS | -59.3 | -44 | |
| R2 chain, gates bootstrapped | -66.3 | 67 | |
| ripple of B, 0.96 mV | -61.7 | -58 | 1.17 mV |
| ripple of A, 0.55 mV | -65.2 | -97 | 0.99 mV |
| ripple of ar, 4.24 mV | -68.5 | 114 | 11.2 mV |
| gate lines beyond the chains' own ripple (0.05 mV) | -76.9 | -27 | 0.37 mV |
| ripple of vwell, 0.75 mV | -60.7 | 80 | 0.82 mV |
| ripple of vtune, 0.010 mV | below -110 | | |
| all terms as phasors | -60.5 | 1 | |
| all terms in amplitude, worst case | -41.4 | | |
| full filter | -56.3 | -29 | |

Against the run before the offset work (commit "Common-mode holds retuned": HD3 -54.4 dBc,
THD -53.7 dBc, B and A ripple 1.19 and 0.59 mV), the B ripple fell below its 1.1 mV row, and
the parts moved by 1 to 1.3 dB (vtoi -52.6 to -52.8, R1 -53.6 to -54.9, CCCS -60.5 to
-59.3 dBc). vtoi and the R1 chain still set the floor and still lie nearly in antiphase. The
terms leave -61.4 dBc that they do not explain, and the hold run, predicted at -54.9 dBc from
the parts and its own ripple, measures -56.6 dBc. The rows ripple_a and ripple_b keep the
lines of the run before, 0.95 and 1.1 mV, which this run's lines (0.99 and 1.17 mV) still
cover. The sections below describe the method and the first budget, which was made on the
revision before the retune (commit "C1, C2 and C3 as arrays of 0.25 pF units").

## First budget

The filter gives -52.1 dBc of HD3 (THD -51.5 dBc) at ff_cold for the thd bench's stimulus, a
2 MHz tone at full scale (0.3 V differential peak). This note splits that figure into the parts
named in skbiquad architecture, section Budgets: vtoi, the CCCS, the resistor chains R1 and R2
along their own trajectories, and the 4 MHz ripple of every reference that a resistor sees.
Every figure below is from the schematic netlists at ff_cold, with no mismatch samples, and all
of them come out of one run of `make hd3-budget` (which runs
`python3 benches/hd3_budget.py --corner ff_cold -j 2`) unless a row says otherwise.

## Method

The full filter is run in a probed copy of the thd bench (`benches/thd_probe.py`). It writes
the same deck, tunes the same way and reads the same window as the thd bench, and adds 0 V
probes at the CCCS pins and at one end of each resistor chain. Its HD3 and ripple match the
plain bench exactly: `signoff sim signoff/biquad.toml thd --corner ff_cold --samples 0` gives
thd_db = -51.46, hd3_db = -52.15, ripple_a_mv = 0.77 and ripple_b_mv = 1.51, as does the probed
run.

Each block is then run alone in its block bench, driven along the filter's own trajectory from
that run:

| block bench | driven with |
|---|---|
| block_vtoi | the full-scale input, outputs held at the X level of the filter (2.007 V) |
| block_cccs | the X current of the filter (99.3 uA quiescent, 49.3 uA peak), outputs swinging as B does (185.6 mV peak, at its phase against X), vcm at the filter's level |
| block_resistors | A and B as pure sines at the filter's amplitudes and phases, ar at agnd, vwell and vtune at their DC levels, gate lines through rhigh as in rcnet |

A part's HD3 is kept as a phasor, X3 conj(X1)^3 / |X1|^4, so that parts can be added. It is
referred to the output through the filter's own transfer at 6 MHz. For vtoi that is the
input-to-output response. For the CCCS and the chains it is the transimpedance from an
antiphase AC test current placed across the part, scaled by the cube of the part's
fundamental current against that of A.

The ripple terms use a second copy of the filter with ideal common-mode holds of A and B (the
study patch `benches/budget/hold.patch`, 1 S per node). The holds take over 1 us before the tone starts, and up to
then their references track the nodes, so the real loops keep their own operating point. A
4 MHz ripple is then injected at one node at a time, at two amplitudes each:

| node | injected as | amplitudes |
|---|---|---|
| B, A | a source in series with the hold reference | 2 and 6 mV (B), 0.5 and 1.5 mV (A) |
| ar | a current into ar | 20 and 60 uA |
| gate lines | a current into every gate line | 25 and 75 nA |
| vwell, vtune | a source in series with the rcnet pin | 2 and 6 mV |

A gets smaller amplitudes because the A loop of cmfb fights the hold and moves ar by about
seven times A's ripple. In a first pass of the same script with 2 and 6 mV on A, the ar driver
was no longer linear at 6 mV (10 mV of DC shift at ar), and the two amplitudes gave
sensitivities 95 degrees apart. Every injection moves the
other nodes a little too, so the change of the HD3 phasor is fitted against the change of all
six ripple phasors at once, which gives one complex sensitivity per node with the others held
still. The fit leaves at most -81 dBc of error over the twelve runs. Each gate line's ripple is
read against the mean of its own unit's ends, because that is what the bootstrap holds. A
ripple term is then the sensitivity times the ripple of the full run.

The chains make a gate ripple of their own. The floating gate follows the charge-weighted
potential of its channel, and in triode that potential has a second-harmonic part, so the
gates ripple by 0.84 mV against their channel mean even with every reference held still
(block_resistors). That ripple, and the HD3 it causes, is inside the chains' block figures,
so the gate-line term counts only the ripple beyond it (0.06 mV in the full run).

## Results

Parts alone, at their trajectories in the full run:

| part | own HD3 (dBc) | at the output (dBc) | phase at the output (deg) | run |
|---|---|---|---|---|
| vtoi | -55.7 | -52.5 | 176 | block_vtoi, `--at vx=2.0066` |
| R1 chain, gates bootstrapped through rhigh | -57.2 | -53.2 | 11 | block_resistors, `--at va=0.0617715 --at pha=-5.10185 --at vb=0.185574 --at phb=2.45864 --at vtuned=0.731689 --at vwl=2.09414` |
| CCCS | -64.3 | -60.4 | -41 | block_cccs, `--at ixq=9.92764e-05 --at ixac=4.93458e-05 --at vcmb=0.821885 --at vb=0.185574 --at phb=164.24` |
| R2 chain, gates bootstrapped through rhigh | -61.0 | -65.3 | 65 | block_resistors, as for R1 |

Every block run is `signoff sim signoff/biquad.toml BENCH --corner ff_cold --samples 0` with
the settings shown, on the schematic.

Ripple terms, with the sensitivities from the injections into the hold run:

| node | sensitivity, fitted (dB per mV) | single-node ratio (dB per mV) | ripple in the full run (mV) | term (dBc) | ripple for a -60 dBc term (mV) |
|---|---|---|---|---|---|
| B | -61.1 | -58.7, -58.8 | 1.51 | -57.5 | 1.14 |
| A | -58.7 | -55.0, -55.9 | 0.77 | -61.0 | 0.86 |
| ar | -80.8 | -79.6, -79.2 | 4.82 | -67.1 | 10.9 |
| gate lines, against their channel | -50.9 | -50.8, -50.8 | 0.06 beyond the chains' own | -75.7 | 0.35 |
| vwell | -58.0 | -57.2, -57.2 | 0.86 | -59.3 | 0.79 |
| vtune | below -110 | -76.3, -76.3 | 0.011 | below -110 | |

The single-node ratio is the HD3 change over the ripple at the injected node alone, at the
two amplitudes, with every other node left to follow. It differs from the fitted value where
an injection drags another node along. For A that is ar, through the A loop of cmfb. vtune
reaches the resistors only through the gate lines, so the fit puts all of its effect on them.
Through that path the vtune ripple of the full run is worth about -115 dBc.

Added as phasors, the four parts give -61.2 dBc and the ripple terms -59.6 dBc. All terms
together give -55.5 dBc against the -52.1 dBc of the full run, which leaves -59.5 dBc that the
terms do not explain. As a check, the parts with the hold run's own ripple predict -52.1 dBc for
the hold run, which measures -53.3 dBc (-61.6 dBc apart as phasors).

## What sets the floor

vtoi and the R1 chain set it together, at -52.5 and -53.2 dBc at the output. vtoi alone gives
-55.7 dBc of its own, in line with the -55.6 dBc of the earlier block run, and the filter's
transfer lifts it by 3.1 dB because 6 MHz lies closer to the pole than 2 MHz. The R1 chain is
the new finding. With fixed gates R1 alone gives -74.9 dBc, and with each gate driven to the
exact mean of its unit's ends it gives -94.2 dBc. With the rhigh bootstrap it gives -57.2 dBc,
from the gate ripple described under Method (the gate sensitivity times the chains' own 0.84 mV
gives -52.5 dBc at the output, for both chains together). The same bootstrap takes R2 from
-43.2 to -61.0 dBc. The two floor terms lie nearly in antiphase at this corner and together
give only -63.9 dBc, which is why the filter meets the -50 dBc limit with 1.5 dB to spare on
THD. That cancellation is a property of this corner and phase, and the design should not count
on it. Against the parts of the budget (resistors -64, vtoi -65, CCCS -68 dBc), vtoi misses by
12.5 dB, the R1 chain by 10.8 dB and the CCCS by 7.6 dB, while R2 meets its part.

## Ripple lines

The largest 4 MHz ripple at full scale and ff_cold that keeps each term at or below -60 dBc is
0.86 mV for A and 1.14 mV for B. We propose these as the project rows, rounded down:

| row | figure | limit | full run today |
|---|---|---|---|
| ripple_a | thd.ripple_a_mv at ff_cold | at most 0.85 mV | 0.77 mV |
| ripple_b | thd.ripple_b_mv at ff_cold | at most 1.1 mV | 1.51 mV |

B missed its line on that revision by 2.4 dB, and vwell was just over its own line (0.86
against 0.79 mV). The rows in signoff/biquad.toml take the lines of the current revision.

## Not covered

Only ff_cold was run, on the schematic, with no mismatch and no layout parasitics. The
sensitivities hold for this corner and tuning only. The hold run keeps the real common-mode
loops active behind the ideal holds, so the A injection also moves ar, which the fit removes.
The terms are first-order, and the unexplained -59.5 dBc above is of the same size as the
smaller terms, so terms below about -65 dBc only say that they are small.
