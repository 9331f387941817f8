# THD of the degenerated mirrors

**Seen:** with 16 kohm in every mirror unit's source (24u/0.7u pMOS and 12u/1.4u nMOS units),
THD at 2 MHz full scale was -32.7 dBc at tt and -30.3 dBc at ss_cold (thd bench, rcnet, cmfb and
cccs extracted), against -57.3 and -52.2 dBc before the degeneration.

**Cause:** first headroom, then a distortion that grows with the resistor. The unit's drop
carries the signal: 25 uA plus or minus about 10 uA in 16 kohm moves each source by 0.16 V,
while the cascode holds the drain, so the unit's Vsd shrinks by that much on one peak. In the
diode branch the unit and its cascode share the diode's Vsg, so what one gains the other loses
as p1 moves. With the cascode gates set for a margin of Vov + 0.19 V the units reached triode
on the peaks. The CCCS alone, driven with 100 plus or minus 30 uA at 2 MHz and its outputs held
(a block deck outside the project, tt), gave -50.1 dBc of HD3 at the bias block's cascode
levels and -63.5 dBc at its best levels, 0.2 V further out, against -71.4 dBc for the mirrors
without degeneration. What was left grew with frequency (about 20 dB a decade, from -85 dBc at
0.2 MHz) and with the resistor, not with the unit size, and did not move with linear
capacitance added at p1 and q1, with the source resistors ideal, or with the bypass
capacitors removed. At 45 uA it was -53.5 dBc at 16 kohm, -59.8 dBc at 10 kohm and -63.8 dBc
without degeneration.

**Fix:** 10 kohm per unit, with the cascode gates 0.15 V further out than the replicas give
(RVCP and RVCN in bias carry that), which was the best level for 10 kohm on the block deck
(-59.8 dBc at 45 uA). THD then rests on the resistor network at ff_cold, where the faster
CCCS had raised the tuned value of the resistors: the filter gave -50.5 dBc there with 1.11 mV
of B ripple. The resistor units went from W/L 168 to 150, which the faster CCCS leaves room
for (reach 10.70 MHz at ss_hot), so they keep more overdrive once tuned. Every line below is
the thd bench (`signoff sim signoff/biquad.toml thd --corner CORNER --schematic --samples 0`)
on a copy of the schematic netlists with the change, and the offset is the dc bench over 60
samples at ss_hot (`--samples 60`); the sign-off figures are in the README.

| R_s | cascode gates beyond the replicas | resistor units | THD tt | THD ss_cold | THD ff_cold | offset at ss_hot |
|---|---|---|---|---|---|---|
| 16 kohm | none | W/L 168 | -32.1 dBc | | | |
| 16 kohm | 0.15 V | W/L 168 | -46.3 dBc | -44.4 dBc | | |
| 16 kohm | 0.25 V | W/L 168 | -47.9 dBc | -47.8 dBc | | |
| 12 kohm | 0.15 V | W/L 168 | -54.4 dBc | -51.5 dBc | | |
| 10 kohm | 0.15 V | W/L 168 | -56.6 dBc | -52.7 dBc | -50.5 dBc | 4.12 mV |
| 8 kohm | 0.15 V | W/L 168 | -58.0 dBc | -53.4 dBc | | 4.70 mV |
| 10 kohm | 0.15 V | W/L 150 (kept) | | -52.8 dBc | -53.4 dBc | |
| 10 kohm | 0.30 V | W/L 150 | | -53.3 dBc | -52.5 dBc | 4.13 mV |
| 12 kohm | 0.30 V | W/L 150 | | -52.8 dBc | -51.3 dBc | 3.70 mV |
| 10 kohm, vtoi G_m 0.5 dB lower | 0.30 V | W/L 150 | | -54.5 dBc | -53.7 dBc | |

The ff_cold THD at 10 kohm and W/L 168 is from `make hd3-budget` on that revision. The offset
column is |mean| + 3 sigma of 60 samples; the cascode levels do not move it. The last line
meets the plan's -53 dBc at both corners but costs 7 % of offset, since the input-referred
offset goes as 1/G_m, so it was not taken; the THD budget line is recorded in the linearity
design note.
