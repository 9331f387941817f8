# skbiquad datasheet

skbiquad is a balanced current-mode Sallen-Key lowpass biquad with f0 = 10.0 MHz and Q = 3,
tuned by the gate voltage of its pMOS triode resistors. It is the first cut of the design:
every figure here comes from the schematic netlists with estimated wiring, run before rcnet was
drawn. The figures of the drawn rcnet and cmfb, and of the filter around their extracted
netlists, are in `layout.md`.

![Magnitude response at tt, tuned](response_tt.png)

## How it works

The input vtoi is a degenerated nMOS pair with one 200 uA tail. Its drain currents, 100 uA
each plus G_m/2 times the input, go into the CCCS inputs X1 and X2. G_m is 265 uS at tt
(`signoff sim signoff/biquad.toml block_vtoi --corner tt`, schematic).

Each CCCS half takes its X current through a common-gate nMOS (Mi) into a cascoded pMOS
mirror. One pMOS copy (7 units against 4) sources into the other half's output, and a second
copy goes through an nMOS mirror (7 against 4) that sinks from the own half's output. The
differential gain from the X currents to the B currents is K = 2 x 1.75 = 3.5, and the DC
currents cancel at B. The common-gate input is regulated by an AC-coupled amplifier (Ma with
its load RL), which divides the common-gate input resistance by 1 + A, where A is about
gm(Ma) RL, near 8, above the coupling corner of about 700 kHz.

The network (rcnet) has, per half, R1 from A to the common return ar, R2 from A to B (two
units in series), C1 from A to X, C2 from B to vss and C3 from A to vss. The resistors are
pMOS units of W/L 168 with their gates at vtune and their wells at vwell, 0.3 V above agnd.
The capacitors count 0.25 pF units: C2 = 60, C1 = 95, C3 = 85, so (C1 + C3)/C2 = 3 and the
effective gain K' = K C1/(C1 + C3) is 1.85.

cmfb holds the common mode of the B nodes through vcm, which sets two 50 uA sinks in the
CCCS, and that of the A nodes by driving the common return ar of both R1, through one sink
and one source. Because one driver serves both halves, its mismatch does not reach the
offset. bias makes the constant-gm current for vtoi and the CCCS, the cascode gate voltages,
a mirror of iref for cmfb, and vwell.

## Ports

| port | direction | range | note |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | vss is the substrate |
| inp, inn | input | agnd +/- 0.15 V | 0.3 V differential peak is full scale |
| outp, outn | output | agnd +/- 0.06 V | nodes A1, A2; load is the next section's vtoi |
| agnd | input | vdd/2 | from a 200 ohm source; gates and the 210 ohm return anchor only |
| vtune | input | vss to agnd - 0.3 V | from a 10 kohm source, decoupled by 20 pF on chip |
| iref | input | 20 uA into the pin | the pin sits at 1.07 to 1.28 V over the corners (bias block bench) |

The subcircuit is `skbiquad vdd vss inp inn outp outn agnd vtune iref`.

## Figures

From `signoff run signoff/biquad.toml` on this revision, the run of `.ci/run` (schematic,
30 fixed-seed mismatch samples for the rows marked 3 sigma).

| figure | tt | worst over the corners | limit |
|---|---|---|---|
| f0 after tuning | 10.000 MHz | 10.000 to 10.001 MHz | 9.9 to 10.1 MHz |
| tuned vtune | 0.43 V | 0.08 V (ss_hot) to 0.72 V (ff_cold) | inside the rails |
| reach, f0 with vtune at vss | 16.3 MHz | 10.9 MHz (ss_hot) | 10.5 MHz budget |
| Q, 3-sigma band | 2.74 to 3.16 | 2.65 to 3.30 (ff_cold) | 2.4 to 3.6 |
| Q sensitivity to K | 5.0 | 5.2 (ff_cold) | at most 8 |
| DC gain | -10.5 dB | -8.1 (ff_cold) to -12.7 dB (ss_hot) | none |
| 60 MHz attenuation below DC | 31.4 dB | 29.3 dB (ss_hot) | at least 26 dB |
| 1 MHz over 60 MHz in transient | 31.5 dB | 29.3 dB (ss_hot) | at least 26 dB |
| network common mode, 3 sigma | +/-7.4 mV | 8.4 mV (ff_hot) | +/-15 mV |
| input offset, 3 sigma | 10.8 mV | 11.3 mV (ss_cold) | 6 mV (not met) |
| THD, 2 MHz, full scale | -35.4 dBc | -18.3 dBc (ff_cold) | -50 dBc (not met) |
| SNR, 0.1 to 10 MHz | 60.0 dB | 58.1 dB (ss_hot) | 60 dB (stretch) |
| supply power | 5.3 mW | | at most 12 mW |
| CMFB phase margin | 84 deg | 79 deg (ss_cold) | at least 55 deg |
| regulated input loop margin | 76 deg | 73 deg (ss_cold) | at least 55 deg |
| start-up, 1 us ramp | 4.8 us | 6.8 us (ss_cold) | at most 10 us |

The noise figure is from ngspice .noise, so it holds the devices' thermal and flicker noise at
the operating point.

## Offset contributions

Most of the offset comes from the CCCS mirrors. The split below comes from the dc bench at tt,
run outside CI with mismatch switched off (mm_ok=0) on every device outside one group
(schematic), with 30 seeds (`signoff sim ... dc --corner tt` on edited netlists) or 16 seeds
(the same deck by hand). The full CI run gives a sigma of 3.2 mV at tt; the groups add to
about 2.6 mV in quadrature, which is within the spread of such small samples.

| group | sigma (mV) | seeds |
|---|---|---|
| CCCS pMOS and nMOS mirrors (unit instances) | 2.3 | 30 |
| vtoi pair, degeneration and mirror | 0.9 | 30 |
| CCCS common-mode devices at B | 0.7 | 16 |
| CCCS regulated input (Mi, Ma, Mpl, RL, Rb) | 0.14 | 16 |
| rcnet, cmfb, bias | below 0.01 | 16 |

The 16-seed rows were run before the mirrors were split into unit instances, which does not
touch those groups.

Splitting the mirrors into unit instances halved their part: the kit draws a length mismatch
of 3 nm per instance that does not shrink with width.

## Known limits of the first cut

THD is far from -50 dBc, worst at ff_cold, and the offset misses 6 mV. Both are on the
pending list, and the design notes give their causes. A full-scale tone near f0 loads the
CCCS input with more than its bias current; the largest input against frequency is not
recorded yet.
