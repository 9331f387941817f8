# skbiquad

skbiquad is a 10 MHz balanced current-mode Sallen-Key lowpass biquad with a pole Q of 3, the
highest-Q section of the channel-select filter in a radio receiver's baseband. It is built on
IHP SG13G2 with the 3.3 V sg13_hv MOS devices and cap_cmim capacitors. One low-gain balanced
current amplifier (CCCS, gain K = 3.5) has a MOSFET-C network in its feedback path, and the
pole frequency is tuned to 10.0 MHz at every corner by the gate voltage vtune of the pMOS
triode resistors. Common-mode feedback at the amplifier outputs and at the network outputs
keeps the network at analog ground. The technique follows "A tunable, video-frequency,
low-power, single-amplifier biquadratic filter in CMOS" (Schmid and Moschytz, sections 2
and 3).

```
            +-------+  X1,X2   +--------------------+  B1,B2   +---------------------+
 inp,inn -->| vtoi  |--------->| cccs               |--------->| rcnet               |--> outp,outn
            +-------+          | regulated CG input |          | R1 A-ar, R2 A-B     |    (nodes A)
                               | K = 3.5            |<---C1----| C1 A-X, C2, C3      |
            +-------+          +--------------------+          +---------------------+
 iref ----->| bias  |--> all        ^ vcm                           ^ ar
 agnd ----->|       |--> vwell   +--+-------------------------------+--+
            +-------+            | cmfb: senses B and A against agnd   |
                                 +-------------------------------------+
```

The five leaf blocks are xschem schematics in `xschem/`, and `spice/skbiquad.sp` is the
hand-written top level. rcnet, cmfb and cccs are drawn in Magic (`layout/*.tcl`, see
`doc/layout.md`), each signed off on its own by its configuration in `signoff/`, and the
filter's sign-off simulates them from their extracted layouts. vtoi and bias stay
schematics: the specification asks for the layout of the CCCS, the CMFB and the network. A
Verilog-A model, `model/skbiquad.va`, takes its parameters from simulations of the blocks at
each corner and carries the records that are too long for the transistors. The datasheet in
`doc/datasheet.md` describes the design, its ports, its figures and how to use the model.

skbiquad has no logic. The specification's checks of logic (a self-checking bench around the
model, a reset test in Icarus and the OpenROAD flow) therefore do not apply, and no
configuration in `signoff/` is of a kind that runs them.

## Results

Two runs of this revision give the table. The extracted column is the sign-off inside
`.ci/run` (`make test`, which runs `signoff run signoff/biquad.toml`) on commit "Docs: the
start-up figure names what it covers", in a fresh clone with an empty HOME: rcnet, cmfb and
cccs from their extracted layouts (`signoff extract`, with wiring capacitance), vtoi and bias
from their schematics. signoff marks those rows "on the schematic" because vtoi and bias have
no layout. The schematic column is `signoff sim signoff/biquad.toml tune main thd noise qsens
cmfb rgc dc power startup --schematic` on the same commit, with every block from its
schematic. Both use 30 fixed-seed mismatch samples where a row asks for them. "Worst" is the
worst corner, or the worst end of the 3-sigma band; the status is that of the extracted run,
which is the one that the specification accepts. Rows marked project are the project's own
rows in `signoff/biquad.toml`.

