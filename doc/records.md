# Records

Runs made once, outside CI, whose figures decide a design question. Each names its command;
all are on the schematic netlists.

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
before the CCCS offset work and before cmfb and cccs were drawn.

## Model records: largest input and compression

These are model figures. `make model-records` runs the bench `model_records`
(`benches/model_records.py`) at tt and at ss_cold, the corner with the worst THD in the
sign-off, through `records/offcorner.toml` with `--samples 0`. At each corner the bench tunes
the transistor filter and characterises its blocks as the model bench does (rcnet, cmfb and
cccs extracted, vtoi and bias as schematics). It then runs skbiquad.va alone in the filter's
fixture, tuned once with the same search (vtune 0.411 V at tt, 0.178 V at ss_cold). Every
point is a transient from power-up in that one ngspice process, with the tone switched on at
10 us and THD read from harmonics 2 to 9 over 8 whole periods from 12 us. The runs were made
on commit "Model records: the transient runs one step past the THD window", and the figure
lines below are copied from build/records/model_records.txt.

The largest input is the differential peak amplitude at which THD first rises through
-50 dBc. The bench first runs a ladder of 50 mV to 0.3 V in 50 mV steps plus 1.5 V, then
bisects 10 times inside the first step of the ladder that fails, and interpolates between the
two nearest points.

| tone | largest input, tt | largest input, ss_cold | THD at full scale, tt | THD at full scale, ss_cold |
|---|---|---|---|---|
| 0.5 MHz | 495 mV | 399 mV | -58.8 dBc | -55.0 dBc |
| 1 MHz | 482 mV | 388 mV | -58.3 dBc | -54.5 dBc |
| 2 MHz | 422 mV | 342 mV | -56.0 dBc | -52.3 dBc |
| 4 MHz | 433 mV | 365 mV | -56.2 dBc | -53.4 dBc |
| 6 MHz | 390 mV | 326 mV | -68.3 dBc | -61.2 dBc |
| 8 MHz | 240 mV | 201 mV | -38.5 dBc | -34.7 dBc |

Full scale is 0.3 V differential peak. At 2 MHz the model is close to the transistors, which
give -57.3 dBc at tt and -52.2 dBc at ss_cold in the thd bench (datasheet, section
Linearity). Up to 6 MHz the input can rise 30 to 65 % above full scale at tt before THD
reaches -50 dBc, and 9 to 33 % at ss_cold. At 6 MHz THD is lower than at 2 MHz, most likely
because the harmonics fall above f0 while the fundamental rides on the Q peak.

At 8 MHz the filter does not hold -50 dBc at full scale in the model. There the input current
of each CCCS half reaches its bias (icut, 100 uA at tt and 76 uA at ss_cold) and the half cuts
off. The linear half circuit of the model (`model/network.py`) with each run's parameters puts
that point at 225 mV at tt and 190 mV at ss_cold, just below the largest inputs above. The
thd row of the specification is at 2 MHz, so this is no row. Finding 18 of the design review
expects a lower input near f0 for another reason (B clipping at ss_cold) and names the
datasheet as the place to state it.

The gain at 8 MHz is referred to its value at 30 mV (-4.78 dB at tt, -6.51 dB at ss_cold),
and the 1 dB compression point is the amplitude at which it first falls 1 dB below that.

| corner | 1 dB compression at 8 MHz |
|---|---|
| tt | 285 mV |
| ss_cold | 240 mV |

At both corners an 8 MHz tone at full scale is compressed by more than 1 dB (1.23 dB at tt).

![THD against input amplitude at tt, model](thd_amplitude.png)

The picture is drawn by `make model-plot` from the tt table of points of the same run. Each
curve holds every point run at that tone, the ladder and the bisection probes alike.

Note that the model's distortion terms are fitted at full scale with a 2 MHz tone. Above full
scale and at other tones they are extrapolated, and the model has no limit on the swing at B,
so a B node clipping against its output cascodes (finding 18 at ss_cold) would not show. The
large-signal limits that the model does hold are the vtoi tail current and the CCCS input
cut-off. These figures were not checked against transistor runs above full scale or away from
2 MHz.

The first run, on commit "Model records bench", failed at tt. At 6 MHz the transient's stop
time was written with six digits and wrdata writes time with nine, so every 6 MHz record
ended just short of its window and the spectrum refused it. The make target recorded the
failed run and each refused point, and its other figures agree with those above to the digits
shown. The ss_cold half of that run was stopped once the cause was known. The bench now runs
one step past the window, and a test checks the window at every tone.
