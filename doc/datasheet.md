# skbiquad datasheet

skbiquad is a balanced current-mode Sallen-Key lowpass biquad with f0 = 10.0 MHz and Q = 3,
the highest-Q section of a receiver's channel filter, on IHP SG13G2 with the 3.3 V sg13_hv
MOS devices. Its pole frequency is tuned by the gate voltage vtune of its pMOS triode
resistors. rcnet, cmfb and cccs are drawn in Magic and enter the filter's sign-off as
extracted netlists; vtoi and bias are schematics. Each figure below names the run that made
it and whether it comes from the schematic or from the extracted layouts. There is no
Verilog-A model yet, so no figure comes from a model.

![Magnitude response at tt, tuned](response_tt.png)

The plot is from `make` (the main job, schematic, tt): f0 10.00 MHz, Q 2.88, DC gain
-10.9 dB, 30.8 dB from DC to 60 MHz, vtune 0.42 V. The rise above 60 MHz is the feedthrough of
C1 from X to A.

## How it works

The input vtoi is a degenerated nMOS pair with one 200 uA tail. Its drain currents, 100 uA
each plus G_m/2 times the input, go into the CCCS inputs X1 and X2.

Each CCCS half takes its X current through a common-gate nMOS (Mi) into a cascoded pMOS
mirror. One pMOS copy (7 units against 4) sources into the other half's output, and a second
copy goes through an nMOS mirror (7 against 4) that sinks from the own half's output. The
differential gain from the X currents to the B currents is K = 2 x 1.75 = 3.5, and the DC
currents cancel at B. The common-gate input is regulated by an AC-coupled amplifier (Ma with
its load RL), which divides the common-gate input resistance by about 9 above the coupling
corner near 700 kHz. The mirror units are separate instances, because the kit draws a length
mismatch per instance that does not shrink with area.

The network (rcnet) has, per half, R1 from A to the common return ar, R2 from A to B (two
units in series), C1 from A to X, C2 from B to vss and C3 from A to ar. The resistors are
pMOS units of W/L 168 in triode with their wells at vwell, 0.3 V above agnd. Every unit has a
gate line of its own, fed from vtune through 1 Mohm of rhigh, so above about 200 kHz its gate
follows the mean of its channel: the gate capacitance no longer loads A and B, and the
resistors' even-order current no longer sees a fixed gate. The capacitors count 0.25 pF
units: C2 = 60, C1 = 95, C3 = 85, so (C1 + C3)/C2 = 3 and the effective gain
K' = K C1/(C1 + C3) is 1.85, centred for Q = 3 with the real CCCS.

cmfb holds the common mode of B and of A. The resistors carry an even-order common-mode
current at twice the signal frequency, and a ripple of the potentials they are referenced to
turns into HD3, so both holds must keep their suppression up to 4 MHz. Each hold is one
pMOS-pair error amplifier with a proportional-integral output network: the integral part sets
the DC and the proportional part holds the node up to 4 MHz, so there is no handover between
a slow and a fast path. Each senses the mean of its pair of nodes through equal resistors and
capacitors, so the amplifier sees only the common mode and stays linear over the full swing
of B. B is held through vcm, which drives one common-mode sink in the CCCS, split between the
halves by two cascodes. A is held through the common return ar, with one sink and one fixed
source for both halves; C3 is returned to ar, so the A hold reaches A through C3 above the
corner of R1. Because one driver serves both halves, neither driver's mismatch reaches the
offset.

bias makes the constant-gm current for vtoi and the CCCS, with a continuous start-up, the
cascode gate voltages, a mirror of iref for cmfb, and vwell.

## Ports

| port | direction | range | note |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | vss is the substrate |
| inp, inn | input | agnd +/- 0.15 V | 0.3 V differential peak is full scale |
| outp, outn | output | agnd +/- 0.06 V | nodes A1, A2; load is the next section's vtoi |
| agnd | input | vdd/2 | from a 200 ohm source; gates and the return anchor only |
| vtune | input | vss to agnd - 0.3 V | from a 10 kohm source, decoupled by 20 pF on chip |
| iref | input | 20 uA into the pin | also biases the common-mode holds |

The subcircuit is `skbiquad vdd vss inp inn outp outn agnd vtune iref`.

## Figures

From the sign-off inside `.ci/run` (`signoff run signoff/biquad.toml`) on commit "startup
bench: dead-circuit line at half of this revision's 2.4 mA", in a fresh clone: rcnet, cmfb
and cccs extracted, vtoi and bias schematic, 30 fixed-seed mismatch samples for the rows
marked 3 sigma. The tune, thd and cmfb lines are copied from the logs of the same run.

