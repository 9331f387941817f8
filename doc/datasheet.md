# skbiquad datasheet

skbiquad is a balanced current-mode Sallen-Key lowpass biquad with f0 = 10.0 MHz and Q = 3,
the highest-Q section of a receiver's channel filter, on IHP SG13G2 with the 3.3 V sg13_hv
MOS devices. Its pole frequency is tuned by the gate voltage vtune of its pMOS triode
resistors. rcnet, cmfb and cccs are drawn in Magic and enter the filter's sign-off as
extracted netlists, and vtoi and bias are schematics. A Verilog-A model, skbiquad.va, takes
its parameters from block simulations at each corner and runs the records that are too long
for the transistors. Each figure below names the run that made it and whether it comes from
the schematic, from the extracted layouts or from the model.

![Tuned response at the five corners](response_corners.png)

The plot is from `make plots` on commit "cccs schematic: Mps1, Mps2 in eight fingers" (tune
bench, samples 0, rcnet, cmfb and cccs extracted, the circuit of the sign-off run below),
taken at the tuned vtune. At every corner the search puts f0 within 0.01 % of 10.00 MHz, and
Q lies between 2.85 and 3.20 without mismatch. The rise above 60 MHz is the feedthrough of C1
from X to A, through the input impedance of the CCCS, which turns inductive above the band of
its regulation.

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
mismatch per instance that does not shrink with area. Each unit of 25 uA has a 10 kohm rppd
resistor in its source, which divides the threshold part of its current error by 1 + gm Rs:
the pMOS units are 24u/0.7u, each in an n-well of its own tied to its source, and the nMOS
units 12u/1.4u. bias moves the cascode gates vcp and vcn by the units' 0.25 V of drop and
0.15 V more for its swing with signal, and the drop comes out of the input devices' Vds. The
copy units carry a MIM capacitor across their resistor, whose zero cancels the pole that the
degeneration adds at the diode nodes. The common-mode sink is split between the halves by two
cascodes, Mcmc1 and Mcmc2, small and at low W/L, so that their source node keeps the B hold's
margin and their mismatch keeps off the offset.

The network (rcnet) has, per half, R1 from A to the common return ar, R2 from A to B (two
units in series), C1 from A to X, C2 from B to bcm and C3 from A to ar. The resistors are
pMOS units of W/L 150 in triode with their wells at vwell, 0.3 V above agnd. Every unit has a
gate line of its own, fed from vtune through 1 Mohm of rhigh, so above about 200 kHz its gate
follows the mean of its channel: the gate capacitance no longer loads A and B, and the
resistors' even-order current no longer sees a fixed gate. The capacitors count 0.25 pF
units: C2 = 60, C1 = 96, C3 = 84, so (C1 + C3)/C2 = 3 and the effective gain
K' = K C1/(C1 + C3) is 1.87, centred for Q = 3 with the real CCCS and its lag. The C2 of both
halves meet at bcm, which reaches vss through Rd, an rppd of about 80 ohm. Their differential
currents cancel there, so Rd leaves the filter alone, but the common mode of B sees 2 Rd in
series with C2. That zero near 60 MHz keeps the B hold's margin as vtune turns the resistors
off, where B would otherwise see C2 alone.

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

## Operating conditions

| condition | range |
|---|---|
| supply vdd | 3.0 to 3.6 V, 2.40 mA at tt (7.93 mW) |
| temperature | -40 to 85 C |
| process | tt, and ss and ff with the passive devices at their worst and best case |
| agnd | vdd/2 from a 200 ohm source |
| iref | 20 uA into the pin |
| input | full scale 0.3 V differential peak, common mode at agnd, 100 ohm per side |
| load | the next section's vtoi and 50 fF per side |

## Specification rows

The extracted column is the sign-off inside `.ci/run` (`signoff run signoff/biquad.toml`) on
commit "Docs: the start-up figure names what it covers", in a fresh clone, with rcnet, cmfb and
cccs extracted and vtoi and bias schematic. The schematic column is `signoff sim
signoff/biquad.toml tune main thd noise qsens cmfb rgc dc power startup --schematic` on the
same commit. The model column is the model bench in the same
sign-off run, its blocks characterised with rcnet, cmfb and cccs extracted. Rows with 3 sigma
use 30 fixed-seed mismatch samples on the transistors, while the model has no mismatch. The
margin is that of the extracted column.