| row | limit | schematic, worst | extracted, worst | status |
|---|---|---|---|---|
| main_tt: 1 MHz over 60 MHz output, tuned, from power-up | at least 26 dB | 32.7 dB (tt) | 33.0 dB (tt) | met |
| main: the same at every corner | at least 26 dB | 30.5 dB (ss_hot) | 30.6 dB (ss_hot) | met |
| f0: pole frequency after tuning | 9.9 to 10.1 MHz | 10.0002 to 10.0007 MHz | 10.0004 to 10.0009 MHz | met |
| vtune_headroom | at least 0 V | 0.06 V (ss_hot) | 0.06 V (ss_hot) | met |
| q: pole Q, 3 sigma | 2.4 to 3.6 | 2.73 (ff_hot) to 3.69 (ss_cold), missed on the schematic | 2.73 (ff_hot) to 3.38 (ss_cold) | met |
| q_sensitivity to the mirror gain | at most 8 | 6.1 (ss_cold) | 5.9 (ss_cold) | met |
| network_cm, 3 sigma | +/-15 mV | -15.6 mV (ff_hot), missed on the schematic | -8.5 mV (ff_cold) | met |
| offset, 3 sigma | +/-6 mV | 4.19 mV (ss_hot) | 4.65 mV (ss_hot) | met |
| thd, 2 MHz full scale | at most -50 dBc | -53.0 dBc (ss_cold) | -52.8 dBc (ss_cold) | met |
| thd_stretch | at most -60 dBc | -53.0 dBc (ss_cold) | -52.8 dBc (ss_cold) | stretch, not met |
| stopband: DC gain minus 60 MHz gain | at least 26 dB | 30.6 dB (ss_hot) | 30.8 dB (ss_hot) | met |
| power at tt | at most 12 mW | 7.93 mW | 7.93 mW | met |
| snr (stretch) | at least 60 dB | 58.0 dB (ss_hot) | 58.0 dB (ss_hot) | stretch, not met |
| cmfb_phase_margin | at least 55 deg | 76.1 deg (ff_hot) | 74.8 deg (ff_hot) | met |
| startup (supply current and network common mode settled), 1 us and 100 us ramps | at most 10 us | 4.3 us (ss_cold) | 4.6 us (ss_cold) | met |
| model_f0: the model's f0 against the transistors' (project's model bench) | at most 3 % | | 0.50 % (ff_hot), from the model | met |
| input_loop_phase_margin (project) | at least 55 deg | 96.7 deg (ff_cold) | 96.9 deg (ff_cold) | met |
| suppression_a, 0.1 to 4 MHz (project) | at least 20 dB | 22.7 dB (ss_hot) | 22.3 dB (ss_hot) | met |
| suppression_b, 0.1 to 4 MHz (project) | at least 20 dB | 23.0 dB (ss_hot) | 22.7 dB (ss_hot) | met |
| hold_phase_margin_a (project) | at least 55 deg | 85.8 deg (ff_hot) | 81.4 deg (ff_hot) | met |
| hold_phase_margin_b (project) | at least 55 deg | 76.1 deg (ff_hot) | 74.8 deg (ff_hot) | met |
| ripple_a, 4 MHz at full scale (project) | at most 0.95 mV | 0.56 mV (ff_cold) | 0.62 mV (ff_cold) | met |
| ripple_b, 4 MHz at full scale (project) | at most 1.1 mV | 0.81 mV (ff_cold) | 0.91 mV (ff_cold) | met |
| shift_a, mean at full scale (project) | +/-15 mV | 0.21 mV (ff_cold) | 0.22 mV (ff_cold) | met |
| shift_b, mean at full scale (project) | +/-15 mV | -0.48 mV (ff_cold) | -0.53 mV (ff_cold) | met |

The CCCS inputs X1 and X2 settle later, through the AC-coupled regulation of the input, and
the response near f0 moves until they do.

The schematic misses two 3-sigma rows that the extracted filter meets. Its Q is higher than
the extracted one, because the wiring capacitance at the CCCS nodes lowers Q (3.32 against
3.20 at ss_cold without mismatch), and its network common mode spreads more. Those rows were
3.58 and -14.5 mV on the schematic before C2 was returned to bcm. The nominal Q and common
mode did not move with that change (Q 3.324 at ss_cold, schematic, on both revisions), but the
netlist gained a device, and the 30 samples are other draws. The extracted network_cm moved
from -10.8 to -8.5 mV the same way, with the same -2.69 mV at ff_cold without mismatch.

The cmfb bench breaks each hold between its driver and its load and takes the loop gain by
double injection, a series voltage source and a shunt current source at the same node
combined by Middlebrook's formula, at vss, at the corner's tuned vtune, at agnd - 1.0 V and at
agnd - 0.3 V, from 100 kHz to 1 GHz. The B hold's margin is least at agnd - 0.3 V at every
corner. Its crossover runs from 37 MHz (ss_hot, vss) to 81 MHz (ff_cold, agnd - 0.3 V), and the
A hold's from 31 to 57 MHz. C2 of both halves returns to a common node that reaches vss
through an 80 ohm damping resistor, which keeps the B hold's margin over the tuning range
(design note on the common-mode holds). `make hold-crossings` gives at least 74.7 deg for B
and 81.2 deg for A at the eight supply and temperature crossings outside the five corners.

That `.ci/run` took 25 min 52 s of wall time on 8 cores and 176.8 CPU-minutes (10429.6 s user
and 176.3 s system, from `/usr/bin/time`), with the locked limits beside the clone as CI has
them, and gave SIGNOFF PASS for all four configurations. The tune bench dominates, about 49
CPU-minutes for its 30 mismatch samples at each corner, followed by dc (about 44), main (16)
and cmfb (10), as summed from the spans of their run folders. On 2 cores the same work needs
about 90 minutes.

In the extracted run signoff applied each planted fault to a copy and each was caught. The
cmfb error amplifier's inputs swapped (`tests/faults/cmfb_swapped_inputs.patch`, schematic and
layout) leave the cmfb bench without a margin at every corner, so cmfb_phase_margin fails. With
the bias start-up device removed (`bias_no_startup.patch`) the startup bench finds no settling
at any corner. The B hold sensing one side only (`hold_senses_one_side.patch`) fails thd with
-6.6 dBc at ff_cold. A common-mode test cannot tell a hold that senses one side from one that
senses both, so the cmfb bench reads the same margins with it, and thd is the shortest bench
that shows it. The vtoi's degeneration resistors at half length
(`vtoi_short_degeneration.patch`) fail thd with -27.3 dBc at ff_cold, and they move the
model's figures too: the vtoi's G_m goes from 260 to 453 uS in the model's
parameters, its DC gain from -10.3 to -5.5 dB and its HD3 from -58.7 to -43.3 dBc at tt
(`signoff sim signoff/biquad.toml model --corner tt --samples 0` on a patched clone of commit
"cccs schematic: Mps1, Mps2 in eight fingers", against the sign-off run above). The layout faults of rcnet, cmfb and cccs are in
their own configurations, `signoff/rcnet.toml`, `signoff/cmfb.toml` and `signoff/cccs.toml`,
which gave SIGNOFF PASS in the same run of `.ci/run`.

