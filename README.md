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
`.ci/run` (`make test`, which runs `signoff run signoff/biquad.toml`) on commit "startup
bench: dead-circuit line at half of this revision's 2.4 mA", in a fresh clone with an empty
HOME: rcnet, cmfb and cccs from their extracted layouts (`signoff extract`, with wiring
capacitance), vtoi and bias from their schematics. signoff marks those rows "on the
schematic" because vtoi and bias have no layout. The schematic column is `signoff sim
signoff/biquad.toml tune main thd noise qsens cmfb rgc dc power startup --schematic` on the
same commit, with every block from its schematic. Both use 30 fixed-seed mismatch samples
where a row asks for them. "Worst" is the worst corner, or the worst end of the 3-sigma band;
the status is that of the extracted run. Rows marked project are the project's own rows in
`signoff/biquad.toml`.

| row | limit | schematic, worst | extracted, worst | status |
|---|---|---|---|---|
| main_tt: 1 MHz over 60 MHz output, tuned, from power-up | at least 26 dB | 30.8 dB (tt) | 29.9 dB (tt) | met |
| main: the same at every corner | at least 26 dB | 28.4 dB (ss_hot) | 27.3 dB (ss_hot) | met |
| f0: pole frequency after tuning | 9.9 to 10.1 MHz | 9.9996 to 10.0005 MHz | 9.9996 to 10.0007 MHz | met |
| vtune_headroom | at least 0 V | 0.07 V (ss_hot) | 0.05 V (ss_hot) | met |
| q: pole Q, 3 sigma | 2.4 to 3.6 | 2.61 (ff_hot) to 3.17 (ff_cold) | 2.53 (ff_hot) to 2.94 (ff_cold) | met |
| q_sensitivity to the mirror gain | at most 8 | 5.0 (ff_cold) | 4.6 (ff_cold) | met |
| network_cm, 3 sigma | +/-15 mV | -12.5 mV (ff_hot) | -7.9 mV (ff_cold) | met |
| offset, 3 sigma | +/-6 mV | 8.2 mV (ss_cold) | -8.5 mV (ss_hot) | not met, pending |
| thd, 2 MHz full scale | at most -50 dBc | -53.2 dBc (ss_cold) | -52.2 dBc (ss_cold) | met |
| thd_stretch | at most -60 dBc | -53.2 dBc (ss_cold) | -52.2 dBc (ss_cold) | stretch, not met |
| stopband: DC gain minus 60 MHz gain | at least 26 dB | 28.4 dB (ss_hot) | 27.4 dB (ss_hot) | met |
| power at tt | at most 12 mW | 7.93 mW | 7.93 mW | met |
| snr (stretch) | at least 60 dB | 58.1 dB (ss_hot) | 58.2 dB (ss_hot) | stretch, not met |
| cmfb_phase_margin | at least 55 deg | 59.9 deg (ss_cold) | 56.6 deg (ss_cold) | met |
| startup, 1 us and 100 us ramps | at most 10 us | 4.4 us (ss_cold) | 4.7 us (ss_cold) | met |
| model_f0: the model's f0 against the transistors' (project's model bench) | at most 3 % | | 0.41 % (ff_hot), from the model | met |
| input_loop_phase_margin (project) | at least 55 deg | 96.7 deg (ff_cold) | 96.9 deg (ff_cold), rerun with the sweep from 1 kHz | met |
| suppression_a, 0.1 to 4 MHz (project) | at least 20 dB | 22.7 dB (ss_hot) | 22.2 dB (ss_hot) | met |
| suppression_b, 0.1 to 4 MHz (project) | at least 20 dB | 21.1 dB (ss_hot) | 20.7 dB (ss_hot) | met |
| hold_phase_margin_a (project) | at least 55 deg | 92.6 deg (ff_hot) | 88.1 deg (ff_hot) | met |
| hold_phase_margin_b (project) | at least 55 deg | 59.9 deg (ss_cold) | 56.6 deg (ss_cold) | met |
| ripple_a, 4 MHz at full scale (project) | at most 0.95 mV | 0.55 mV (ff_cold) | 0.57 mV (ff_cold) | met |
| ripple_b, 4 MHz at full scale (project) | at most 1.1 mV | 0.96 mV (ff_cold) | 1.03 mV (ff_cold) | met |
| shift_a, mean at full scale (project) | +/-15 mV | 0.21 mV (ff_cold) | 0.21 mV (ff_cold) | met |
| shift_b, mean at full scale (project) | +/-15 mV | -0.46 mV (ff_cold) | -0.48 mV (ff_cold) | met |

In the extracted run signoff applied each planted fault to a copy and each was caught: the cmfb error amplifier
inputs swapped (`tests/faults/cmfb_swapped_inputs.patch`, schematic and layout) fails
cmfb_phase_margin, the bias start-up device removed (`bias_no_startup.patch`) fails startup,
and the B hold sensing one side only (`hold_senses_one_side.patch`) fails thd. The fourth
circuit fault, the vtoi's degeneration resistors at half length
(`vtoi_short_degeneration.patch`), was added with the model: it moves the model's DC gain
from -11.1 to -6.3 dB and its HD3 from -58.8 to -42.5 dBc at tt (`signoff sim
signoff/biquad.toml model --corner tt` on a patched copy with the model of commit "Model: the
CCCS's quadrature third order and its nonlinear input"), and fails thd at ss_cold with -36.9 dBc (`signoff sim
signoff/biquad.toml thd --corner ss_cold` on a patched copy of the circuit). The layout
faults of rcnet, cmfb and cccs are in their own configurations, `signoff/rcnet.toml`,
`signoff/cmfb.toml` and `signoff/cccs.toml`, which gave SIGNOFF PASS in the same run of
`.ci/run`.

The rows that are not met stand in `signoff/pending` with their reasons. The design notes in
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
crossings`, `make hd3-budget`, `make offset-breakdown` and `make plots`.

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