| row | limit | schematic, worst | extracted, worst | margin | model, worst |
|---|---|---|---|---|---|
| main_tt, 1 MHz over 60 MHz output in transient | at least 26 dB | 32.7 dB (tt) | 33.0 dB (tt) | 7.0 dB | not run |
| main, the same at every corner | at least 26 dB | 30.5 dB (ss_hot) | 30.6 dB (ss_hot) | 4.6 dB | not run |
| f0 after tuning | 9.9 to 10.1 MHz | 10.0002 to 10.0007 MHz | 10.0004 to 10.0009 MHz | 0.099 MHz | 10.0000 to 10.0003 MHz |
| vtune_headroom | at least 0 V | 0.06 V (ss_hot) | 0.06 V (ss_hot) | 0.06 V | 0.06 V (ss_hot) |
| q, 3 sigma | 2.4 to 3.6 | 2.73 (ff_hot) to 3.69 (ss_cold), missed | 2.73 (ff_hot) to 3.38 (ss_cold) | 0.22 | 2.90 (ff_hot) to 3.08 (ss_cold), nominal |
| q_sensitivity to K | at most 8 | 6.1 (ss_cold) | 5.9 (ss_cold) | 2.1 | not run |
| network_cm, 3 sigma | +/-15 mV | -15.6 mV (ff_hot), missed | -8.5 mV (ff_cold) | 6.5 mV | not modelled |
| offset, 3 sigma | +/-6 mV | 4.19 mV (ss_hot) | 4.65 mV (ss_hot) | 1.35 mV | below 1 uV, systematic only |
| thd, 2 MHz full scale | at most -50 dBc | -53.0 dBc (ss_cold) | -52.8 dBc (ss_cold) | 2.8 dB | -54.5 dBc (ss_cold) |
| thd_stretch | at most -60 dBc | -53.0 dBc (ss_cold) | -52.8 dBc (ss_cold) | stretch, not met | -54.5 dBc (ss_cold) |
| stopband, DC gain over 60 MHz gain | at least 26 dB | 30.6 dB (ss_hot) | 30.8 dB (ss_hot) | 4.8 dB | 32.2 dB (ss_hot) |
| power at tt | at most 12 mW | 7.93 mW | 7.93 mW | 4.07 mW | the transistors' current |
| snr, 0.1 to 10 MHz (stretch) | at least 60 dB | 58.0 dB (ss_hot) | 58.0 dB (ss_hot) | stretch, not met | noiseless |
| cmfb_phase_margin | at least 55 deg | 76.1 deg (ff_hot) | 74.8 deg (ff_hot) | 19.8 deg | not modelled |
| startup (supply current and network common mode settled), 1 us and 100 us ramps | at most 10 us | 4.3 us (ss_cold) | 4.6 us (ss_cold) | 5.4 us | not modelled |
| model_f0, model against transistors | at most 3 % | | | 2.50 % | 0.50 % (ff_hot) |
| input_loop_phase_margin (project) | at least 55 deg | 96.7 deg (ff_cold) | 96.9 deg (ff_cold) | 41.9 deg | not modelled |
| suppression_a, 0.1 to 4 MHz (project) | at least 20 dB | 22.7 dB (ss_hot) | 22.3 dB (ss_hot) | 2.3 dB | not modelled |
| suppression_b, 0.1 to 4 MHz (project) | at least 20 dB | 23.0 dB (ss_hot) | 22.7 dB (ss_hot) | 2.7 dB | not modelled |
| hold_phase_margin_a (project) | at least 55 deg | 85.8 deg (ff_hot) | 81.4 deg (ff_hot) | 26.4 deg | not modelled |
| hold_phase_margin_b (project) | at least 55 deg | 76.1 deg (ff_hot) | 74.8 deg (ff_hot) | 19.8 deg | not modelled |
| ripple_a, 4 MHz at full scale (project) | at most 0.95 mV | 0.56 mV (ff_cold) | 0.62 mV (ff_cold) | 0.33 mV | not modelled |
| ripple_b, 4 MHz at full scale (project) | at most 1.1 mV | 0.81 mV (ff_cold) | 0.91 mV (ff_cold) | 0.19 mV | not modelled |
| shift_a, mean at full scale (project) | +/-15 mV | 0.21 mV (ff_cold) | 0.22 mV (ff_cold) | 14.8 mV | not modelled |
| shift_b, mean at full scale (project) | +/-15 mV | -0.48 mV (ff_cold) | -0.53 mV (ff_cold) | 14.5 mV | not modelled |

