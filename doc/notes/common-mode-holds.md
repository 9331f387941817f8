# Common-mode holds of A and B

## As built

The cmfb bench breaks each hold between its driver and its load (B between cmfb's vcm output
and the gate of Mcm in cccs, A between vca and the gates of Mdn) and takes the loop gain by
double injection: a series voltage source and a shunt current source at the same node, one run
each, combined by Middlebrook's formula, so the driver's and the load's impedances both count.
It does so at vss, at the corner's tuned vtune, at agnd - 1.0 V and at agnd - 0.3 V, and sweeps
from 100 kHz to 1 GHz. The suppression is still taken at vss and at agnd - 1.0 V. On commit
"rcnet: C2 returned to a common node bcm" (`signoff sim signoff/biquad.toml cmfb`, five
corners, rcnet, cmfb and cccs extracted):

| corner | B margin, vss / tuned / agnd - 1.0 V / agnd - 0.3 V | B crossover, vss to agnd - 0.3 V | A margin, least | A crossover | A and B suppression |
|---|---|---|---|---|---|
| tt | 92.9 / 88.4 / 85.0 / 82.2 deg | 42.3 to 64.6 MHz | 91.9 deg | 37 to 44 MHz | 25.7 dB, 25.7 dB |
| ss_cold | 97.3 / 94.6 / 89.1 / 87.3 deg | 47.1 to 73.3 MHz | 101.6 deg | 44 to 57 MHz | 25.6 dB, 24.4 dB |
| ss_hot | 93.2 / 92.6 / 87.3 / 84.8 deg | 36.8 to 51.5 MHz | 94.7 deg | 31 to 36 MHz | 22.3 dB, 22.7 dB |
| ff_cold | 92.4 / 84.1 / 82.6 / 79.0 deg | 48.5 to 81.3 MHz | 88.3 deg | 45 to 53 MHz | 29.1 dB, 29.0 dB |
| ff_hot | 86.3 / 80.8 / 79.1 / 74.8 deg | 39.7 to 59.7 MHz | 81.4 deg | 34 to 38 MHz | 25.6 dB, 27.0 dB |

The B margin falls monotonically as vtune rises and levels off once the resistors are off: a
scratch copy of the bench with 16 vtune points from vss to agnd - 0.3 V on the same netlists
gave 92.4 down to 79.0 deg at ff_cold and 86.3 down to 74.8 deg at ff_hot, flat within 0.1 deg
over the top 0.3 V, so the four points bound it. The least gain margin is 17.4 dB for B and
14.7 dB for A (both at ss_cold). With every block from its schematic (`--schematic`, same
commit) the least margins are 76.1 deg (B) and 85.8 deg (A), both at ff_hot, and the
suppression 22.7 dB (A) and 23.0 dB (B) at ss_hot. `make hold-crossings` gives the eight
crossings of supply and temperature outside the five corners (in the records).

The sections below keep the history of the holds. Their margins come from the bench as it was
then, which read the loop gain from the series source alone, broke the loops at vss and at
agnd - 1.0 V only, and swept to 300 MHz. That ratio is T (1 + Zs/Zl) + Zs/Zl, and near the
crossovers the driver's impedance at vcm (Rzb and Ccb) is about 0.2 of the load's at +66 deg,
so it read 8 to 12 deg more margin than the loop has.

## History

**Seen:** with the gate lines bootstrapped and both common-mode loops made proportional-integral
(commit "Gate lines of their own for every resistor unit"), the B hold gave only 17.7 dB of
suppression at ss_hot against the 20 dB that the thd budget needs, with 60 degrees of phase
margin (cmfb bench, schematic).

**Cause:** the B loop must keep a loop gain of about 10 at 4 MHz, so it crosses unity near
30 MHz. Its second pole is the vcm node, where the proportional resistor Rzb sees the gate of
the common-mode sink and the drains of the error amplifier. With the first sizes that pole sat
near 60 MHz, so every step towards more gain at 4 MHz cost phase margin one for one.

