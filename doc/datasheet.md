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

The plot is from `make plots` on commit "make plots: tuned response at the five corners and
noise density at tt and ss_hot" (tune bench, samples 0, rcnet, cmfb and cccs extracted, the
circuit of the sign-off run below), taken at the tuned vtune. At every corner the search puts f0 within 0.01 % of 10.00 MHz, and Q lies between 2.64 and 2.77
without mismatch. The rise above 60 MHz is the feedthrough of C1 from X to A, through the
input impedance of the CCCS, which turns inductive above the band of its regulation.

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

## Operating conditions

| condition | range |
|---|---|
| supply vdd | 3.0 to 3.6 V, 2.4 mA at tt (7.93 mW) |
| temperature | -40 to 85 C |
| process | tt, and ss and ff with the passive devices at their worst and best case |
| agnd | vdd/2 from a 200 ohm source |
| iref | 20 uA into the pin |
| input | full scale 0.3 V differential peak, common mode at agnd, 100 ohm per side |
| load | the next section's vtoi and 50 fF per side |

## Specification rows

The extracted column is the sign-off inside `.ci/run` (`signoff run signoff/biquad.toml`) on
commit "startup bench: dead-circuit line at half of this revision's 2.4 mA", in a fresh
clone, with rcnet, cmfb and cccs extracted and vtoi and bias schematic. The schematic column
is `signoff sim signoff/biquad.toml tune main thd noise qsens cmfb rgc dc power startup
--schematic` on the same commit. No circuit, layout or bench deck has changed since, except
the rgc bench's sweep, whose figures are from `signoff sim signoff/biquad.toml rgc --corner C`
on commit "Loop margins refuse a sweep that ends above unity". The model column is `signoff
sim signoff/biquad.toml model --corner C` at the five corners on commit "Model: the CCCS's
quadrature third order and its nonlinear input", with its blocks extracted as in the sign-off. Rows with 3 sigma
use 30 fixed-seed mismatch samples on the transistors, while the model has no mismatch. The
margin is that of the extracted column.

| row | limit | schematic, worst | extracted, worst | margin | model, worst |
|---|---|---|---|---|---|
| main_tt, 1 MHz over 60 MHz output in transient | at least 26 dB | 30.8 dB (tt) | 29.9 dB (tt) | 3.9 dB | not run |
| main, the same at every corner | at least 26 dB | 28.4 dB (ss_hot) | 27.3 dB (ss_hot) | 1.3 dB | not run |
| f0 after tuning | 9.9 to 10.1 MHz | 9.9996 to 10.0005 MHz | 9.9996 to 10.0007 MHz | 0.099 MHz | 9.9998 to 10.001 MHz |
| vtune_headroom | at least 0 V | 0.07 V (ss_hot) | 0.05 V (ss_hot) | 0.05 V | 0.05 V (ss_hot) |
| q, 3 sigma | 2.4 to 3.6 | 2.61 (ff_hot) to 3.17 (ff_cold) | 2.53 (ff_hot) to 2.94 (ff_cold) | 0.13 | 2.65 (ss_hot) to 2.79 (ff_cold), nominal |
| q_sensitivity to K | at most 8 | 5.0 (ff_cold) | 4.6 (ff_cold) | 3.4 | not run |
| network_cm, 3 sigma | +/-15 mV | -12.5 mV (ff_hot) | -7.9 mV (ff_cold) | 7.1 mV | not modelled |
| offset, 3 sigma | +/-6 mV | 8.2 mV (ss_cold) | -8.5 mV (ss_hot) | -2.5 mV, not met | below 1 uV, systematic only |
| thd, 2 MHz full scale | at most -50 dBc | -53.2 dBc (ss_cold) | -52.2 dBc (ss_cold) | 2.2 dB | -53.6 dBc (ss_cold) |
| thd_stretch | at most -60 dBc | -53.2 dBc (ss_cold) | -52.2 dBc (ss_cold) | stretch, not met | -53.6 dBc (ss_cold) |
| stopband, DC gain over 60 MHz gain | at least 26 dB | 28.4 dB (ss_hot) | 27.4 dB (ss_hot) | 1.4 dB | 28.5 dB (ss_hot) |
| power at tt | at most 12 mW | 7.93 mW | 7.93 mW | 4.07 mW | the transistors' current |
| snr, 0.1 to 10 MHz (stretch) | at least 60 dB | 58.1 dB (ss_hot) | 58.2 dB (ss_hot) | stretch, not met | noiseless |
| cmfb_phase_margin | at least 55 deg | 59.9 deg (ss_cold) | 56.6 deg (ss_cold) | 1.6 deg | not modelled |
| startup, 1 us and 100 us ramps | at most 10 us | 4.4 us (ss_cold) | 4.7 us (ss_cold) | 5.3 us | not modelled |
| model_f0, model against transistors | at most 3 % | | | 2.59 % | 0.41 % (ff_hot) |
| input_loop_phase_margin (project) | at least 55 deg | 96.7 deg (ff_cold) | 96.9 deg (ff_cold) | 41.9 deg | not modelled |
| suppression_a, 0.1 to 4 MHz (project) | at least 20 dB | 22.7 dB (ss_hot) | 22.2 dB (ss_hot) | 2.2 dB | not modelled |
| suppression_b, 0.1 to 4 MHz (project) | at least 20 dB | 21.1 dB (ss_hot) | 20.7 dB (ss_hot) | 0.7 dB | not modelled |
| hold_phase_margin_a (project) | at least 55 deg | 92.6 deg (ff_hot) | 88.1 deg (ff_hot) | 33.1 deg | not modelled |
| hold_phase_margin_b (project) | at least 55 deg | 59.9 deg (ss_cold) | 56.6 deg (ss_cold) | 1.6 deg | not modelled |
| ripple_a, 4 MHz at full scale (project) | at most 0.95 mV | 0.55 mV (ff_cold) | 0.57 mV (ff_cold) | 0.38 mV | not modelled |
| ripple_b, 4 MHz at full scale (project) | at most 1.1 mV | 0.96 mV (ff_cold) | 1.03 mV (ff_cold) | 0.07 mV | not modelled |
| shift_a, mean at full scale (project) | +/-15 mV | 0.21 mV (ff_cold) | 0.21 mV (ff_cold) | 14.8 mV | not modelled |
| shift_b, mean at full scale (project) | +/-15 mV | -0.46 mV (ff_cold) | -0.48 mV (ff_cold) | 14.5 mV | not modelled |

