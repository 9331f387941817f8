# Offset of the CCCS mirrors

The row is met since the mirror units were degenerated (section "Degenerated mirrors" at the
end). The sections before it record how the mirrors got there.

**Seen:** the first full sign-off run gave 7.7 mV of offset at 3 sigma at tt (dc bench,
schematic). A 16-seed dc run at tt outside CI, with mismatch left on only in the CCCS mirror
devices, gave 3.5 mV of sigma from them alone, about three times the estimate from their
area.

**Cause:** the kit draws a length mismatch of 3 nm per instance, which does not shrink with
width. Each mirror device was one instance with 4 or 7 fingers, so that draw was never
averaged over the units.

**Fix, first step:** the mirror devices are now unit instances (xschem arrays such as
M61[6:0]), as a common-centroid layout will draw them. In the same kind of 16-seed run their
part fell to 1.6 mV sigma; a 30-seed run with the sign-off seeds gave 2.3 mV. The threshold
mismatch of the 10 um2 units at 0.45 V of overdrive remains, and the CI run gives 10.8 mV at
3 sigma at tt and 11.3 mV at ss_cold. Note that a sigma from 30 samples spreads by about
13 %, so the two full runs before and after the change do not resolve it. Larger mirror
devices slow the CCCS, so the next step belongs to the speed and power trade-off of the
offset budget, and the row stays pending.

## Attempts after the breakdown

The breakdown by part (design note "Offset breakdown by part") put 87 % of the variance in
five mirror pairs and 11 % in the vtoi pair, with 9.8 mV at 3 sigma at ss_cold. Every figure
below is |mean| + 3 sigma of the dc bench's vos_mv over the 30 sign-off seeds (schematic),
from `signoff sim signoff/biquad.toml dc --corner CORNER --samples 30`, and the tuning figures
are from `signoff sim signoff/biquad.toml tune --corner CORNER --samples 0` unless a sample
count is given. Reach is f0 with vtune at vss, which the plan budgets at 10.5 MHz or more at
ss_hot, and the f0 row fails below 10.0 MHz.

| step | offset at ss_cold | Q at ff_cold | Q at ss_hot | reach at ss_hot |
|---|---|---|---|---|
| start of this work | 9.79 mV | 3.155 | 2.973 | 11.05 MHz |
| attempt 1, nMOS mirror L 4u | 8.03 mV | 3.076 | 2.827 | 10.57 MHz |
| attempt 2, pMOS mirror W 10u L 1.5u | 6.34 mV | 2.970 | 2.654 | 9.98 MHz |
| attempt 2, pMOS mirror W 10u L 2u | 5.60 mV | 2.784 | | 9.40 MHz (no tuned f0) |
| attempt 2, pMOS mirror 3u/1.2u units, 8 and 14 | 9.64 mV | 3.057 | 2.782 | 10.45 MHz |
| attempt 3, vtoi pair four times the area | 7.64 mV | 2.977 | 2.767 | 10.53 MHz |
| attempt 3 with the nMOS mirror at L 3u (kept) | 8.21 mV | 3.022 | 2.850 | 10.78 MHz |

### Attempt 1: nMOS mirror at higher overdrive