We made three attempts, each at the two corners that bound the loop (ss_hot with vtune at
vss, where B has the lowest impedance, and ss_cold with vtune at agnd - 1.0 V, where the
resistors are nearly off and B has the highest). Each line is `signoff sim
signoff/biquad.toml cmfb --corner CORNER` on a copy of the schematics with the change.

| attempt | change | ss_hot: B margin, A and B suppression | ss_cold |
|---|---|---|---|
| first cut | | 60.2 deg, 20.4 dB, 17.7 dB | |
| 1 | sink Mcm twice as wide, Rzb 32 to 40 um, Rza 37 to 56 um, return sink Mdn twice as wide, Cca smaller | 59.8 deg, 24.8 dB, 19.8 dB | |
| 2 | as 1, error amplifier tail 120 um, loads 30 um, two units per sense capacitor | 58.5 deg, 24.8 dB, 21.3 dB | A loop fails: its gain stays above 1 up to 300 MHz at vtune 0.5 V |
| 2a | as 2 with Mdn back to 40 um | | B margin 53.2 deg |
| 3 | as 2a, B error amplifier tail tripled to 600 uA (240 um), loads 60 um, Rzb 26 um, Ccb seven units | 63.1 deg, 22.8 dB, 20.3 dB | 57.9 deg, 26.1 dB, 22.2 dB |

Attempt 2 failed at ss_cold because, with R1 nearly off, the return driver reaches A through
C3 alone, and the larger Rza and Mdn left a loop gain of 1.5 at 100 MHz with no crossing.
Doubling Ccb instead of the tail (Ccb six units on 2a) restored 56 degrees at ss_cold but cost
suppression at ss_hot (19.5 dB), because at 4 MHz the integral part still carries the gain.

**Fix:** attempt 3. The tripled tail raises the error amplifier's gm, so Rzb can be shorter
for the same gain at 4 MHz, and the vcm pole moves up in proportion. It costs 1.3 mW at
3.3 V. With it every corner meets both the 55 degree and the 20 dB rows (cmfb bench,
schematic, samples 0):

| corner | B margin | A margin | A suppression | B suppression |
|---|---|---|---|---|
| tt | 61.5 deg | 107.5 deg | 26.1 dB | 23.5 dB |
| ss_cold | 57.9 deg | 118.0 deg | 26.1 dB | 22.2 dB |
| ss_hot | 63.1 deg | 108.8 deg | 22.8 dB | 20.3 dB |
| ff_cold | 60.1 deg | 105.7 deg | 29.6 dB | 27.0 dB |
| ff_hot | 63.0 deg | 96.0 deg | 26.1 dB | 25.1 dB |

The margins are thin at ss_hot (suppression of B) and ss_cold (phase of B). A longer Rzb
trades one for the other at about 2 degrees per dB, so the next lever is a smaller vcm node
(a sink gate with less area at the same current) rather than the resistor.

Once rcnet and cmfb were drawn and the CCCS resized for offset, the extracted filter gave
59.2 degrees at ss_cold and only 20.0 dB of B suppression at ss_hot (cmfb bench, rcnet and
cmfb extracted, samples 0). Ccb went from seven units to six, which moves the zero to about
10 MHz and gives 57.9 degrees and 20.8 dB on the same netlists. The schematic alone gave
61.2 degrees and 20.3 dB with seven units, and 59.9 degrees and 21.1 dB with six.

With cccs drawn as well, the sign-off inside `.ci/run` on commit "startup bench: dead-circuit
line at half of this revision's 2.4 mA" (rcnet, cmfb and cccs extracted, samples 0 for these
rows) gave 56.6 degrees of B margin at ss_cold and 20.7 dB of B suppression at ss_hot, both
still met, with 1.6 degrees and 0.7 dB to spare.

### Margin for the budget

The budget of the holds is tighter than their rows: at least 60 degrees for both loops, and at
least 22 dB of suppression of A and of B from 0.1 to 4 MHz, at every corner and at both ends
of vtune. On commit "rcnet: resistor units at W/L 150", just after the CCCS mirrors were
degenerated, the B loop missed both lines. Each line below is `signoff sim
signoff/biquad.toml cmfb --corner CORNER --samples 0`, with rcnet, cmfb and cccs extracted:

| corner | B margin | A margin | A suppression | B suppression |
|---|---|---|---|---|
| tt | 57.8 deg | 104.1 deg | 25.6 dB | 23.8 dB |
| ss_cold | 55.1 deg | 115.3 deg | 25.6 dB | 22.5 dB |
| ss_hot | 59.7 deg | 105.9 deg | 22.3 dB | 20.8 dB |
| ff_cold | 56.0 deg | 101.3 deg | 29.0 dB | 27.3 dB |
| ff_hot | 58.8 deg | 91.6 deg | 25.6 dB | 25.3 dB |

#### Split by part

We replaced one part of the B loop at a time by ideal elements, with the bench's `--ideal`
option, so each line is `signoff sim signoff/biquad.toml cmfb_split -D ideal=PART --corner
ss_cold --samples 0` on the same extracted netlists. The parts are:

| part | ideal element |
|---|---|
| sink_gate | Mcm's gates driven from vcm by a unity buffer, so vcm carries none of its capacitance |
| vcm_wiring | every extracted wiring capacitance on vcm, in cmfb and in cccs, left out |
| ota_mirror | the gates of Mlb and Mlo driven from nb by a unity buffer, which leaves the mirror pole with the junctions and the wiring of nb |
| cascodes | ncm held still for AC, and half of the sink's AC current taken from each of z1 and z2 by current-controlled sources |

The B loop at ss_cold with vtune at agnd - 1.0 V, where its margin is least:

| ideal part | B margin | unity gain | B suppression |
|---|---|---|---|
| none | 55.1 deg | 43.2 MHz | 22.5 dB |
| sink_gate | 54.2 deg | 49.0 MHz | 22.7 dB |
| vcm_wiring | 58.7 deg | 44.5 MHz | 22.6 dB |
| ota_mirror | 57.7 deg | 43.4 MHz | 22.5 dB |
| cascodes | 72.3 deg | 55.7 MHz | 22.9 dB |
| all four | 79.9 deg | 57.5 MHz | 23.1 dB |

The split cascodes cost 17 degrees, far more than the rest. At L 4u each of Mcmc1 and Mcmc2 puts
about 250 fF of gate capacitance on ncm against 0.42 mS of gm and gmb (the kit's model at
their bias, ss_cold, 75 uA each). With the 70 fF of wiring on ncm, the pole sits near 200 MHz and takes 11 degrees at the crossover directly, and more as
the crossover moves up. The sink's gate, the lever named above, gives nothing: without it the
crossover moves from 43 to 49 MHz, closer to the ncm pole, and the margin falls by 0.9 degrees.
None of the parts moves the suppression by more than 0.6 dB, because that is set by the gain at
4 MHz and not by the poles above the crossover.

#### Design

The pole at ncm goes with the square of the cascodes' length at the same W/L, so Mcmc1 and
Mcmc2 go from 24u/4u to 12u/2u. W/L stays at 6, the current density of the replica Mcr, which
therefore keeps ncm where it was. The phase bought pays for Ccb at four units (1.5 pF), because
at 4 MHz Ccb carries most of the loop gain and a longer Rzb buys little there. Before drawing,
we estimated the choices on the extracted netlists of the lines above, with the Mcmc fingers
and the Ccb units edited in them, by running the bench directly on the model header and
netlist that signoff had written for those lines:

| Mcmc | Rzb | Ccb | B margin, ss_cold | B margin, ss_hot | B suppression, ss_hot |
|---|---|---|---|---|---|
| 24u/4u | 26u | six units | 55.1 deg | 59.7 deg | 20.8 dB |
| 12u/2u | 26u | six units | 65.9 deg | 69.0 deg | 20.9 dB |
| 12u/2u | 34u | six units | | 67.1 deg | 21.2 dB |
| 12u/2u | 26u | five units | 64.3 deg | 67.0 deg | 21.9 dB |
| 12u/2u | 26u | four units | 62.0 deg | 64.2 deg | 23.1 dB |