The CMFB phase margin of the specification is the smaller of the two hold margins, the B
hold's. The noise figure is from ngspice .noise, so it holds the devices' thermal and flicker
noise at the operating point. The rgc bench of this revision sweeps from 1 kHz, because at
ss_cold and ss_hot the AC-coupled input loop rises through unity below the old start of
100 kHz. Its margins are 97.4 (tt), 97.2 (ss_cold), 97.8 (ss_hot), 96.9 (ff_cold) and
97.6 deg (ff_hot), extracted.

Further figures of the same sign-off run at tt:

| figure | tt | worst over the corners |
|---|---|---|
| tuned vtune | 0.41 V | 0.05 V (ss_hot) to 0.71 V (ff_cold) |
| reach, f0 with vtune at vss | 15.6 MHz | 10.5 MHz (ss_hot) |
| Q, 3-sigma band | 2.61 to 2.86 | |
| DC gain | -11.1 dB | -8.7 (ff_cold) to -13.4 dB (ss_hot) |
| 60 MHz attenuation below DC | 29.9 dB | 27.4 dB (ss_hot) |
| input offset, 3 sigma | 8.3 mV | 8.5 mV (ss_hot) |
| THD, 2 MHz, full scale | -57.3 dBc | -52.2 dBc (ss_cold) |
| SNR, 0.1 to 10 MHz | 60.1 dB | 58.2 dB (ss_hot) |
| B suppression, 0.1 to 4 MHz | 23.9 dB | 20.7 dB (ss_hot) |

## Model against the transistors

The model bench tunes the transistor filter and then the model, each with the search
of the tune bench, in the same fixture. Its figures at each corner, from the runs of the
model column above:

| corner | f0 error at the transistors' vtune (magnitude) | Q, model / transistors | DC gain, model / transistors | 60 MHz attenuation, model / transistors | THD at 2 MHz, model / transistors |
|---|---|---|---|---|---|
| tt | 0.25 % | 2.744 / 2.726 | -11.12 / -11.12 dB | 31.0 / 29.9 dB | -58.8 / -57.3 dBc |
| ss_cold | 0.14 % | 2.764 / 2.768 | -12.83 / -12.84 dB | 29.7 / 28.6 dB | -53.6 / -52.2 dBc |
| ss_hot | 0.24 % | 2.645 / 2.640 | -13.43 / -13.44 dB | 28.5 / 27.4 dB | -58.1 / -57.1 dBc |
| ff_cold | 0.25 % | 2.786 / 2.751 | -8.72 / -8.71 dB | 33.5 / 32.4 dB | -60.6 / -55.5 dBc |
| ff_hot | 0.41 % | 2.687 / 2.635 | -9.27 / -9.25 dB | 32.4 / 31.3 dB | -66.4 / -64.0 dBc |

