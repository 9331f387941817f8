# Linearity

**Seen:** the first cut gave -35 dBc of THD at tt and -18 dBc at ff_cold at 2 MHz and full
scale (thd bench, schematic), against -50 dBc.

**Cause:** the triode resistors are linear on their own, but each carries an even-order
common-mode current at twice the signal frequency. That current moved every potential the
resistors are referenced to (B by 33 mV, A by 4 mV at 4 MHz at ff_cold), because both
common-mode loops crossed unity near 1 MHz, and the resistors turned the ripple into HD3.

**Fix:** in the plan's order, with two changes that the plan left open.

1. Gate bootstrap. Every resistor unit of each half has its own gate line, fed from vtune
   through a 1 Mohm rhigh resistor, so above about 100 kHz the gate follows its channel.
   The gate capacitance no longer loads A and B, and C1, C2 and C3 were re-centred for Q.
2. Common-mode holds of A and B. Each is one loop with a proportional-integral output
   network: the integral part sets the DC, and the proportional part holds the node up to
   4 MHz. There is no separate fast path, so there is no handover and no dip in the
   suppression, and no amplifier sits behind a capacitor without a DC path. B is held
   through the CCCS sink (vcm) and A through the shared return ar, with C3 returned to ar.
   The sense is a pair of equal resistors and capacitors per node, so the error amplifiers
   see only the mean and stay linear over the full swing of B. The loop tuning is in the
   note on the common-mode holds.
3. The reserves (agnd at 0.6 vdd, rho = 1, a smaller swing) were not needed.

With these, the thd bench gives (schematic, samples 0, `signoff sim signoff/biquad.toml thd
--corner CORNER`, commit "Common-mode holds retuned"):

| corner | THD | HD3 | 4 MHz ripple A, B | mean shift A, B |
|---|---|---|---|---|
| tt | -59.7 dBc | -59.8 dBc | 0.38, 0.64 mV | 0.12, -0.24 mV |
| ss_cold | -53.8 dBc | -53.9 dBc | 0.27, 0.53 mV | 0.08, -0.19 mV |
| ss_hot | -58.4 dBc | -58.4 dBc | 0.23, 0.36 mV | 0.06, -0.12 mV |
| ff_cold | -53.7 dBc | -54.4 dBc | 0.59, 1.19 mV | 0.22, -0.50 mV |
| ff_hot | -66.1 dBc | -66.4 dBc | 0.56, 0.82 mV | 0.20, -0.34 mV |

The thd row is met at every corner with about 3.7 dB of margin. The stretch row (-60 dBc) is
met only at ff_hot. The HD3 budget by part in the datasheet shows which term sets the floor.

## The -53 dBc budget line with degenerated mirrors

The plan asks for at most -53 dBc at 2 MHz and full scale at every corner, 3 dB inside the
row. With the degenerated mirrors the worst corner is ss_cold at -52.5 dBc, with ff_cold at
-52.8 dBc (thd bench, rcnet, cmfb and cccs extracted, samples 0, `signoff sim
signoff/biquad.toml thd --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` on commit "rcnet: resistor
units at W/L 150"). Before the degeneration ss_cold was the worst corner too, at -52.2 dBc in
the sign-off of CI. The line is missed after three recorded attempts, each in the design note
on THD of the degenerated mirrors:

1. 10 kohm per mirror unit in place of 16 kohm, with the cascode gates 0.15 V out: ss_cold
   from -44.4 to -52.7 dBc (schematic).
2. Resistor units at W/L 150 in place of 168, for more overdrive once tuned: ff_cold from
   -50.5 to -53.4 dBc, ss_cold -52.8 dBc (schematic).
3. vtoi's G_m 0.5 dB lower: -54.5 dBc at ss_cold and -53.7 dBc at ff_cold (schematic), but
   7 % more input-referred offset, against a 5 mV budget line that has 14 % to spare, so it
   was not kept.

Best figure: -52.5 dBc at ss_cold, extracted. The row itself (-50 dBc) is met with 2.5 dB to
spare.

The split cascodes of the CCCS, redrawn afterwards for the B hold's margin (design note on the
common-mode holds), moved THD a little: the sign-off inside `.ci/run` on commit "cccs: split
cascodes Mcmc1, Mcmc2 at 6u/2.83u" gives -52.8 dBc at ss_cold and -53.7 dBc at ff_cold,
extracted, so the line is still missed at ss_cold, now by 0.24 dB.