The cost is the offset of the split. At the same W/L its mismatch current goes with 1/L, so
shortening the cascodes by half doubles it. The offset rows are given with the attempt below.

#### Attempt 1

Mcmc1 and Mcmc2 at 12u/2u (two 6 um fingers each, drawn as before), Ccb four units, both in
the schematics and in the layout scripts. Both blocks gave SIGNOFF PASS in `signoff run
signoff/cmfb.toml -j 2` and `signoff run signoff/cccs.toml -j 2` (hold_gain_b 27.7 dB at ss_hot,
K 3.498). The cmfb bench on the extracted netlists, same command as above:

| corner | B margin | A margin | A suppression | B suppression |
|---|---|---|---|---|
| tt | 63.1 deg | 104.4 deg | 25.6 dB | 26.0 dB |
| ss_cold | 61.8 deg | 116.1 deg | 25.6 dB | 24.7 dB |
| ss_hot | 64.0 deg | 106.2 deg | 22.3 dB | 23.1 dB |
| ff_cold | 62.4 deg | 101.8 deg | 29.0 dB | 29.3 dB |
| ff_hot | 63.0 deg | 92.2 deg | 25.5 dB | 27.4 dB |

Every budget line is met. The thinnest are the B margin at ss_cold (1.8 degrees over 60) and
the A suppression at ss_hot (0.26 dB over 22), which the change did not move.

The other rows, each `signoff sim signoff/biquad.toml BENCH --corner CORNER --samples 0` on
the extracted netlists, before (commit "rcnet: resistor units at W/L 150") and after:

| row | limit | before | after |
|---|---|---|---|
| thd, ff_cold | at most -50 dBc | -52.81 dBc | -53.43 dBc |
| thd, ss_cold | at most -50 dBc | -52.52 dBc | -52.81 dBc |
| ripple_a, ff_cold | at most 0.95 mV | 0.616 mV | 0.623 mV |
| ripple_a, ss_cold | at most 0.95 mV | 0.301 mV | 0.308 mV |
| ripple_b, ff_cold | at most 1.1 mV | 1.133 mV | 0.895 mV |
| ripple_b, ss_cold | at most 1.1 mV | 0.540 mV | 0.417 mV |
| input_loop_phase_margin (rgc), ss_cold | at least 55 deg | | 97.2 deg |
| input_loop_phase_margin (rgc), ff_cold | at least 55 deg | | 96.9 deg |
| startup, ss_cold, 1 us and 100 us ramps | at most 10 us | | 4.57 us |

ripple_b at ff_cold missed its row before the change, and meets it now. ripple_a is 7 uV
higher at both corners, well inside its row.

The margin is paid for in offset. From `signoff sim signoff/biquad.toml dc --corner CORNER
--samples 30` on the extracted netlists (fixed seeds), offset and network_cm at 3 sigma:

| corner | offset, before | offset, after | offset sigma, after | network_cm, after |
|---|---|---|---|---|
| tt | | 5.85 mV | 1.78 mV | -7.8 mV |
| ss_cold | | 5.87 mV | 1.78 mV | -7.3 mV |
| ss_hot | 4.26 mV | 5.96 mV | 1.81 mV | -7.5 mV |
| ff_cold | | 5.78 mV | 1.76 mV | -8.1 mV |
| ff_hot | | 5.88 mV | 1.79 mV | -8.4 mV |

At ss_hot the sigma went from 1.35 to 1.81 mV. If the split alone moved it, it gave about
0.7 mV at L 4u on this revision and 1.4 mV at L 2u, twice what the older breakdown found
(0.37 mV, ss_cold, schematic). The offset row still holds at every corner, but with 0.04 to
0.22 mV to spare. Only ss_hot was run before the change. The split cascodes are the part to
trade if the offset needs its margin back, because their length sets both: the offset goes
with 1/L and the pole at ncm with 1/L squared.

#### Offset back within 5 mV: attempts 2 to 4