The transistors' THD is from the thd bench of the sign-off run, and the model's from its own
2 MHz full-scale run. The model's THD is 1.0 to 5.1 dB below the transistors'. It has no
common-mode loops, so the HD3 that the 4 MHz ripple of B, A, ar and vwell adds through the
resistors is missing from it. By the HD3 budget those terms lie between -61 and -69 dBc each
at ff_cold, which is where the model and the transistors differ most. Above 2 MHz the model's
THD is 4 to 9 dB below the transistors' at tt (section Largest input against frequency). The model's stopband is 1.1 dB
optimistic at every corner. How it was built, and what it leaves out, is in the design note
"Behavioural model from block simulations".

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

### Largest input against frequency

The largest input is the differential peak amplitude at which THD reaches -50 dBc, the limit
of the thd row. Up to 2 MHz it comes from the model records (Records, section "Model records:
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
tuned, samples 0, rcnet, cmfb and cccs extracted). The differential output noise density is flat at about 10 nV/sqrt(Hz) in the
passband and peaks with the response at f0:

| corner | 0.1 MHz | 1 MHz | 5 MHz | 10 MHz | 0.1 to 10 MHz, integrated | input-referred at 1 MHz |
|---|---|---|---|---|---|---|
| tt | 11.7 | 9.8 | 13.3 | 34.0 nV/sqrt(Hz) | 58 uV rms | 35 nV/sqrt(Hz) |
| ss_hot | 10.7 | 9.0 | 12.6 | 32.7 nV/sqrt(Hz) | 56 uV rms | 42 nV/sqrt(Hz) |

The input-referred density divides by the DC gain of the corner (-11.1 dB at tt, -13.4 dB at
ss_hot). Full scale at the output is 0.3 V times the DC gain, which sets the SNR of 60.1 dB
at tt and 58.2 dB at ss_hot. No breakdown of the noise by device has been run.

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
tt run of the model column above:

| parameter | meaning | tt |
|---|---|---|
| gm, tau_gm | vtoi transconductance and its lag | 260.3 uS, 0.82 ns |
| k2, k3 | vtoi second and third order, per V and per V^2 of differential input | 0, -0.057 |
| itail | vtoi tail current, the limit of its differential output | 200.9 uA |
| vos | vtoi offset (systematic) | below 1 nV |
| kgain, tau_k | CCCS current gain and its lag | 3.502, 2.14 ns |
| rin, lin | CCCS input per half: 10 MHz resistance, 60 MHz inductance | 92.0 ohm, 125 nH |
| m2, m3 | CCCS second and third order, per A and per A^2 of differential input current | 0.032, -2.87e4 |
| n2, n3 | CCCS terms d/dt (n2 w^2 + n3 w^3), the lag that moves with the mirrors' current | 1.44e-8 s/A, -8.29e-3 s/A^2 |
| e2, e3 | CCCS input resistance per half, second and third order, per A and per A^2 of its current | 3.29e3, 1.99e7 |
| icut | bias of each CCCS input, where a half cuts off | 100.4 uA |
| ios | CCCS output offset current (systematic) | below 1 pA |
| gout, cout | CCCS output at each B | 1.17 uS, 0.18 pF |
| ga, ca, gb, cb | cmfb sense load at each A and each B | 16.8 uS, 0.27 pF, 16.8 uS, 0.53 pF |
| c1, c2, c3, cab, cx | rcnet capacitors per half, with their wiring | 24.09, 15.67, 22.27, 0, 0.80 pF |
| g1on, v1on, s1, g1off | R1 law (3.20 mS, 313 ohm, at the tuned vtune of 0.41 V) | 6.82 mS/V, 0.880 V, 0.045 V, 3.0 uS |
| g2on, v2on, s2, g2off | R2 law (626 ohm at 0.41 V) | 3.40 mS/V, 0.880 V, 0.044 V, 2.9 uS |
| a12, a13, a22, a23 | R1 and R2 second and third order, per V and per V^2 across a half | -8e-5, -0.475, 1.0e-3, 0.175 |
| idd | supply current | 2.40 mA |

A resistor conducts g = gon s ln(1 + exp((von - vtune)/s)) + goff. The record of the
model's THD against amplitude and frequency, and of its largest input, is in the section on
linearity above.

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
ff_hot. Near f0 the largest input for -50 dBc falls to about 0.1 V differential peak at 8 MHz,
and a full-scale tone there is compressed by 1.1 dB. The model's THD above 2 MHz is 4 to
9 dB below the transistors' at tt, so its long records of THD are optimistic there. The offset
and that model item are on the pending list.