The CCCS inputs X1 and X2 settle later, through the AC-coupled regulation of the input, and
the response near f0 moves until they do.

The schematic misses the q and network_cm rows, which the extracted filter meets with margin.
Its Q is 3.32 at ss_cold without mismatch against 3.20 extracted, because the wiring
capacitance at the CCCS nodes lowers Q, and its 30 samples spread further. The nominal
figures are those of the revision before C2 was returned to bcm, and the samples are other
draws, since the netlist gained a device (README).

The cmfb bench takes each hold's loop gain by double injection at its break, at vss, the
tuned vtune, agnd - 1.0 V and agnd - 0.3 V, from 100 kHz to 1 GHz. Over the corners the B
hold has 74.8 to 97.3 deg, least at agnd - 0.3 V, with its crossover at 37 to 81 MHz, and the A
hold 81.4 to 111.4 deg at 31 to 57 MHz. At the eight supply and temperature crossings outside
the five corners (`make hold-crossings`, in the records) the least margins are 74.7 deg for B
and 81.2 deg for A. The plan's budget lines hold on the extracted column: every hold margin at least 60 deg, the
suppression of A and B at least 22 dB, the offset below 5 mV, the reach at ss_hot at least
10.5 MHz and the stopband and main at least 27.5 dB. The THD line of -53 dBc is the one
missed, at ss_cold, after three recorded attempts (design note "Linearity").

The CMFB phase margin of the specification is the smaller of the two hold margins, the B
hold's. The noise figure is from ngspice .noise, so it holds the devices' thermal and flicker
noise at the operating point; the CCCS's rppd source resistors give exactly their 4kTR there
(`make rppd-noise`: 12.87 nV/sqrt(Hz) for one 10 kohm unit at 27 C, within 0.03 % of
sqrt(4kTR) at -40, 27 and 85 C). The rgc margins are 97.4 (tt), 97.2 (ss_cold), 97.9 (ss_hot),
96.9 (ff_cold) and 97.6 deg (ff_hot), extracted.

Further figures of the same sign-off run, extracted:

| figure | tt | worst over the corners |
|---|---|---|
| tuned vtune | 0.41 V | 0.06 V (ss_hot) to 0.71 V (ff_cold) |
| reach, f0 with vtune at vss | 16.1 MHz | 10.67 MHz (ss_hot) |
| Q without mismatch | 3.05 | 2.85 (ff_hot) to 3.20 (ss_cold) |
| Q, 3-sigma band | 2.91 to 3.20 | 2.73 (ff_hot) to 3.38 (ss_cold) |
| DC gain | -10.3 dB | -8.0 (ff_cold) to -12.4 dB (ss_hot) |
| 60 MHz attenuation below DC | 33.1 dB | 30.8 dB (ss_hot) |
| input offset, mean and 3 sigma | -4.25 to 4.52 mV | 4.65 mV (ss_hot) |
| THD, 2 MHz, full scale | -56.6 dBc | -52.8 dBc (ss_cold) |
| SNR, 0.1 to 10 MHz | 60.1 dB | 58.0 dB (ss_hot) |
| B suppression, 0.1 to 4 MHz | 25.7 dB | 22.7 dB (ss_hot) |
| start-up (supply current and network common mode settled), 1 us ramp | 3.8 us | 4.6 us (ss_cold) |