| figure | tt | worst over the corners | limit |
|---|---|---|---|
| f0 after tuning | 9.9998 MHz | 9.9996 (ff_cold) to 10.0007 MHz (ff_hot) | 9.9 to 10.1 MHz |
| tuned vtune | 0.41 V | 0.05 V (ss_hot) to 0.71 V (ff_cold) | inside the rails |
| reach, f0 with vtune at vss | 15.6 MHz | 10.5 MHz (ss_hot) | 10.5 MHz budget |
| Q, 3-sigma band | 2.61 to 2.86 | 2.53 (ff_hot) to 2.94 (ff_cold) | 2.4 to 3.6 |
| Q sensitivity to K | 4.4 | 4.6 (ff_cold) | at most 8 |
| DC gain | -11.1 dB | -8.7 (ff_cold) to -13.4 dB (ss_hot) | none |
| 60 MHz attenuation below DC | 29.9 dB | 27.4 dB (ss_hot) | at least 26 dB |
| 1 MHz over 60 MHz in transient | 29.9 dB | 27.3 dB (ss_hot) | at least 26 dB |
| network common mode, 3 sigma | -7.6 mV | -7.9 mV (ff_cold) | +/-15 mV |
| input offset, 3 sigma | 8.3 mV | 8.5 mV (ss_hot) | 6 mV (not met) |
| THD, 2 MHz, full scale | -57.3 dBc | -52.2 dBc (ss_cold) | -50 dBc |
| SNR, 0.1 to 10 MHz | 60.1 dB | 58.2 dB (ss_hot) | 60 dB (stretch) |
| supply power | 7.93 mW | | at most 12 mW |
| B hold phase margin, both ends of vtune | 60.1 deg | 56.6 deg (ss_cold) | at least 55 deg |
| A hold phase margin | 98.0 deg | 88.1 deg (ff_hot) | at least 55 deg |
| B suppression, 0.1 to 4 MHz | 23.9 dB | 20.7 dB (ss_hot) | at least 20 dB |
| A suppression, 0.1 to 4 MHz | 25.5 dB | 22.2 dB (ss_hot) | at least 20 dB |
| regulated input loop margin | 97.4 deg | 96.9 deg (ff_cold) | at least 55 deg |
| start-up, 1 us ramp | 3.9 us | 4.7 us (ss_cold) | at most 10 us |

The CMFB phase margin of the specification is the smaller of the two hold margins, the B
hold's. The noise figure is from ngspice .noise, so it holds the devices' thermal and flicker
noise at the operating point.

### Response and noise at the corners

`make plots` runs the tune bench at the five corners and the noise bench at tt and ss_hot, each
as `signoff sim signoff/biquad.toml BENCH --corner CORNER --samples 0` with rcnet, cmfb and cccs
extracted and vtoi and bias schematic, and draws the two plots below with benches/plots.py. The
runs were made on commit "make plots: tuned response at the five corners and noise density at
tt and ss_hot from the tune and noise benches, drawn by benches/plots.py", whose circuit is the
one of the sign-off run above. The response is the last one that the tune bench writes, taken at
the tuned vtune.

![Tuned magnitude response at the five corners, extracted](response_corners.png)

f0 lands at 10.00 MHz at every corner, and Q spreads from 2.64 (ff_hot, ss_hot) to 2.77
(ss_cold). The DC gain follows the corner from -8.7 dB (ff_cold) to -13.4 dB (ss_hot), and the
peak sits about 8 dB above it. Every corner has its notch between 45 and 60 MHz, and the
feedthrough of C1 peaks again at -35 to -37 dB between 100 and 150 MHz.

![Output noise density at tt and ss_hot, extracted](noise_density.png)

The differential output noise is about 10 nV/sqrt(Hz) in band and peaks with the response at
f0 (34 nV/sqrt(Hz) at tt). ss_hot is slightly quieter than tt at the output (56 against 58 uV
rms from 0.1 to 10 MHz), but its DC gain is 2.3 dB lower, so its SNR is the lower one (58.2
against 60.1 dB).

## Linearity

THD of the thd bench (2 MHz, 0.3 V differential peak, tuned, 8 periods after the start-up
limit), from the same sign-off run, extracted:

| corner | THD | HD2 | HD3 | 4 MHz ripple A, B | mean shift A, B |
|---|---|---|---|---|---|
| tt | -57.3 dBc | -83.3 dBc | -57.3 dBc | 0.36, 0.54 mV | 0.11, -0.23 mV |
| ss_cold | -52.2 dBc | -82.2 dBc | -52.3 dBc | 0.26, 0.45 mV | 0.07, -0.18 mV |
| ss_hot | -57.1 dBc | -86.6 dBc | -57.1 dBc | 0.22, 0.30 mV | 0.06, -0.11 mV |
| ff_cold | -55.5 dBc | -79.0 dBc | -56.0 dBc | 0.57, 1.03 mV | 0.21, -0.48 mV |
| ff_hot | -64.0 dBc | -83.3 dBc | -64.1 dBc | 0.54, 0.70 mV | 0.19, -0.32 mV |

The thd row is met at every corner, with 2.2 dB to spare at ss_cold. The schematic of the same
commit gives -53.2 dBc of THD and -106.6 dBc of HD2 at ss_cold (`signoff sim
signoff/biquad.toml thd --corner ss_cold --schematic`), so the drawn blocks cost about 1 dB
there, and their small asymmetries raise HD2 to about -82 dBc. The stretch row (-60 dBc) is
met only at ff_hot.

