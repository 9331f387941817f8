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
hand-written top level with the estimated wiring between them. rcnet is drawn in Magic
(`layout/rcnet.tcl`, see `doc/layout.md`) and signed off on its own by `signoff/rcnet.toml`. The datasheet in
`doc/datasheet.md` describes the design, its ports and its figures.

## Results

The table below is from `signoff run signoff/biquad.toml -j 2` on an earlier revision of this
issue, with rcnet extracted (capacitance only), the other blocks as schematics, and 30
fixed-seed mismatch samples where a row asks for them. Since then the common-mode holds were
retuned, the CCCS and vtoi resized for offset, and cmfb and cccs drawn and simulated extracted.
The full sign-off has not been run on this revision yet, so no column of extracted figures for
all three drawn blocks is given. The figures of the later single-bench runs are in the design
notes (common-mode holds, linearity, offset), in `doc/records.md` and in `doc/layout.md`, each
with its command. "Worst" is the worst corner, or the worst end of the 3-sigma band.

| row | limit | worst | where | status |
|---|---|---|---|---|
| main_tt: 1 MHz over 60 MHz output, tuned, from power-up | at least 26 dB | 32.1 dB | tt | met |
| main: the same at every corner | at least 26 dB | 29.6 dB | ss_hot | met |
| f0: pole frequency after tuning | 9.9 to 10.1 MHz | 9.999 MHz | tt | met |
| vtune_headroom | at least 0 V | 0.09 V | ss_hot | met |
| q: pole Q, 3 sigma | 2.4 to 3.6 | 2.73 to 3.49 | ff_cold | met |
| q_sensitivity to the mirror gain | at most 8 | 5.5 | ff_cold | met |
| network_cm, 3 sigma | +/-15 mV | -11.6 mV | ff_hot | met |
| offset, 3 sigma | +/-6 mV | 9.8 mV | ss_cold | not met, pending |
| thd, 2 MHz full scale | at most -50 dBc | -50.9 dBc | ff_cold | met |
| thd_stretch | at most -60 dBc | -50.9 dBc | ff_cold | stretch, not met |
| stopband: DC gain minus 60 MHz gain | at least 26 dB | 29.7 dB | ss_hot | met |
| power at tt | at most 12 mW | 6.6 mW | tt | met |
| snr (stretch) | at least 60 dB | 57.8 dB | ss_hot | stretch, not met |
| cmfb_phase_margin | at least 55 deg | 56.9 deg | ff_hot | met |
| startup, 1 us and 100 us ramps | at most 10 us | 4.8 us | ss_cold | met |
| model_f0 | at most 3 % | | | model not built, pending |
| input_loop_phase_margin (project row) | at least 55 deg | 96.7 deg | ff_cold | met |

The planted circuit fault `tests/faults/cmfb_swapped_inputs.patch` was retaken for the
current cmfb, in the schematic and the layout alike, after that run.

The rows that are not met stand in `signoff/pending` with their reasons. The design notes in
`doc/notes/` record each design failure met on the way, and `doc/design_review.rst` keeps the
findings of the design review.

## Setting up and running

The project needs ngspice, xschem and the IHP SG13G2 PDK (with `PDK_ROOT` set), Python 3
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
`signoff sim signoff/biquad.toml BENCH --corner tt`.

## Layout of the repository

| folder | contents |
|---|---|
| xschem | leaf schematics and symbols |
| spice | skbiquad.sp, the top level |
| benches | testbench decks, the fixture they share, and the command benches in filterbench.py |
| measure | Python measurement code (numpy, scipy) |
| signoff | the configuration, the copy of the locked limits, the pending list |
| layout | Magic Tcl scripts of the drawn blocks, their shared procedures, and the GDS checks (see doc/layout.md) |
| tests | pytest tests, cases/ and the planted faults in faults/ |
| doc | datasheet, design review table, design notes, records, plots |
