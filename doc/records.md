# Records

Runs made once, outside CI, whose figures decide a design question. Each names its command
and says which blocks were schematics and which were extracted.

## First cut at the corners that bound the tuning

The reach and linearity budgets are decided at ss_hot (the least resistor conductance) and
ff_cold (the least overdrive once tuned). Both runs were made on the first cut with every
block at transistor level.

| question | command | result |
|---|---|---|
| is 10 MHz reached at ss_hot, with margin? | `signoff sim signoff/biquad.toml tune --corner ss_hot --samples 0` | yes: f0 10.000 MHz at vtune 0.080 V; with vtune at vss the pole sits at 10.88 MHz, 8.8 % above target against the 5 % budget |
| does the linearity budget hold at ff_cold? | `signoff sim signoff/biquad.toml thd --corner ff_cold --samples 0` | no: THD -18.2 dBc against -50 dBc |

The reach holds only after the resistor units were widened from W/L 120 to 168. Before that,
a DC sweep of one resistor unit at the corners (a deck outside the project, W/L 10, source at
agnd, well at agnd + 0.3 V) showed 223 uS at ss_hot with vtune at vss against the 264 uS
that 10 MHz needs there, so the budget of the plan did not hold in this kit.

The linearity budget does not hold. At ff_cold the filter tunes at vtune = 0.72 V, which
leaves the resistors about 0.33 V of overdrive, while node B swings 0.18 V per side at full
scale; the budget asked for n V_B + 0.1 V = 0.33 V. On top of that the common mode of A and B
moves at 4 MHz. The design note on linearity has the numbers and the levers.

## Common-mode injectors at the A nodes

A 16-seed run of the dc bench at tt (outside CI, schematic) with two matched 50 uA injector
pairs at A1 and A2, R1 returned to agnd, and mismatch switched off everywhere but in the
injectors, gave 0.61 mV of offset sigma (1.8 mV at 3 sigma). With the single return driver of
the design the same contribution is zero, because there is nothing to match.

## THD at lower tones, ff_cold

`make thd-tones` runs the thd bench at ff_cold with the tone at 0.1, 0.25, 0.5 and 1 MHz (full
scale, 8 periods from 12 us, samples 0), through the configuration `records/offcorner.toml`.
The 0.25 to 1 MHz lines were run on commit "Common-mode holds retuned" (schematic), and the
0.1 MHz line, added after the review of the changed plan, on commit "Design review: cite the
changed plan by title" with rcnet extracted. The lines are copied from each run's log.

| tone | THD | HD3 | 2nd-harmonic ripple A, B | mean shift A, B |
|---|---|---|---|---|
| 0.1 MHz | -47.7 dBc | -47.9 dBc | 0.46, 4.85 mV | 0.47, -3.14 mV |
| 0.25 MHz | -50.3 dBc | -50.3 dBc | 0.40, 1.22 mV | 0.34, -0.96 mV |
| 0.5 MHz | -57.3 dBc | -57.3 dBc | 0.34, 0.81 mV | 0.25, -0.61 mV |
| 1 MHz | -65.0 dBc | -65.3 dBc | 0.37, 0.78 mV | 0.22, -0.50 mV |
| 2 MHz (thd bench in CI) | -53.7 dBc | -54.4 dBc | 0.59, 1.19 mV | 0.22, -0.50 mV |

No run failed, but the 0.1 MHz tone misses -50 dBc by 2.3 dB and the 0.25 MHz tone meets it
by only 0.3 dB. The thd row of the specification is at 2 MHz, so neither is a row. The second
harmonics of these tones lie near or below the corner of the gate bootstrap (1 Mohm against about 0.7 pF of gate,
near 230 kHz), where the gates follow their channels only in part, so the resistors' even-order current
grows again and the B ripple with it (4.85 mV at 0.1 MHz). A longer bootstrap
resistor would lower the corner but lengthen the gates' settling beyond the 2 us that the
start-up allows.

## Corner crossings

`make crossings` runs every block's own bench, and the tuned-filter benches that judge the
loops, at four corners outside the specification's five: fast transistors hot at 3.0 V
(ff_hot_3v0), slow transistors cold at 3.6 V (ss_cold_3v6), and the transistors against the
other passive corner (ff_cold_wcs with slow resistors and capacitors, ss_hot_bcs with fast
ones). The corners are in `records/offcorner.toml`. It was run once on commit "Crossings
target: every block's own bench, no mismatch samples", with rcnet extracted and the other
blocks as schematics, samples 0. The lines below are copied from build/records/crossings.txt.