**Cause:** M41 and M51 (and the second half's M42 and M52) gave 2.0 mV of sigma, the largest
group, because the kit's nMOS threshold mismatch is 7 mV um against 4.5 mV um for the pMOS and
the units ran at only 0.40 V of overdrive at ss_cold. More unit instances would not help
here, since at L 2u the length draw is only 2 % of the pair's variance.

**Fix:** the units went from W 5u L 2u to W 5u L 4u. That doubles the area and lowers gm/I
from 5.0 to 3.7 per volt at ss_cold, so the group's sigma halves. Its higher Vgs needs
0.17 V more drain voltage, which RVCN provides (27k in place of 20k) because the 2u replica
MRN also sets the vcnt mirrors of the bias block. The mirror pole at q1 falls by about 2.8,
and the reach at ss_hot falls to 10.57 MHz, just inside its budget. Q falls slightly with the
added lag.

### Attempt 2: pMOS mirrors, longer or at higher overdrive

**Cause:** the pMOS mirrors then gave about 1.9 mV of sigma. The diode M21 counts twice,
because it scales both copies of its half.

**Tried:** with the units at L 1.5u or 2u (W 10u, vcp moved to keep their Vsd) the offset at
ss_cold fell to 6.34 and 5.60 mV, but p1 carries the gates of all 15 units of a half, so the
lag on both output paths grew and the reach at ss_hot fell to 9.98 and 9.40 MHz. The filter
then no longer tunes to 10 MHz there, so both were dropped. Units of 3u/1.2u at the same
pole (8 per diode and copy, 14 per output copy, 0.53 V of overdrive) gave no measurable
gain. Their pMOS part, run alone with `python3 benches/offset_breakdown.py run ... --corner
ss_cold --samples 60`, was 2.03 mV of sigma against 1.90 mV before, and the reach fell to
10.45 MHz. Note that a change in the number of instances moves every later random draw, so
the 9.64 mV of that run is a new set of samples and not comparable one to one. This was
reverted as well.

### Attempt 3: vtoi input pair

**Cause:** the vtoi pair gave 0.95 mV of sigma, and its area costs no speed because node X
sits at the low input resistance of the regulated common-gate stage.

**Fix:** each of the eight units went from 56u/0.7u to 112u/1.4u, four times the area at the
same W/L. The offset at ss_cold fell from 8.03 to 7.64 mV with the same draws.

**Broke:** the full recheck of attempts 1 and 3 found the phase margin of the B loop of cmfb
at 53.8 deg at ff_hot (57.2 deg before), below the 55 deg of the specification. The same run
with the vtoi change alone gave 57.2 deg, so the nMOS mirror at L 4u caused it. The units
now sit at W 5u L 3u (RVCN 23.6k), which gives 55.4 deg at ff_hot and 8.21 mV at ss_cold.
The margin of 0.4 deg is thin, so this trade belongs to the main line's retuning of the
common-mode hold.

## Where the three attempts left the row

The design as it stands (nMOS mirror at L 3u, vtoi pair 112u/1.4u) gives the following
over the 30 sign-off seeds
(`signoff sim signoff/biquad.toml dc --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 30`,
schematic). The row is still missed and stays pending.

| corner | mean (mV) | sigma (mV) | \|mean\| + 3 sigma (mV) | before the attempts (mV) |
|---|---|---|---|---|
| tt | +0.57 | 2.44 | 7.89 | 9.51 |
| ss_cold | +0.63 | 2.53 | 8.21 | 9.79 |
| ss_hot | +0.55 | 2.47 | 7.94 | 9.47 |
| ff_cold | +0.59 | 2.46 | 7.96 | 9.66 |
| ff_hot | +0.50 | 2.40 | 7.71 | 9.33 |

The pMOS mirrors are now the largest part. At a fixed mirror pole the mismatch current
falls only as the square root of the overdrive, and the reach at ss_hot leaves no room for a
slower pole. Power does not help on its own either, because the mismatch current grows with
the square root of the mirror current unless G_m and the network are scaled with it, and the
network is held as it is. The levers left are the class-AB input, which cuts the quiescent
mirror current against the signal current, and more reach at ss_hot (a lower vwell or wider
resistor units), which would let the pMOS mirrors run at L 1.5u.

## Other rows after the changes

Before is the design at the start of this work, after is attempts 1 and 3 with the nMOS
mirror at L 4u, and the last column is the design as it stands (L 3u). Each figure is from
`signoff sim signoff/biquad.toml BENCH --corner CORNER` on the schematic, with 30 samples for
the q row and none for the others. Blank cells were not run.

| row | corner | before | L 4u | L 3u |
|---|---|---|---|---|
| f0 | ff_cold, ss_hot | 10.000, 10.000 MHz | 10.001, 10.000 MHz | 10.001, 10.000 MHz |
| vtune_headroom | ss_hot | 0.095 V | 0.053 V | 0.074 V |
| q, 3-sigma band | ff_cold and ss_hot | 2.80 to 3.47 | 2.64 to 3.21 | |
| q_sensitivity | ff_cold | 5.61 | 5.04 | |
| cmfb_phase_margin | worst of tt, ss_cold, ss_hot, ff_cold | 58.1 deg (ss_cold) | 56.2 deg (ff_cold) | 57.3 deg (ff_cold) |
| cmfb_phase_margin | ff_hot | 57.2 deg | 53.8 deg | 55.4 deg |
| input_loop_phase_margin | ss_cold, ff_cold | 96.7 deg | 96.7 deg | |
| network_cm, 3 sigma | worst of five | 11.94 mV (ff_hot) | 11.94 mV (ff_hot) | 11.94 mV (ff_hot) |
| thd | ff_cold | -51.5 dBc | -53.8 dBc | |
| power | tt | 6.61 mW | 6.61 mW | |
| startup, 1 us ramp | ss_cold | 4.68 us | 4.80 us | |

The before column of cmfb at tt and ss_hot was not run. The q, q_sensitivity, thd, power
and startup rows were not rerun for L 3u, which sits between the two runs.

## Degenerated mirrors

**Design.** Every unit of the CCCS mirrors has its own 10 kohm rppd resistor (w 2u, l 77u) in
its source: the pMOS units of M21, M31 and M61 and the nMOS units of M41 and M51, both halves.
The threshold part of a unit's current error is divided by 1 + gm Rs, and the units' error then
goes as sigma(Vt) / (Vov/2 + I Rs). The pMOS units are 24u/0.7u, each in an n-well of its own
tied to its source, and the nMOS units 12u/1.4u. The copy units (M31, M61, M51) carry a MIM
capacitor across their resistor whose zero cancels the diode node's pole (design note on the
bypass of the degenerated mirrors). bias moves vcp down and vcn up by the drop, 0.25 V at
25 uA, and by 0.15 V more for the drop's swing with signal (design note on THD of the
degenerated mirrors); its replicas MRP and MRN are at the units' current density. The drop
comes out of the input devices Mi1 and Mi2, whose drains sit on the diode node p: at ss_cold Mi
keeps 0.47 V of Vds (0.56 V before) with 0.12 V of Vdsat, and at ss_hot 0.53 V with 0.17 V
(schematic, tuned, from an operating point of the tune bench's deck). The wider units need less
Vsg, so B keeps 0.69 V of room above agnd and 0.68 V below at ss_cold before an output cascode
leaves saturation.

**First trial.** The plan's 6 kohm trial on the units then drawn (10u/1u pMOS, 5u/3u nMOS,
wells at vdd) was repeated: 4.10 mV at ss_cold (30 samples), reach 10.07 MHz and stopband
25.8 dB at ss_hot, against 8.22 mV, 10.76 MHz and 28.4 dB without degeneration (schematic).