### HD3 budget by part, ff_cold

From `make hd3-budget` on the same commit, schematic, no mismatch samples (the method is in
the design note "HD3 budget at ff_cold"). Parts are run alone along the filter's own
trajectories; ripple terms are sensitivities from known 4 MHz injections into a run with
ideal holds, times the ripple of the full run.

| part or term | HD3 at the output | phase | line for a -60 dBc term |
|---|---|---|---|
| vtoi | -52.8 dBc | 178 deg | |
| R1 chain, gates bootstrapped | -54.9 dBc | 10 deg | |
| CCCS | -59.3 dBc | -44 deg | |
| R2 chain, gates bootstrapped | -66.3 dBc | 67 deg | |
| ripple of B, 0.96 mV | -61.7 dBc | -58 deg | 1.17 mV |
| ripple of A, 0.55 mV | -65.2 dBc | -97 deg | 0.99 mV |
| ripple of ar, 4.24 mV | -68.5 dBc | 114 deg | 11.2 mV |
| gate lines beyond the chains' own ripple | -76.9 dBc | -27 deg | 0.37 mV |
| ripple of vwell, 0.75 mV | -60.7 dBc | 80 deg | 0.82 mV |
| all terms as phasors | -60.5 dBc | 1 deg | |
| full filter | -56.3 dBc | -29 deg | |

vtoi and the R1 chain set the floor. They lie nearly in antiphase at this corner, which the
design does not count on. The ripple rows ripple_a and ripple_b hold the lines of the run
before (0.95 and 1.1 mV).

### THD at lower tones, ff_cold

From `make thd-tones` (Records, section "THD at lower tones, ff_cold": schematic for 0.25 to 1 MHz on commit
"Common-mode holds retuned", 0.1 MHz with rcnet extracted on a later commit); not a row of
the specification:

| tone | 0.1 MHz | 0.25 MHz | 0.5 MHz | 1 MHz | 2 MHz |
|---|---|---|---|---|---|
| THD | -47.7 dBc | -50.3 dBc | -57.3 dBc | -65.0 dBc | -53.7 dBc |

Below about 0.25 MHz the second harmonic falls under the corner of the gate bootstrap, the
gates follow their channels only in part, and THD rises again.

## Offset

The offset misses 6 mV: 8.5 mV at 3 sigma at ss_hot in the sign-off run above, 8.2 mV at
ss_cold on the schematic. It is on the pending list after three recorded attempts (design
note "Offset of the CCCS mirrors"). The split by part is from `make offset-breakdown` on the
same commit, schematic, ss_cold, 16 samples per part, with the draws of the whole-part run
(design note "Offset breakdown by part"):

| part | sigma | share of the variance |
|---|---|---|
| CCCS input mirror M21, M22 | 1.53 mV | 37 % |
| CCCS nMOS mirror input M41, M42 | 1.19 mV | 22 % |
| CCCS pMOS output M61, M62 | 0.80 mV | 10 % |
| CCCS nMOS mirror output M51, M52 | 0.78 mV | 9 % |
| CCCS copy M31, M32 | 0.90 mV | 13 % |
| vtoi pair | 0.47 mV | 3 % |
| CCCS split cascodes Mcmc1, Mcmc2 | 0.37 mV | 2 % |
| the rest (vtoi degeneration, CCCS sources and regulated inputs) | 0.24 mV | 1 % |
| rcnet, cmfb, bias | below 0.01 mV | 0 % |
| whole, 30 samples | 2.53 mV, mean +0.64 mV | |

The pMOS side of the CCCS mirrors gives about 60 % of the variance. The input diodes count
twice, because an error in a diode moves both copies of its half.

## Layout

| block | area | checks (`make test`, own configuration) |
|---|---|---|
| rcnet | 203,700 um2 | Magic DRC 0, kit DRC clean, LVS match, SIGNOFF PASS |
| cmfb | 27,110 um2 | Magic DRC 0, kit DRC clean, LVS match, SIGNOFF PASS |
| cccs | 74,678 um2 | Magic DRC 0, kit DRC clean, LVS match, SIGNOFF PASS |

![rcnet layout](rcnet_layout.png)

![cmfb layout](cmfb_layout.png)

![cccs layout](cccs_layout.png)

The mirrors and pairs are interleaved in common-centroid rows, and the capacitors are unit
arrays; the Layout notes give the floorplans, the patterns and each block's figures.

## Known limits

The offset misses 6 mV (above). SNR meets its 60 dB stretch row at tt, ss_cold and ff_cold
but not at ss_hot (58.2 dB) or ff_hot (59.8 dB). THD meets the -60 dBc stretch row only at
ff_hot. A full-scale tone near f0 overloads the section. At 8 MHz and tt it is compressed by
1.1 dB with -25 dBc of HD3 (Records, section "Compression at 8 MHz, tt", from `make
compression-transistors`). The largest input against frequency is not recorded yet, and the
Verilog-A model is not built. Both are on the pending list.