| bench | ff_hot_3v0 | ss_cold_3v6 | ff_cold_wcs | ss_hot_bcs |
|---|---|---|---|---|
| block_vtoi: G_m, HD3 | 281 uS, -54.2 dBc | 251 uS, -60.2 dBc | 255 uS, -60.3 dBc | 276 uS, -54.3 dBc |
| block_bias: vtoi and CCCS current, settling | 26.2 uA, 0.05 us | 15.9 uA, 0.10 us | 15.2 uA, 0.10 us | 27.3 uA, 0.05 us |
| block_cccs: K, HD3 | 3.48, -59.5 dBc | 3.50, -64.1 dBc | 3.50, -64.1 dBc | 3.49, -61.8 dBc |
| block_rcnet: (C1 + C3)/C2 | 2.987 | 2.989 | 2.989 | 2.987 |
| rgc: input loop margin | 97.5 deg | 105.5 deg | 106.2 deg | 97.9 deg |
| cmfb: B and A margin | 63.6, 93.2 deg | 57.2, 115.0 deg | 63.2, 115.7 deg | 59.3, 91.9 deg |
| cmfb: A and B suppression | 25.7, 24.4 dB | 26.1, 22.5 dB | 26.5, 23.1 dB | 25.3, 24.0 dB |
| tune: f0, Q, vtune | 10.000 MHz, 2.79, 0.40 V | 10.001 MHz, 2.99, 0.49 V | 10.001 MHz, 3.02, 0.63 V | 10.000 MHz, 2.77, 0.25 V |
| tune: 60 MHz attenuation | 32.9 dB | 31.2 dB | 31.1 dB | 33.0 dB |
| dc: network common mode | -2.6 mV | -2.3 mV | -3.0 mV | -1.7 mV |

Every block works at every crossing and every row that these benches feed is met, so no case
was added as a row. The block_cccs bench holds vcm at its ff_cold level, so its common-mode
current (icm_ua) is not meaningful at other corners and is left out. The crossings were run
before the CCCS offset work and before cmfb and cccs were drawn. Their cmfb margins come from
the bench of the time, which read the loop gain from a series source alone (8 to 12 deg high
at the B break) at vss and agnd - 1.0 V only; the next section gives the holds as they are.

## Holds at the crossings of supply and temperature

`make hold-crossings` runs the cmfb bench at the eight crossings of 3.0 and 3.6 V with -40
and 85 C at tt, ss and ff that the five corners leave out (passives wcs with ss, bcs with ff;
the corners are in `records/offcorner.toml`). The bench takes each hold's loop gain by double
injection at vss, the tuned vtune, agnd - 1.0 V and agnd - 0.3 V. It was run once on commit
"rcnet: C2 returned to a common node bcm", samples 0, with rcnet, cmfb and cccs extracted and
vtoi and bias as schematics. The figures are copied from build/records/hold_crossings.txt.

| corner | B margin, vss / tuned / agnd - 1.0 V / agnd - 0.3 V | tuned vtune | A margin, least | A and B suppression |
|---|---|---|---|---|
| tt, 3.0 V, -40 C | 93.9 / 89.5 / 86.2 / 83.4 deg | 0.30 V | 95.3 deg | 27.3, 26.5 dB |
| tt, 3.6 V, -40 C | 97.2 / 89.8 / 86.3 / 83.8 deg | 0.59 V | 95.2 deg | 27.5, 26.8 dB |
| tt, 3.0 V, 85 C | 89.2 / 87.0 / 83.6 / 80.2 deg | 0.22 V | 88.3 deg | 23.9, 24.7 dB |
| tt, 3.6 V, 85 C | 91.7 / 87.1 / 83.7 / 80.5 deg | 0.51 V | 88.4 deg | 24.0, 24.9 dB |
| ss, 3.6 V, -40 C | 101.0 / 94.7 / 89.1 / 87.5 deg | 0.47 V | 101.6 deg | 25.9, 24.8 dB |
| ss, 3.6 V, 85 C | 96.0 / 92.8 / 87.5 / 85.3 deg | 0.35 V | 94.9 deg | 22.6, 22.9 dB |
| ff, 3.0 V, -40 C | 89.4 / 83.7 / 82.4 / 78.5 deg | 0.42 V | 88.3 deg | 29.0, 28.6 dB |
| ff, 3.0 V, 85 C | 84.2 / 80.7 / 79.2 / 74.7 deg | 0.37 V | 81.2 deg | 25.5, 26.8 dB |

Every crossing meets the 55 deg rows of both holds and the 20 dB rows of suppression. The
least B margin, 74.7 deg at ff with 3.0 V and 85 C, is within 0.1 deg of ff_hot's 74.8 deg.

## Compression at 8 MHz, tt