**Where the stopband went.** One part at a time at ss_hot (tune bench on copies of the
schematic netlists, 6 kohm unless stated):

| change | reach | stopband |
|---|---|---|
| both mirrors degenerated, pMOS wells at vdd | 10.07 MHz | 25.80 dB |
| pMOS mirrors only | 10.19 MHz | 26.13 dB |
| nMOS mirrors only | 10.60 MHz | 27.91 dB |
| ideal resistors in place of rppd | 10.15 MHz | 25.99 dB |
| 50 fF taken off p1 and p2 (negative capacitors) | 10.20 MHz | 25.96 dB |
| Mi's output conductance cancelled (negative resistors p to x) | 10.34 MHz | 26.03 dB |
| cascode gate vcp not moved | 10.03 MHz | 25.68 dB |
| pMOS wells tied to each unit's source | 10.44 MHz | 26.68 dB |
| as the last, nMOS units at L 2u | 10.69 MHz | 27.44 dB |

The pMOS mirror took most of it. A block deck outside the project put the diode node p1 at
5.0 kohm with degeneration against 2.5 kohm without, and its pole at 81 MHz against 123 MHz.
With the wells at vdd the unit's gate-to-well capacitance is not bootstrapped by its source,
and the body effect raises the diode's impedance. Tied to their sources the pMOS units bring
p1's pole back to 116 MHz. The wiring, the drains of Mi and of the cascode, and the resistors'
own capacitance were each worth 0.2 dB or less. The stopband then came back fully through the
copies' bypass capacitors, which cancel the pole that degeneration leaves at the diode nodes
(30.9 dB at ss_hot, extracted).

