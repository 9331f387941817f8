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

`make thd-tones` runs the thd bench at ff_cold with the tone at 0.25, 0.5 and 1 MHz (full
scale, 8 periods from 12 us, schematic, samples 0), through the configuration
`records/offcorner.toml`. Run on commit "Common-mode holds retuned"; its lines are copied from
build/records/thd_tones.txt.

| tone | THD | HD3 | 2nd-harmonic ripple A, B | mean shift A, B |
|---|---|---|---|---|
| 0.25 MHz | -50.3 dBc | -50.3 dBc | 0.40, 1.22 mV | 0.34, -0.96 mV |
| 0.5 MHz | -57.3 dBc | -57.3 dBc | 0.34, 0.81 mV | 0.25, -0.61 mV |
| 1 MHz | -65.0 dBc | -65.3 dBc | 0.37, 0.78 mV | 0.22, -0.50 mV |
| 2 MHz (thd bench in CI) | -53.7 dBc | -54.4 dBc | 0.59, 1.19 mV | 0.22, -0.50 mV |

No run failed. The 0.25 MHz tone has the least margin, 0.3 dB. Its second harmonic at
0.5 MHz lies near the corner of the gate bootstrap (1 Mohm against about 0.7 pF of gate,
near 230 kHz), where the gates follow their channels only in part. A longer bootstrap
resistor would lower the corner but lengthen the gates' settling beyond the 2 us that the
start-up allows. The common-mode holds are not the cause: the ripple at A and B is no larger
than at 2 MHz.