`make compression-transistors` runs the thd bench at tt with an 8 MHz tone at 0.03, 0.15, 0.3,
0.45 and 0.6 V differential peak (samples 0, 8 periods from 12 us), through the benches
compression_30mv to compression_600mv of `records/offcorner.toml`. Each run is one call of
`signoff sim records/offcorner.toml BENCH --corner tt --samples 0`, so rcnet, cmfb and cccs
are extracted and vtoi and bias are schematics, as in the sign-off. It was run once on commit
"make plots: tuned response at the five corners and noise density at tt and ss_hot from the
tune and noise benches, drawn by benches/plots.py". The figures are copied from
build/records/compression_transistors.txt. The fundamental's gain is the output fundamental
over the input differential peak, and compression is that gain against the 0.03 V line.

| input, differential peak | fundamental's gain | compression | THD | HD3 |
|---|---|---|---|---|
| 0.03 V | -4.66 dB | reference | -72.5 dBc | -72.7 dBc |
| 0.15 V | -4.54 dB | +0.12 dB | -42.6 dBc | -42.6 dBc |
| 0.3 V (full scale) | -5.76 dB | -1.09 dB | -24.9 dBc | -25.0 dBc |
| 0.45 V | -8.04 dB | -3.38 dB | -22.5 dBc | -22.7 dBc |
| 0.6 V | -9.87 dB | -5.20 dB | -22.5 dBc | -22.9 dBc |

Every run finished and printed its figures. A full-scale tone at 8 MHz is already past the 1 dB
compression point, and its HD3 of -25 dBc is 25 dB above the -50 dBc of the thd row (a 2 MHz
row, so this is no miss). Between 0.03 and 0.15 V HD3 grows by 30 dB, about twice the step of
the input, as a third-order term does, and the gain rises by 0.12 dB before it compresses.
Above full scale the output hardly grows (the fundamental at A rises from 155 to 193 mV
differential while the input doubles) and THD stays near -22.5 dBc.

This is the overload of finding R7 of the design review. The thd bench also saves B1 and B2,
and their table in each run folder (tran.txt, read over the same 8 periods) shows B swinging
0.27 V per side at full scale, 3.5 times the output, against 0.03 V per side at 0.03 V. At
0.6 V input B reaches -0.36 and +0.31 V from agnd. From 0.3 V up, HD3 at B is within about
1 dB of HD3 at the output. The 16 MHz common-mode ripple of B (ripple_b_mv) grows from 1.4 mV
at 0.15 V to 7.9 mV at full scale and 24.5 mV at 0.6 V. The bench saves no CCCS current, so
this record does not tell whether the CCCS input or the swing at B limits first. The largest
input against frequency, which the datasheet is to state, has not been run.

## Model records: largest input and compression

`make model-records` runs the bench `model_records` (`benches/model_records.py`) at tt and at
ss_cold, the corner with the worst THD in the sign-off, through `records/offcorner.toml` with
`--samples 0`. At each corner the bench tunes the transistor filter and characterises its
blocks as the model bench does (rcnet, cmfb and cccs extracted, vtoi and bias schematic). It
then runs skbiquad.va alone in the filter's fixture, tuned once with the same search. Every
point is a transient from power-up in that one ngspice process, with the tone switched on at
10 us and THD read from harmonics 2 to 9 over 8 whole periods from 12 us. The figures below
are model figures from one run of each corner, made with `signoff sim records/offcorner.toml
model_records --corner C --samples 0` on the files of commit "Model: the CCCS's quadrature
third order and its nonlinear input", run from copies of them before that commit was made.
The two corners ran side by side rather than one after the other as the make target does.
The figures of the model before it (commit "Merge records") are in the last table of this
section.

The largest input is the differential peak amplitude at which THD first rises through
-50 dBc. The bench runs a ladder of 50 mV to 0.3 V in 50 mV steps plus 1.5 V, bisects 10
times inside the first step of the ladder that fails, and interpolates between the two
nearest points.

| tone | largest input, tt | largest input, ss_cold | THD at full scale, tt | THD at full scale, ss_cold |
|---|---|---|---|---|
| 0.5 MHz | 501 mV | 402 mV | -59.1 dBc | -55.2 dBc |
| 1 MHz | 504 mV | 401 mV | -59.2 dBc | -55.1 dBc |
| 2 MHz | 492 mV | 367 mV | -58.8 dBc | -53.6 dBc |
| 4 MHz | 238 mV | 185 mV | -46.2 dBc | -42.2 dBc |
| 6 MHz | 210 mV | 168 mV | -44.1 dBc | -40.3 dBc |
| 8 MHz | 135 mV | 109 mV | -34.2 dBc | -31.5 dBc |

| corner | 1 dB compression at 8 MHz, model |
|---|---|
| tt | 292 mV |
| ss_cold | 245 mV |

![THD against input amplitude at tt, model](thd_amplitude.png)

The picture is drawn by `make model-plot` from the tt table of points of the same run. Each
curve holds every point run at that tone, the ladder and the bisection probes alike.

### Checked against the transistors