Attempt 1 met the budget but took the offset to 5.8 to 6.0 mV, above the 5 mV that the
degeneration of the CCCS mirrors was made for (offset design note). Each Mcmc gives ncm about
its gate area in capacitance against its gm, so the pole at ncm goes as sqrt(W/L) / (W L) at a
fixed current, while the split's mismatch current goes as gm sigma(Vt), that is as sqrt(W/L) /
sqrt(W L). At a fixed pole, a smaller area at a lower W/L therefore gives less mismatch
current. The replica Mcr follows Mcmc's current density in each attempt, so ncm stays near
0.47 V. Each line is the cmfb bench as above and `signoff sim signoff/biquad.toml dc --corner
CORNER --samples 30`, extracted, with Ccb at four units:

| attempt | Mcmc (fingers) | Mcr | B margin, worst corner | A and B suppression, ss_hot | offset at 3 sigma, worst corner |
|---|---|---|---|---|---|
| 1 | 12u/2u (2) | 3.2u/4u | 61.8 deg (ss_cold) | 22.3 dB, 23.1 dB | 5.96 mV (ss_hot) |
| 2 | 12u/4u (2) | 1.6u/4u | 54.8 deg (ss_cold), misses the row | 22.2 dB, 22.8 dB | not run |
| 3 | 8.5u/2.83u (4) | 1.6u/4u | 59.5 deg (ss_cold) | 22.2 dB, 22.8 dB | 4.88 mV (ff_hot), sigma 1.61 mV |
| 4 | 6u/2.83u (4) | 1.13u/4u | 60.1 deg (ss_cold) | 22.2 dB, 22.7 dB | 4.66 mV (ff_hot), sigma 1.50 mV |

Attempt 2 kept the area of attempt 1 at half the W/L and doubled the length, which lowered
the pole and missed even the row. Attempt 3 kept the area of attempt 1 at half the W/L: the
offset came back, and the margin fell by 2.3 degrees. Attempt 4 cut the area to 17 um2 at W/L
2.1 and meets both. Attempt 3 was run at the offset's corners ss_hot, ff_hot and ss_cold and
the cmfb bench at all five; attempt 4 at the five corners of the cmfb bench (B margin 60.1,
62.2, 61.3, 60.8 and 60.8 deg at ss_cold, ss_hot, tt, ff_cold and ff_hot), the dc bench at
ss_hot and ff_hot (offset 4.66 mV at both, mean plus 3 sigma; network_cm -10.6 mV at ff_hot), and at ss_cold the
thd bench (-52.76 dBc, ripple_b 0.43 mV), rgc (97.2 deg) and startup (4.57 us), with ff_cold's
thd (-53.74 dBc, ripple_b 0.91 mV). The CI run of this revision gives every corner; its
figures are in the README.

The cost of attempt 4 is room at B. At W/L 2.1 Mcmc needs 0.50 V of Vdsat at ss_cold (an
operating point of the start-up deck at vtune 0.4 V, Vds 1.03 V), so B can fall 0.52 V below
agnd before the split leaves saturation, where the output cascode allowed 0.68 V. The thd
bench's ripple and THD did not move by more than 0.1 dB, so full scale stays inside it.

### Above the sweep

The bench then swept to 300 MHz and refused a loop whose gain was above unity at the top. On the
schematic it refused every corner: after the crossover near 40 MHz the voltage ratio of the B
loop came back above unity between 240 and 270 MHz, and at ff_cold that of the A loop near 170
MHz, because there the two sides of the break couple without wiring and the ratio tends to
Zs/Zl, near one. The loop gain by double injection has no such return: swept to 1 GHz it stays
below -4.8 dB (B) and -0.5 dB (A) from twice its crossover upward at every corner and vtune,
extracted, and below -4.9 and -1.5 dB on the schematic, so the schematic's rows are measured
now.

The planted fault `tests/faults/cmfb_swapped_inputs.patch` still applies to the schematic and
the layout script. On a patched copy, rebuilt as its `[[fault]]` entry says (`make netlists &&
rm -f build/layout/cmfb.gds && make layout`), the extracted cmfb matches its schematic, and
the cmfb bench at ss_cold finds no working operating point (output common mode 240 mV below
agnd), so cmfb_phase_margin is not measured and fails.

