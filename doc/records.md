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