Every row of the specification is met. `signoff/pending` holds what is still open, with its
reason: the model's THD above 2 MHz. The design notes in
`doc/notes/` record each design failure met on the way, and `doc/design_review.rst` keeps the
findings of the design review.

## Setting up and running

The project needs ngspice, xschem, Magic, OpenVAF and the IHP SG13G2 PDK (with `PDK_ROOT` set), Python 3
with its `venv` module, and `signoff`, the sign-off command that judges the design. The Python
packages are pinned in `requirements.txt`, and make installs them into a virtual environment
of the project's own (`build/venv`), which it puts first on PATH. On a fresh machine with
those tools:

```
make          # main job: tune at tt, print f0, Q, gain, 60 MHz attenuation, plot
make test     # tests: pytest, then signoff run on each configuration in signoff/
```

`make` netlists the schematics into `build/xschem/`, tunes the filter at the typical corner
and writes `doc/response_tt.png`. `make test` is the test command that CI runs through
`.ci/run`. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

While designing, one bench at one corner runs with
`signoff sim signoff/biquad.toml BENCH --corner tt`. `make model` compiles the Verilog-A
model, and the bench `model` characterises the blocks at a corner and writes the model's
parameter card into its run folder. Records too long for CI are make targets whose results
go into `doc/records.md`, failures too: `make model-records` (THD against amplitude and
frequency, the largest input and compression at 8 MHz, on the model), `make
compression-transistors` (8 MHz compression on the transistors), `make thd-tones`, `make
crossings`, `make hold-crossings` (the holds' margins at the supply and temperature
crossings), `make hd3-budget`, `make offset-breakdown`, `make degeneration-sweep`, `make
rppd-noise` and `make plots`.

`make plots` redraws `doc/response_corners.png` and `doc/noise_density.png` from tune and
noise runs in `build/plots`.

## Layout of the repository

| folder | contents |
|---|---|
| xschem | leaf schematics and symbols |
| spice | skbiquad.sp, the top level |
| benches | testbench decks, the fixture they share, the command benches in filterbench.py and the model bench in modelbench.py |
| model | skbiquad.va and the model's linear half circuit in Python |
| measure | Python measurement code (numpy, scipy) |
| signoff | the configuration, the copy of the locked limits, the pending list |
| layout | Magic Tcl scripts of the drawn blocks, their shared procedures, and the GDS checks (see doc/layout.md) |
| tests | pytest tests, cases/ and the planted faults in faults/ |
| doc | datasheet, design review table, design notes, records, plots |