Q at tt is 1.7 % above 3.0, and its 3-sigma band over the corners stays inside 2.55 to 3.45,
the budget that the plan sets inside the row.

## Model against the transistors

The model bench tunes the transistor filter and then the model, each with the search
of the tune bench, in the same fixture. Its figures at each corner, from the model bench of the
sign-off run above (the model's blocks characterised on the same netlists, rcnet, cmfb and cccs
extracted):

| corner | f0 error at the transistors' vtune (magnitude) | Q, model / transistors | DC gain, model / transistors | 60 MHz attenuation, model / transistors | THD at 2 MHz, model / transistors |
|---|---|---|---|---|---|
| tt | 0.35 % | 3.021 / 3.051 | -10.28 / -10.28 dB | 34.6 / 33.1 dB | -58.7 / -56.6 dBc |
| ss_cold | 0.28 % | 3.075 / 3.199 | -11.85 / -11.85 dB | 33.6 / 32.0 dB | -54.5 / -52.8 dBc |
| ss_hot | 0.41 % | 2.934 / 3.024 | -12.43 / -12.42 dB | 32.2 / 30.8 dB | -56.2 / -54.7 dBc |
| ff_cold | 0.32 % | 3.030 / 3.011 | -8.06 / -8.05 dB | 36.6 / 35.0 dB | -58.1 / -53.7 dBc |
| ff_hot | 0.50 % | 2.900 / 2.849 | -8.63 / -8.60 dB | 35.4 / 34.0 dB | -58.2 / -56.3 dBc |