**Unit size and resistor.** With speed restored, the units were made wider at a similar
area, so that the same headroom holds a larger drop: a 24u/0.7u unit at 25 uA needs about
0.18 V less Vsg than a 10u/1u unit (ss_hot), and the drop takes that. Units of twice the area
at the same W/L (34u/1u and 17u/2u, 8 kohm) gave 3.45 mV at ss_hot over 60 samples against
4.70 mV, but THD at ss_cold fell from -53.4 to -49.8 dBc and the stopband at ss_hot from 30.4
to 27.8 dB (schematic). Larger resistors cost THD as well (design note on THD of the
degenerated mirrors), which set 10 kohm. R_s and
the unit area were chosen from one sweep (`make degeneration-sweep`: copies of the schematic
netlists, offset as |mean| + 3 sigma of the 30 sign-off samples, reach and stopband at ss_hot,
THD at ff_cold, the cascode gates 0.15 V beyond the drop throughout, bypass capacitors 9.8 um):

| R_s per unit | pMOS unit | nMOS unit | offset ss_cold (sigma) | offset ss_hot (sigma) | reach ss_hot | stopband ss_hot | Q ss_hot | THD ff_cold |
|---|---|---|---|---|---|---|---|---|
| 6 kohm | 24u/0.7u | 12u/1.4u | 5.43 mV (1.79) | 5.51 mV (1.82) | 10.36 MHz | 29.98 dB | 3.04 | -56.6 dBc |
| 8 kohm | 24u/0.7u | 12u/1.4u | 4.63 mV (1.53) | 4.73 mV (1.56) | 10.51 MHz | 30.28 dB | 3.09 | -55.1 dBc |
| 10 kohm (kept) | 24u/0.7u | 12u/1.4u | 4.06 mV (1.34) | 4.17 mV (1.38) | 10.67 MHz | 30.63 dB | 3.15 | -53.4 dBc |
| 12 kohm | 24u/0.7u | 12u/1.4u | 3.65 mV (1.20) | 3.76 mV (1.24) | 10.85 MHz | 30.98 dB | 3.22 | -51.3 dBc |
| 16 kohm | 24u/0.7u | 12u/1.4u | 3.08 mV (1.02) | 3.20 mV (1.06) | 11.22 MHz | 31.61 dB | 3.39 | -45.0 dBc |
| 8 kohm | 10u/1u | 5u/2u | 4.72 mV (1.55) | 4.70 mV (1.55) | 10.30 MHz | 29.13 dB | 3.01 | -55.1 dBc |
| 16 kohm | 10u/1u | 5u/2u | 3.33 mV (1.09) | 3.41 mV (1.12) | does not tune (9.65 MHz) | | | -25.3 dBc |
| 10 kohm | 34u/1u | 17u/2u | 3.08 mV (1.02) | 3.18 mV (1.06) | does not tune (9.53 MHz) | | | -53.6 dBc |

The offset falls with the drop, as sigma(Vt) / (Vov/2 + I R_s) says, and so does THD, first
slowly and then fast past 12 kohm. At 16 kohm the units of the earlier revision, which need
0.18 V more Vsg on top of the 0.4 V drop, give -25.3 dBc at ff_cold, and the filter no longer
tunes at ss_hot. Units of twice the area are slower, and the 9.8 um bypass, sized for the
drawn units, no longer cancels their larger diode pole, so they miss the reach as well. The
sweep has no point that meets the 5 mV budget line with margin and -53 dBc at ff_cold at once;
10 kohm on the wide units is the balance.

**Result.** In the sign-off inside `.ci/run` on commit "cccs: split cascodes Mcmc1, Mcmc2 at
6u/2.83u" (rcnet, cmfb and cccs extracted, 30 samples), the offset at 3 sigma, as the larger
end of mean plus and minus 3 sigma, is:

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| offset | 4.53 mV | 4.48 mV | 4.66 mV | 4.44 mV | 4.66 mV |

Every corner meets the 5 mV budget line and the row's 6 mV. In the same run the reach at
ss_hot is 10.67 MHz and the stopband there 30.8 dB, with main at least 30.6 dB at every corner.
With the split cascodes at 24u/4u the same units gave 4.3 mV at ff_hot, extracted. The split
cascodes were then made smaller for the B hold's margin, and they cost about 0.35 mV (design
note on the common-mode holds).