### Margin over the tuning range

**Seen:** once the bench took the loop gain by double injection and at the tuned vtune and
agnd - 0.3 V as well (commit "cmfb bench: each hold's loop gain by double injection"), the B
hold missed the 55 deg row at every corner, extracted: 41.8 deg at ff_cold and ff_hot, 44.6 at
tt, 46.7 at ss_cold and 47.2 at ss_hot, all with vtune at agnd - 0.3 V; tuned, ff_cold gave
53.6 deg. At ff_cold the margin fell from 69.5 deg at vss to 53.6 tuned, 50.3 at agnd - 1.0 V
and 41.8 at agnd - 0.3 V, while the crossover rose from 49.6 to 60.2 MHz. The A hold kept
81.2 deg or more.

**Split:** each part of the B loop replaced by an ideal element in turn (`signoff sim
signoff/biquad.toml cmfb_split -D ideal=PART --corner ff_cold --samples 0`, extracted):

| ideal part | B margin at vss | at agnd - 0.3 V |
|---|---|---|
| none | 69.5 deg | 41.8 deg |
| sink_gate | 76.5 deg | 50.7 deg |
| vcm_wiring | 72.7 deg | 45.9 deg |
| ota_mirror | 71.6 deg | 44.4 deg |
| cascodes | 81.1 deg | 54.5 deg |
| all four | 94.7 deg | 71.0 deg |

Every pole of the loop costs margin, but with all four ideal the margin still falls by 24 deg
from vss to agnd - 0.3 V. So the fall comes from the network, not from the loop's own poles.

**Cause:** the common-mode impedance at B near the 40 to 60 MHz crossover is C2 (about 200
ohm there) in parallel with R2 on its way to A, which the A hold keeps low. With the resistors
on, R2 gives that impedance some resistance and the loop some phase lead; as vtune turns them
off it becomes C2 alone, a pure integrator, and the lead is gone. The bench of the time saw
neither the top of the range nor the true loop gain.

**Fix:** a common-mode damping resistor that does not move with vtune. Each half's C2 is
returned to bcm, a node shared by both halves, and bcm reaches vss through Rd. The differential
currents of the two C2 meet at bcm, so Rd carries none and the filter is unchanged, while the
common mode of B sees C2 in series with 2 Rd, a zero near 2 Rd C2 that is the same at every
vtune. A first trial on the extracted netlists of the runs above, with an ideal Rd on C2 units
moved to bcm (ff_cold, B margin at agnd - 0.3 V, least gain margin):

| C2 units per half on bcm | Rd | B margin | gain margin |
|---|---|---|---|
| 20 | 150 ohm | 49.2 deg | |
| 40 | 230 ohm | 52.6 deg | |
| 40 | 120 ohm | 62.7 deg | 15.7 dB |
| 50 | 150 ohm | 65.5 deg | 12.7 dB |
| 60 | 40 ohm | 63.6 deg | 24.2 dB |
| 60 | 60 ohm | 73.4 deg | 20.9 dB |
| 60 | 90 ohm | 83.5 deg | 17.6 dB |

All of C2 on bcm gives the most lead for the least Rd. Rd is an rppd of 6u/1.6u, 81 ohm at tt
and 74 to 88 ohm over the resistor corners and temperature, in the middle of the 40 to 90 ohm
that the trial found good at ff_cold and ss_hot. It was drawn in rcnet (layout notes) and the
table under "As built" is the result of this first attempt: 74.8 deg at worst (ff_hot, agnd -
0.3 V), the suppression as before. On the same commit and netlists, the tune bench gave the
same f0, Q and reach as before at all five corners (Q 3.05 at tt, reach 10.67 MHz at ss_hot),
thd -52.76 dBc at ss_cold and -53.75 dBc at ff_cold with ripple_b 0.43 and 0.91 mV, main 30.6
dB at ss_hot, rgc 96.9 deg at ff_cold and startup 4.58 us at ss_cold (`signoff sim
signoff/biquad.toml BENCH --corner CORNER --samples 0`).