The transistors' THD is from the thd bench of the sign-off run, and the model's from its own
2 MHz full-scale run. The model's THD is 1.5 to 4.4 dB below the transistors'. It has no
common-mode loops, so the HD3 that the 4 MHz ripple of B, A, ar and vwell adds through the
resistors is missing from it. By the HD3 budget (below, an earlier revision) those terms lie
between -61 and -69 dBc each at ff_cold, which is where the model and the transistors differ
most. The model's Q is within 4 % of the transistors' (3.8 % low at ss_cold, where the
degenerated mirrors' lag grows most), and its stopband is 1.4 to 1.7 dB optimistic. Above
2 MHz its THD was 4 to 9 dB below the transistors' at tt on the revision before the
degeneration (section Largest input against frequency). How the model was built, and what it
leaves out, is in the design note "Behavioural model from block simulations".

## Linearity

THD of the thd bench (2 MHz, 0.3 V differential peak, tuned, 8 periods after the start-up
limit), from the same sign-off run, extracted:

| corner | THD | HD2 | HD3 | 4 MHz ripple A, B | mean shift A, B |
|---|---|---|---|---|---|
| tt | -56.6 dBc | -83.5 dBc | -56.7 dBc | 0.41, 0.49 mV | 0.12, -0.26 mV |
| ss_cold | -52.8 dBc | -81.7 dBc | -52.9 dBc | 0.31, 0.43 mV | 0.08, -0.21 mV |
| ss_hot | -54.7 dBc | -86.4 dBc | -54.8 dBc | 0.26, 0.29 mV | 0.07, -0.14 mV |
| ff_cold | -53.7 dBc | -80.0 dBc | -54.4 dBc | 0.62, 0.91 mV | 0.22, -0.53 mV |
| ff_hot | -56.3 dBc | -84.4 dBc | -56.4 dBc | 0.59, 0.61 mV | 0.20, -0.35 mV |

The thd row is met at every corner, with 2.8 dB to spare at ss_cold. The plan's budget line
of -53 dBc is missed at ss_cold by 0.24 dB, after three recorded attempts (design note
"Linearity"). The schematic of the same commit
gives -53.0 dBc of THD and -102.6 dBc of HD2 at ss_cold (schematic column below), so the drawn
blocks cost about 0.3 dB there, and their small asymmetries raise HD2 to about -82 dBc. The stretch row (-60 dBc) is met at no corner.

### HD3 budget by part, ff_cold

From `make hd3-budget` on commit "startup bench: dead-circuit line at half of this revision's
2.4 mA", before the CCCS mirrors were degenerated, schematic, no mismatch samples; it has not
been rerun on this revision (the method is in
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

From `make thd-tones`, before the degeneration (Records, section "THD at lower tones, ff_cold": schematic for 0.25 to 1 MHz on commit
"Common-mode holds retuned", 0.1 MHz with rcnet extracted on a later commit); not a row of
the specification:

| tone | 0.1 MHz | 0.25 MHz | 0.5 MHz | 1 MHz | 2 MHz |
|---|---|---|---|---|---|
| THD | -47.7 dBc | -50.3 dBc | -57.3 dBc | -65.0 dBc | -53.7 dBc |

Below about 0.25 MHz the second harmonic falls under the corner of the gate bootstrap, the
gates follow their channels only in part, and THD rises again.

### Largest input against frequency

The largest input is the differential peak amplitude at which THD reaches -50 dBc, the limit
of the thd row. The records below were made on the revision before the CCCS mirrors were
degenerated and have not been rerun. Up to 2 MHz it comes from the model records (Records, section "Model records:
largest input and compression", `make model-records`, model at tt and ss_cold), which agree
with the transistors at 2 MHz within 1.5 dB of THD. Above 2 MHz the model's THD is 4 to 9 dB
too low at tt, so the table gives the transistors' figure, estimated from one thd run at tt
at each tone with HD3 rising 2 dB for each dB of input (same section), with the model's
beside it.

| tone | tt | ss_cold | from |
|---|---|---|---|
| 0.5 MHz | 501 mV | 402 mV | model |
| 1 MHz | 504 mV | 401 mV | model |
| 2 MHz | 492 mV (transistors, estimated: 0.46 V) | 367 mV | model |
| 4 MHz | 0.19 V (model: 238 mV) | not run (model: 185 mV) | transistors, estimated |
| 6 MHz | 0.15 V (model: 210 mV) | not run (model: 168 mV) | transistors, estimated |
| 8 MHz | 0.10 V (model: 135 mV) | not run (model: 109 mV) | transistors, estimated |

Near f0 the section therefore takes only about a third of full scale within -50 dBc, and at
8 MHz a full-scale tone is compressed by 1.1 dB with -25 dBc of HD3 (Records, section
"Compression at 8 MHz, tt", `make compression-transistors`). A channel filter that places this
section must keep the signal near f0 below about 0.1 V differential peak, or accept the
distortion there. The model's 1 dB compression point at 8 MHz is 292 mV at tt and 245 mV at
ss_cold.

![THD against input amplitude at tt, model](thd_amplitude.png)

The plot is from `make model-plot`, the model at tt from the same run. Its curves above 2 MHz
are the model's and lie 4 to 9 dB below the transistors' (see above).

## Noise

![Output noise density at tt and ss_hot](noise_density.png)

From `make plots` on the same commit as the response above (noise bench, ngspice .noise,
tuned, samples 0, rcnet, cmfb and cccs extracted). The differential output noise density is
flat at about 10 nV/sqrt(Hz) in the passband and peaks with the response at f0:

| corner | 0.1 MHz | 1 MHz | 5 MHz | 10 MHz | 0.1 to 10 MHz, integrated | input-referred at 1 MHz |
|---|---|---|---|---|---|---|
| tt | 9.5 | 9.9 | 13.9 | 40.0 nV/sqrt(Hz) | 64 uV rms | 32 nV/sqrt(Hz) |
| ss_hot | 9.0 | 9.3 | 13.4 | 40.4 nV/sqrt(Hz) | 64 uV rms | 39 nV/sqrt(Hz) |

The input-referred density divides by the DC gain of the corner (-10.3 dB at tt, -12.4 dB at
ss_hot). Full scale at the output is 0.3 V times the DC gain, which sets the SNR of 60.1 dB
at tt and 58.0 dB at ss_hot. Before the mirrors were degenerated the sign-off gave 60.1 and
58.2 dB, so the degeneration costs the stretch row little. Its source resistors add their
thermal noise, but they also divide the mirror devices' own noise current by about 1 + gm Rs,
and Q rose from 2.73 to 3.05 at tt, which raises the peak at f0. No breakdown of the noise by
device has been run.

## Offset

Every mirror unit of the CCCS has its own source resistor, so the offset meets the row with
margin. At 3 sigma of 30 samples (the larger end of mean plus and minus 3 sigma), from the
sign-off run above, extracted:

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| offset | 4.52 mV | 4.47 mV | 4.65 mV | 4.42 mV | 4.65 mV |

The split by part is from `make offset-breakdown` on commit "cccs schematic: Mps1, Mps2 in
eight fingers", schematic, 16 samples per part, with the draws of the whole-part run (design
note "Offset breakdown by part"):

| part | sigma, ss_cold | share, ss_cold | sigma, tt | share, tt |
|---|---|---|---|---|
| CCCS input mirror M21, M22 | 0.86 mV | 39 % | 0.86 mV | 39 % |
| CCCS nMOS mirror output M51, M52 | 0.50 mV | 13 % | 0.50 mV | 13 % |
| CCCS split cascodes Mcmc1, Mcmc2 | 0.49 mV | 13 % | 0.46 mV | 11 % |
| vtoi pair | 0.47 mV | 12 % | 0.47 mV | 12 % |
| CCCS copy M31, M32 | 0.42 mV | 9 % | 0.43 mV | 10 % |
| CCCS pMOS output M61, M62 | 0.33 mV | 6 % | 0.33 mV | 6 % |
| CCCS nMOS mirror input M41, M42 | 0.32 mV | 6 % | 0.32 mV | 5 % |
| CCCS pMOS source resistors | 0.28 mV | 4 % | 0.33 mV | 6 % |
| CCCS nMOS source resistors | 0.19 mV | 2 % | 0.22 mV | 3 % |
| vtoi degeneration | 0.16 mV | 1 % | 0.19 mV | 2 % |
| the rest (CCCS sources, regulated inputs, cascodes) | 0.13 mV | 1 % | 0.13 mV | 1 % |
| rcnet, cmfb, bias | below 0.01 mV | 0 % | below 0.01 mV | 0 % |
| whole, 30 samples | 1.38 mV, mean +0.03 mV | | 1.37 mV, mean +0.02 mV | |

The schematic gives 4.16 mV at ss_cold and 4.13 mV at tt, and the extracted blocks add 0.3
and 0.4 mV there. The input diodes still count twice, because an error in a diode moves both
copies of its half. The split cascodes trade offset for the B hold's margin (design note on
the common-mode holds).

## Using the model

`make model` compiles `model/skbiquad.va` with OpenVAF into `build/model/skbiquad.osdi`. The
model bench writes the parameter card of its corner into its run folder as
`skbiquad_model.sp`, with `parameters.json` beside it. The card defines a subcircuit
skbiquad with the ports of the transistor level, in the same order, around one instance of
the model, so a deck that uses the transistors takes the model unchanged:

```
* .spiceinit, or a control section before the circuit is read
osdi build/model/skbiquad.osdi

* deck
.include skbiquad_model.sp
xfilter vdd 0 inp inn outp outn agnd vtune iref skbiquad
```

Drive it as the transistors. The pole frequency follows vtune through the resistor law of
its corner, so a tuning loop can be closed around the model, and the search of the tune bench
lands within 0.01 V of the transistors' vtune. vdd draws the transistors' supply current, iref
is a 10 kohm load, inp and inn draw nothing, and the network's common mode is agnd. The
output is node A of the modelled network, so its impedance is the network's. The model is
noiseless, has no mismatch and no common-mode loops, and its limits are the vtoi's tail
current and the cut-off of each CCCS half at its bias current. Its parameters at tt, from the
tt run of the model bench in the sign-off run above:

| parameter | meaning | tt |
|---|---|---|
| gm, tau_gm | vtoi transconductance and its lag | 260.3 uS, 0.82 ns |
| k2, k3 | vtoi second and third order, per V and per V^2 of differential input | 0, -0.057 |
| itail | vtoi tail current, the limit of its differential output | 200.9 uA |
| vos | vtoi offset (systematic) | below 1 nV |
| kgain, tau_k | CCCS current gain and its lag | 3.500, 0.71 ns |
| rin, lin | CCCS input per half: 10 MHz resistance, 60 MHz inductance | 92.7 ohm, 137 nH |
| m2, m3 | CCCS second and third order, per A and per A^2 of differential input current | -0.0035, -3.42e4 |
| n2, n3 | CCCS terms d/dt (n2 w^2 + n3 w^3), the lag that moves with the mirrors' current | 1.54e-8 s/A, -1.23e-2 s/A^2 |
| e2, e3 | CCCS input resistance per half, second and third order, per A and per A^2 of its current | 2.83e3, 1.95e7 |
| icut | bias of each CCCS input, where a half cuts off | 100.4 uA |
| ios | CCCS output offset current (systematic) | below 1 pA |
| gout, cout | CCCS output at each B | 1.92 uS, 0.15 pF |
| ga, ca, gb, cb | cmfb sense load at each A and each B | 16.8 uS, 0.27 pF, 16.8 uS, 0.53 pF |
| c1, c2, c3, cab, cx | rcnet capacitors per half, with their wiring | 24.35, 15.63, 21.97, 0.008, 0.79 pF |
| g1on, v1on, s1, g1off | R1 law (2.89 mS, 346 ohm, at the tuned vtune of 0.41 V) | 6.10 mS/V, 0.880 V, 0.045 V, 3.1 uS |
| g2on, v2on, s2, g2off | R2 law (694 ohm at 0.41 V) | 3.05 mS/V, 0.880 V, 0.044 V, 3.0 uS |
| a12, a13, a22, a23 | R1 and R2 second and third order, per V and per V^2 across a half | -6e-5, -0.467, 8.7e-4, 0.170 |
| idd | supply current | 2.40 mA |

A resistor conducts g = gon s ln(1 + exp((von - vtune)/s)) + goff. The record of the
model's THD against amplitude and frequency, and of its largest input, is in the section on
linearity above.

## Layout

| block | area | checks (`make test`, own configuration) |
|---|---|---|
| rcnet | 208,707 um2 (736.7 by 283.3 um) | Magic DRC 0, kit DRC clean, LVS match, SIGNOFF PASS |
| cmfb | 27,110 um2 | Magic DRC 0, kit DRC clean, LVS match, SIGNOFF PASS |
| cccs | 134,503 um2 (234.6 by 573.3 um) | Magic DRC 0, kit DRC clean, LVS match, SIGNOFF PASS |
| the three drawn blocks | 370,320 um2 | |

The areas and verdicts are from the sign-off run above, in which each block's own
configuration in `signoff/` ran as well. The degenerated mirror units, their source resistors
and bypass capacitors took cccs from 74,678 um2 to its present area. vtoi and bias are not
drawn.

![rcnet layout](rcnet_layout.png)

![cmfb layout](cmfb_layout.png)

![cccs layout](cccs_layout.png)

The mirrors and pairs are interleaved in common-centroid rows, and the capacitors are unit
arrays; the Layout notes give the floorplans, the patterns and each block's figures.

## Known limits

Every row of the specification is met, extracted, at every corner. SNR meets its 60 dB stretch
row at tt, ss_cold and ff_cold but not at ss_hot (58.0 dB) or ff_hot (59.96 dB), and THD meets
the -60 dBc stretch row at no corner. The plan's THD budget line of -53 dBc is missed at
ss_cold by 0.24 dB. Near f0 the largest input for -50 dBc falls to about 0.1 V differential
peak at 8 MHz, and a full-scale tone there is compressed by 1.1 dB (figures of the revision
before the degeneration). Tones below about 0.25 MHz give more THD than the 2 MHz row, down to
-47.7 dBc at 0.1 MHz at ff_cold. The model's THD above 2 MHz was 4 to 9 dB below the
transistors' at tt, so its long records of THD are optimistic there; that item stays on the
pending list.