The thd bench was run on the transistors at tt at the same tones, each as `signoff sim
records/offcorner.toml BENCH --corner tt --samples 0` (benches thd_4m, thd_6m and
thd_8m_100mv, rcnet, cmfb and cccs extracted), and the 2 MHz and 8 MHz lines come from the
sign-off and from the compression record above:

| tone, input | THD, transistors | THD, model | largest input, transistors, estimated | largest input, model |
|---|---|---|---|---|
| 2 MHz, 0.3 V | -57.3 dBc | -58.8 dBc | 0.46 V | 0.49 V |
| 4 MHz, 0.3 V | -42.1 dBc | -46.2 dBc | 0.19 V | 0.24 V |
| 6 MHz, 0.3 V | -37.7 dBc | -44.1 dBc | 0.15 V | 0.21 V |
| 8 MHz, 0.1 V | -51.0 dBc | -55.1 dBc | 0.10 V | 0.13 V |
| 8 MHz, 0.3 V | -24.9 dBc | -34.2 dBc | | |

The transistors' largest input is estimated from the one point at each tone with HD3 rising
2 dB for each dB of input, which the compression record shows at 8 MHz between 0.03 and
0.15 V. The model's 1 dB compression at 8 MHz (292 mV) agrees with the transistors' (1.09 dB
at 0.3 V), as does its small-signal gain there (-4.63 against -4.66 dB). Its THD lies 1.5 dB
below the transistors' at 2 MHz, 4.1 dB at 4 MHz, 6.4 dB at 6 MHz, and 4.1 dB and 9.3 dB at
8 MHz and 0.1 V and 0.3 V, so its largest input above 2 MHz is 1.2 to 1.4 times the
transistors' estimate. The model of commit "Merge records" was 14 to 33 dB optimistic there,
because it took the CCCS's third order only in phase with the fundamental and had a linear
CCCS input; how each was found, by splits of the transistor filter with ideal blocks, is in
the design note "Behavioural model from block simulations". Its figures, from the run named
above on that commit:

| tone | largest input, tt | largest input, ss_cold | THD at full scale, tt | THD at full scale, ss_cold |
|---|---|---|---|---|
| 0.5 MHz | 495 mV | 399 mV | -58.8 dBc | -55.0 dBc |
| 1 MHz | 481 mV | 388 mV | -58.3 dBc | -54.5 dBc |
| 2 MHz | 421 mV | 341 mV | -55.9 dBc | -52.3 dBc |
| 4 MHz | 427 mV | 360 mV | -56.0 dBc | -53.2 dBc |
| 6 MHz | 389 mV | 324 mV | -68.3 dBc | -60.7 dBc |
| 8 MHz | 236 mV | 198 mV | -38.3 dBc | -34.7 dBc |

with 1 dB compression at 8 MHz of 279 mV (tt) and 234 mV (ss_cold). The gap that is left
stands in the pending list, and the largest input above 2 MHz in the datasheet stays the
transistors' estimate.

At 8 MHz the input current of each CCCS half in the model reaches its bias (icut, 100 uA at tt
and 76 uA at ss_cold) near 0.23 V, where the model's compression starts.

The first run of the bench, on commit "Model records bench", failed at tt: at 6 MHz the
transient's stop time was written with six digits, so every 6 MHz record ended just short of
its window and the spectrum refused it. The make target recorded the failed run and each
refused point. The bench now runs one step past the window, and a test checks the window at
every tone. The thd bench met the same failure at 6 MHz in this check and got the same fix.
A second run, on commit "Model records: the transient runs one step past the THD window" and
with the model before its input inductance, gave the same figures within 0.01 V of largest
input and 0.4 dB of THD at full scale, except at 6 MHz, ss_cold (-61.2 against -60.7 dBc).

## Source resistor noise in .noise

`make rppd-noise` runs ngspice's .noise on one CCCS source resistor as drawn (rppd, w 2 um,
l 77.02 um, typical resistor corner, 25 uA through it) and compares the output density at
1 MHz with sqrt(4kTR) from the resistance of its operating point. Run on commit "cccs: split
cascodes Mcmc1, Mcmc2 at 6u/2.83u in four fingers":

| temperature | resistance | .noise density at 1 MHz | sqrt(4kTR) | difference |
|---|---|---|---|---|
| -40 C | 9.895 kohm | 11.290 nV/rtHz | 11.287 nV/rtHz | +0.03 % |
| 27 C | 9.988 kohm | 12.870 nV/rtHz | 12.867 nV/rtHz | +0.02 % |
| 85 C | 10.097 kohm | 14.135 nV/rtHz | 14.132 nV/rtHz | +0.02 % |

The kit's rppd is thermally noisy in .noise, so the noise bench counts the degeneration
resistors. Their flicker noise was not looked at.
