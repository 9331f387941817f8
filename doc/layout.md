# Layout

rcnet (the MOSFET-C network), cmfb (the two common-mode holds) and cccs (the balanced current
amplifier) are drawn. Each is one short Magic Tcl script (`layout/rcnet.tcl`, `layout/cmfb.tcl`,
`layout/cccs.tcl`) that places the kit's generated devices and wires them with the shared
procedures of `layout/common.tcl`. vtoi and bias stay schematic.

![rcnet layout](rcnet_layout.png)

The picture is drawn from `build/layout/rcnet.gds` (Magic's GDS after `make layout`, not an
extraction) by `make pictures` (`layout/picture.py` in KLayout's batch mode), with
TopMetal1, Metal5 and the MIM layers hidden so that the routing under the arrays shows.

## Building and checking

`make layout` runs every script listed in `DRAWN` in Magic, adds the layers that Magic's GDS
lacks (`layout/extblock.py`) and then measures the substrate-tie reach and the wide-metal
spacing (`layout/kitrules.py`), failing when either rule is broken. The GDS and the .mag files
land in `build/layout/`. Each drawn block has a configuration of kind analog that runs the
kit's DRC, LVS against the xschem netlist, capacitance extraction, one row on the block alone
and a planted layout fault.

```
make layout                                  # draw, add EXTBlock and nSD, print LU.b and wide-metal spaces
signoff extract signoff/rcnet.toml rcnet     # LVS, writes build/extracted/rcnet.spice
signoff run signoff/rcnet.toml -j 2          # DRC, LVS, extraction, the block row, the layout fault
```

`signoff/biquad.toml` lists rcnet with its layout, so every filter bench simulates the
extracted network while the other blocks stay schematic. The estimated wiring on the nets that
rcnet joins, and the estimate of the C1 bottom plates, are gone from `spice/skbiquad.sp`.

## rcnet

The block is 737 by 277 um. The two halves are drawn once as a part and placed either side of
the decoupling array, the right one mirrored, so they are mirror images about the vertical
axis through the middle of that array.

| region | contents |
|---|---|
| middle | Cvt (vtune) and Cag (agnd), 20 units of 25.7 um each, Cvt in the lower four rows |
| each half, top | C1, C2, C3 in one array of 17 by 15 places of 12.9 um units |
| each half, bottom left | the six resistor units in one row, under the array |
| each half, outer edge | the gate resistors with their tie strips, the DC keepers, and the Metal4 spines of b, a, ar and x |

Nets that both halves share (ar, vwell, vtune) cross under the decoupling array in Metal2 and
Metal3, and vss crosses above it in Metal5.

### Capacitor arrays

C2 takes whole columns, spread evenly over the width (columns 2, 6, 10 and 14), so its top
plates (b) are joined by one TopMetal1 line down each column to a bus above the array. C1 and
C3 share their top plate (a), and they fill the other columns, whose TopMetal1 lines run down
to a bus below the array. `lay::centroid` fills those places so that each capacitor's units
are centred exactly on the middle of the array:

```
..2.132313213.2..
13213123132113213
1321312313213.211
...
31231123132131231
..2.3123132.1.2..
```

Places pair up point-symmetrically about the middle, so an even count is centred by
construction. C1 (95 units, odd) takes the middle place. C3 (85, also odd) takes three places
whose centroid is the middle, and the mirror images of those three stay empty. The 12 other
spare places go to the top and bottom rows in pairs. The procedure checks every letter's
centroid before it returns and stops if one is off.

The unit counts are read from variables at the top of the script (95, 60 and 85 per half, as
in the schematic), and the script stops if C2 does not fill an even number of whole columns.

Each C1 or C3 unit has a via stack in the gap on its left from its bottom plate down to
Metal3, where a short stub reaches one of two lines that run along its row under the plates:
x 3 um above the row's middle, ar 3 um below. The lines end on the x and ar spines at the
outer edge. C2's bottom plates (vss) join up through Metal5 across the gaps of its column and
a Metal5 bus above the array.

### Resistor units and gate lines

The six pMOS units of one half (W/L 168, 14 fingers of 12 um by 1 um each) sit in one
diffusion in the order R2b, R2a, R1, R1, R2a, R2b, seven fingers a group, so the three units
share one centroid. A dummy of its own diffusion, with every terminal on vwell, closes each end,
and an n-well tie strip runs both below and above the row so that no finger is more than 20 um
from one.

Every unit has its own gate line: a Metal3 track above the row, fed by its own 1 Mohm rhigh from
vtune. The tracks are stacked as vss, gr22, vss, gr21, vss, gr11, vss, so a vss shield lies
between every two gate lines along their whole run. Each shield ends on a substrate tie strip.
A gate resistor is two straight rhigh segments of 169 um in series, joined at the top, with
vtune and the gate line both at the bottom. The three pairs sit between four vertical
substrate tie strips (vss), so their bodies are shielded from each other too. The track of the
lowest gate line ends at the nearest resistor, and the highest at the farthest, so no gate
line crosses another on its way.

## Results

From `make layout` and `signoff run signoff/rcnet.toml` (with `-j 1` and `-j 2`) on the
extracted layout, run on this revision:

| item | result |
|---|---|
| Magic DRC, as drawn | 0 errors, whole script 1.8 s |
| kit DRC (KLayout deck) | no violation, 15 to 25 s |
| LVS | 24 devices and 11 ports match, 2.5 s |
| extraction (capacitance only) | 5138 fF of wiring, 2.4 s |
| area | 203,700 um2 |
| LU.b, N+ to substrate tie | nothing to measure: the only N+ diffusion is the n-well ties |
| wide metal, smallest space beside a wide line (rule) | M3.e 0.60 um (0.24 um), M4.e 1.00 um (0.24 um), M5.e 1.00 um (0.24 um), M5.f 1.00 um (0.6 um); the other wide-metal rules find no neighbour within their search distance |
| planted fault (one C1 unit drawn as C3 in each half) | caught by lvs |

The largest extracted capacitances are the bottom plates: ar to vss 0.98 pF (C3 of both
halves), x1 and x2 to vss 0.50 pF each (C1). The Metal3 lines under the arrays add 0.30 pF
between x and ar in each half, where an ar line passes under C1 plates and an x line under C3
plates. The rest is below 0.18 pF a net pair (a to x, a to ar, b to vss) and 0.08 pF between a
and b.

The block row is `cap_ratio`, (C1 + C3)/C2 of one half as seen at its pins at 10 MHz with
every resistor unit off (benches/block_rcnet.sp). It is 3 by unit count, and the row holds it
to 2%. From `signoff sim signoff/rcnet.toml block_rcnet` with and without `--schematic`, no
mismatch samples:

| corner | C1, C2, C3 schematic (pF) | C1, C2, C3 extracted (pF) | cap_ratio schematic | cap_ratio extracted |
|---|---|---|---|---|
| tt | 23.91, 15.11, 21.40 | 24.09, 15.28, 21.57 | 2.999 | 2.988 |
| ss_hot | 26.29, 16.61, 23.52 | 26.47, 16.78, 23.70 | 2.999 | 2.989 |
| ff_cold | 21.53, 13.61, 19.27 | 21.71, 13.78, 19.45 | 2.999 | 2.987 |

The tuned filter with the extracted rcnet and the other four blocks as schematics, from
`signoff sim signoff/biquad.toml tune --corner CORNER --samples 0`:

| corner | f0 | Q | vtune | f0 with vtune at vss |
|---|---|---|---|---|
| tt | 9.999 MHz | 3.07 | 0.434 V | 16.4 MHz |
| ff_cold | 9.999 MHz | 3.12 | 0.729 V | 24.5 MHz |
| ss_hot | 10.000 MHz | 2.95 | 0.089 V | 11.0 MHz |

The same run at tt with `--schematic` (rcnet as schematic, and none of its estimated wiring)
gives Q = 3.15, vtune = 0.441 V and 16.6 MHz, so the drawn network lowers Q by about 3% at
typical. We have not yet split that shift by net.

## cmfb

![cmfb layout](cmfb_layout.png)

The picture is drawn like rcnet's, from `build/layout/cmfb.gds` by `make pictures`, with the
MIM layers, Metal5 and TopMetal1 hidden.

The block is 119 by 228 um. Its transistors sit in eight rows stacked one above the other, each
a `lay::row` with a dummy at each end and a tie strip along its lower edge (substrate ties
under the nMOS rows, n-well ties under the pMOS rows). Every row's Metal3 tracks run out to the
left, into a channel of vertical Metal4 spines, one for each net, which joins the rows to each
other, to the sense network above them and to the ports. The ports are labelled at the top of
their spines. The zero networks of the two holds (Rzb with Ccb, Rza with Cca) sit to the right
of the narrow rows, under the tail row, and take vcm and vca from the east ends of the load
rows' tracks.

| row, from the bottom | devices | finger W / L (um) | order |
|---|---|---|---|
| bias | Mnd, Mn1 | 4 / 2 | Mnd Mn1 |
| sink | Mdn | 10 / 0.5 | four fingers |
| load_a | Mla (A), Mlao (B) | 5 / 1 | ABBA |
| load_b | Mlb (A), Mlo (B) | 5 / 1 | ABABAB BABABA |
| pair_b | Mb1 (A), Mb2 (B) | 10 / 0.5 | ABAB BABA |
| pair_a | Ma1 (A), Ma2 (B) | 10 / 0.5 | ABAB BABA |
| tail | Mdp (D), Mta (T), Mtb (B) | 10 / 1 | DDTT BBBBBB BBBBBB TTDD |
| diode | Mpd | 8 / 1 | one finger |

Each letter of an order stands for two fingers that share their drain, with the source (tb,
ta, vss or vdd) on the outer columns, so every order is symmetric about the middle of its row
and each device of a pair has its centroid there.

### Sense network

The four sense resistors are eight rhigh segments of 20 um in one row above the transistors,
in the order Rsb1 Rsb2 Rsb2 Rsb1 Rsa1 Rsa2 Rsa2 Rsa1, with a dummy segment at each end shorted
to vss. The two segments of a resistor are joined at the top, inner pairs on Metal1 and outer
pairs on Metal2 over them, and the lower ends drop to Metal3 combs below the row.

The sense capacitors are one array of six 12.9 um units above the resistors:

```
P Q S
R Q P
```

P is Csb1, Q Csb2, R Csa1 and S Csa2. Csb1 and Csb2 are common centroid. Csa1 and Csa2 are one
unit each, so they can only be placed point-symmetrically about the same centre. The bottom
plates of the B units (bs) are strapped in Metal5, and each A unit (as) has its own via stack.
Every top plate leaves on TopMetal1, up or down, to a via stack at a height of its own, so that
no two escapes cross.

The spines of the sense nets are ordered b1, bs, b2, agnd, a1, as, a2, so each sense node lies
between the two sides it averages, and agnd screens the B group from the A group. The a1 spine
is carried on beside as for as far as a2 runs, because otherwise as would couple more to a2.
From the extraction, in fF:

| pair | b1 | b2 | a1 | a2 |
|---|---|---|---|---|
| bs | 7.34 | 7.95 | 0.26 | 0.36 |
| as | 0.36 | 0.27 | 5.64 | 5.64 |

The difference of 0.6 fF between b1 and b2 is 0.06% of the 1 pF on bs.

### Results

From `make layout` and `signoff run signoff/cmfb.toml -j 1` on this revision:

| item | result |
|---|---|
| Magic DRC, as drawn | 0 errors |
| kit DRC (KLayout deck) | no violation, 18 s |
| LVS | 27 devices and 10 ports match |
| extraction (capacitance only) | 643 fF of wiring |
| area | 27,110 um2 |
| LU.b, N+ to substrate tie | worst 9.48 um (limit 20 um), in the sink row |
| wide metal, smallest space beside a wide line (rule) | M3.e 0.60 um (0.24 um), M4.e 1.00 um (0.24 um), M5.e 1.20 um (0.24 um), M5.f 1.20 um (0.6 um); the other wide-metal rules find no neighbour within their search distance |
| planted fault (the gates of Mb1 and Mb2 swapped in pair_b) | caught by lvs |

The largest extracted capacitances are vbp to vdd (78 fF), nb to vss (37 fF) and tb to vdd
(31 fF). vcm carries 11 fF to vss and 14 fF to tb.

The block row is `hold_gain_b`, the gain of the B error amplifier from the common mode of b1
and b2 to vcm at 4 MHz, with vcm loaded only by Rzb and Ccb (`benches/block_cmfb.sp`, inputs
and ar at agnd, 20 uA into ibias). The row asks for at least 24 dB, which the schematic meets
at its weakest corner with 0.46 dB to spare. The bench also prints gm_a, the current into ar per
volt of common mode at a1 and a2. From `signoff sim signoff/cmfb.toml block_cmfb` with and
without `--schematic`, no mismatch samples:

| corner | gain_b schematic | gain_b extracted | gm_a schematic | gm_a extracted |
|---|---|---|---|---|
| tt | 25.83 dB | 25.77 dB | 65.9 mS | 64.8 mS |
| ss_hot | 24.46 dB | 24.40 dB | 44.1 mS | 43.4 mS |
| ff_cold | 27.24 dB | 27.17 dB | 103.5 mS | 101.6 mS |

`signoff/biquad.toml` now lists cmfb with its layout too, and the estimated wiring on vcm and
icmfb is gone from `spice/skbiquad.sp`. The loops of the filter, from `signoff sim
signoff/biquad.toml cmfb --corner CORNER --samples 0`, each figure the worse of the two ends of
the tuning range:

| corner | netlists | B margin | A margin | B suppression | A suppression |
|---|---|---|---|---|---|
| ss_cold | every block schematic, no estimated wiring on rcnet's or cmfb's nets | 60.9 deg | 118.6 deg | 22.3 dB | 26.1 dB |
| ss_cold | rcnet extracted, cmfb schematic with its estimated wiring (the previous revision) | 58.0 deg | 115.7 deg | 22.0 dB | 25.8 dB |
| ss_cold | rcnet and cmfb extracted | 59.1 deg | 109.7 deg | 22.0 dB | 25.7 dB |
| ss_hot | every block schematic, no estimated wiring on rcnet's or cmfb's nets | 65.7 deg | 109.3 deg | 20.4 dB | 22.8 dB |
| ss_hot | rcnet extracted, cmfb schematic with its estimated wiring (the previous revision) | 63.1 deg | 106.6 deg | 20.1 dB | 22.5 dB |
| ss_hot | rcnet and cmfb extracted | 64.1 deg | 102.2 deg | 20.1 dB | 22.4 dB |

The rows ask for 55 deg and 20 dB. Every figure holds, but B suppression at ss_hot (20.12 dB)
keeps only 0.12 dB. The drawn cmfb costs the A loop about 6 deg, and it gives the B loop 1 deg
back, because vcm now carries less than the 40 fF that was estimated for it. With both blocks
extracted, the other three corners give B margins of 62.7 deg (tt), 61.3 deg (ff_cold) and
64.1 deg (ff_hot), A margins of at least 90 deg and suppressions of at least 23.3 dB.

The planted circuit fault of `signoff/biquad.toml` swaps the inputs of the B error amplifier.
Since the filter now simulates cmfb as extracted, a change to the schematic alone would no
longer reach the simulation (and would break the LVS of the extraction), so the patch swaps the
gates of pair_b in `layout/cmfb.tcl` as well, and its build redraws the layout. The extracted
block then matches the patched schematic, and the cmfb bench finds no working operating point
at any corner, so cmfb_phase_margin is not measured and fails. This was seen in the fault's
own run under `signoff run signoff/biquad.toml --only faults`, which was stopped before its
reference run of the whole specification had finished.

## cccs

![cccs layout](cccs_layout.png)

The block is 167 by 448 um. It is a stack of rows between two channels of Metal4 spines, one
spine for every net. The left channel holds the nets of half 1 and the shared ones, and the
right channel mirrors it with the nets of half 2. Every row draws its own Metal3 tracks (gates
above, sources and drains below, a tie strip at the bottom), and each track runs out at its own
height to the spine of its net. The nets that both channels hold (vdd, vss, vcp, vcn, vbpc,
ibias, z1, z2) are joined by Metal5 crossings, z1 and z2 just above the halves and the others
above the stack. The z1 and z2 spines are kept apart by the vdd spine, because a capacitance
between the two outputs counts twice on the differential B node. Side by side they coupled by
58 fF, and with vdd between them and the shorter run by 21 fF.

| rows, bottom to top | contents |
|---|---|
| nMOS mirror | M41, M42, M51, M52, 22 units of 5 um by 3 um in one diffusion |
| split cascodes | Mcmc1, Mcmc2 as Mcmc1 Mcmc2 Mcmc2 Mcmc1, 12 um by 4 um fingers |
| halves | a part drawn once and placed twice, the right copy mirrored, so the halves are mirror images about the vertical axis |
| pMOS mirror | M21, M22, M31, M32, M61, M62, 30 units of 10 um by 1 um in one diffusion |
| sources | Mps1, Mps2, 8 fingers of 15 um by 4 um each, as 4 Mps1, 8 Mps2, 4 Mps1 |
| shared bias | Mad with Mbn, Mcm, Mcr, Mrep with Mbp (two fingers of 4 um), then Rcr as four 42.5 um rppd segments in series |

Each half, from the bottom, holds M4c, M5c, Ma, Mi, Mpl, M2c, M3c, M6c and Mpsc, one row each,
and above them RL, Rb and Cc. The rows sit at the edge of the part that faces the spines, so
their tracks run straight out. M6c sits in the half whose mirror feeds it but drains into the
other half's z, which is why z1 and z2 have spines on both edges.

Every size and unit count is a variable at the top of `layout/cccs.tcl`. The mirror rows take
their finger order from the unit counts, so a change of units in the schematic needs only the
variable.

### Mirror rows

The units of a mirror share their source, so `lay::interleave` puts them in pairs that share a
drain, with vdd (or vss) columns between pairs. A device with an odd number of units puts its
odd finger at an end of the row. The pairs are dealt out in turn and then swapped, singly or
together with their mirror images, while the centroids move towards the middle and every
device stays spread over the row. For the pMOS mirror this gives

```
61 62 62 31 31 32 32 61 61 22 22 21 21 62 62 61 61 21 21 22 22 62 62 32 32 31 31 61 61 62
```

(61 is a unit of M61, and so on). The script prints each device's centroid against the middle
of its row:

| row | devices on the middle | off the middle |
|---|---|---|
| pMOS mirror | M21, M22, M31, M32 | M61 -0.099 um, M62 +0.099 um |
| nMOS mirror | M41, M42 | M51 -0.241 um, M52 +0.241 um |
| sources | Mps1, Mps2 | |
| split cascodes | Mcmc1, Mcmc2 | |

Seven units cannot be centred in one row when both halves need the one odd place, because
the odd finger must take an end. The two 7-unit mirrors are therefore off by a tenth (pMOS) and
a quarter (nMOS) of a micron, in opposite directions.

### Coupling capacitors

Cc1 and Cc2 are 31.6 um squares in the schematic, above the 30 um a side that Magic's generator
draws by default. Each is drawn as a 2 by 2 array of 15.8 um units with `lay::mim`, which has the
same area, and LVS matches the four parallel units with the schematic's single device. The
top plates leave the array on TopMetal1 to a via stack 3 um above it, and the bottom plate (ga)
is reached from the left at the lower left unit.

### Results

From `make layout` and `signoff run signoff/cccs.toml -j 2` on the extracted layout:

| item | result |
|---|---|
| Magic DRC, as drawn | 0 errors |
| kit DRC (KLayout deck) | no violation, 12 to 21 s |
| LVS | 87 devices and 10 ports match, 1.5 s |
| extraction (capacitance only) | 1758 fF of wiring, 1.5 s |
| area | 74,678 um2 |
| LU.b, N+ to substrate tie | 17.38 um at worst, in the split cascode row (12 um fingers) |
| wide metal, smallest space beside a wide line (rule) | M3.e 0.60 um (0.24 um), M4.e 0.80 um (0.24 um), M5.e 1.20 um (0.24 um); the other wide-metal rules find no neighbour within their search distance |
| planted fault (the odd M61 unit drawn as an M62 unit) | caught by lvs: M61 60 um and M62 80 um against 70 um each |

The block row is `k`, the differential current gain from x1, x2 to b1, b2 at 1 MHz with b1 and
b2 held at vdd/2, vcm at 0.82 V, 100 uA into each x, 20 uA into ibias, and vcp and vcn from
ideal sources (vdd - 1.7 V and 1.75 V, near what the bias block gives). It is 3.5 by unit
count, and the row holds it within 3.4 to 3.6 (benches/block_cccs_gain.sp). The bench prints K
at 10 MHz too, where the wiring shows. From `signoff sim signoff/cccs.toml block_cccs_gain
--corner CORNER` with and without `--schematic`, no mismatch samples:

| corner | k schematic | k extracted | K at 10 MHz, schematic | K at 10 MHz, extracted |
|---|---|---|---|---|
| tt | 3.4998 | 3.4998 | 3.4825, -7.71 deg | 3.4817, -7.69 deg |
| ss_hot | 3.5000 | 3.5000 | 3.4776, -8.70 deg | 3.4764, -8.73 deg |
| ff_cold | 3.4994 | 3.4995 | 3.4861, -6.79 deg | 3.4857, -6.74 deg |

The extracted block differs from the schematic by less than 0.05% in K and 0.05 deg in phase
at 10 MHz. The largest extracted capacitances are on the supplies (vss 773 fF, vdd 543 fF), vcp
(155 fF), z1 and z2 (139 fF each) and vcn (132 fF).

The tuned filter with rcnet and cccs extracted and the other blocks as schematics, from
`signoff sim signoff/biquad.toml tune --corner CORNER --samples 0` and the same for rgc, beside
the same runs with `--schematic` (every block as schematic, with none of the wiring estimates
that the two extractions replace):

| corner | f0 | Q | vtune | reach | input loop margin | Q, vtune with `--schematic` |
|---|---|---|---|---|---|---|
| tt | 10.001 MHz | 2.74 | 0.412 V | 15.6 MHz | 97.4 deg | 2.88, 0.425 V |
| ss_cold | 10.000 MHz | 2.78 | 0.178 V | 12.8 MHz | 99.6 deg | 2.92, 0.191 V |

The tt row is from the layout as committed. The ss_cold row, and the block row's table above,
come from the revision before, where Cc was one 31.6 um unit (the same area, half the
perimeter); at tt that change moved Q from 2.735 to 2.736 and left f0, vtune and the margin
as they were.

The input loop margin with `--schematic` was 97.1 deg (tt) and 104.0 deg (ss_cold) on the
revision before the nMOS mirror went to L 3u; it was not run again. Together the two
extractions lower Q by about 5%, and the Q row (2.4 to 3.6 with 3 sigma of mismatch) has not
been run on them.

## Shared procedures

Everything is in um, on the 5 nm grid. Devices, rows and wires register named points, and the
rest of the script connects those names, so a script holds no coordinates of device terminals.

| procedure | draws | registers |
|---|---|---|
| `lay::begin CELL` | a new top cell, in build/layout | |
| `lay::mos NAME MODEL X Y W L NF` | one generated MOS, gates contacted on top only; W is the finger width | `NAME.c0` .. `NAME.cNF` (source and drain columns), `NAME.g0` .. (gates) |
| `lay::row NAME MODEL X Y W L ORDER NETS DUMMY ?options?` | fingers in one diffusion in the order given, a dummy device at each end, an n-well over pMOS, an optional tie strip (`tie ptap` or `tie ntap`); `gates 0` leaves the gate tracks to the script | the columns of each finger from the nets of its device |
| `lay::pin NAME gate\|sd NET POINT` | adds a terminal of another device to a row's tracks | |
| `lay::route NAME` | a Metal3 track for every gate net above the row and every source and drain net below it, Metal2 drops and vias | `NAME.gate.NET.w/e`, `NAME.sd.NET.w/e`, `bbox(NAME.all)` |
| `lay::gates NAME` | | the gate contacts of a row by net, for gate lines the script routes |
| `lay::comb NAME VERTICAL HORIZONTAL Y WIDTH POINTS` | one track joined to every point by a drop and a via | `NAME.w/e` |
| `lay::tie NAME ptap\|ntap X1 Y1 X2 Y2` | a contacted strip on Metal1 | `NAME`, `NAME.w/e` or `NAME.s/n` |
| `lay::resistor NAME rppd\|rhigh X Y W L` | a straight poly resistor with 'bar 0' and no Via1 pads | `NAME.r1` (top), `NAME.r2` |
| `lay::mim NAME X Y W L PATTERN NETS` | unit MIM capacitors, one letter of PATTERN a unit and `.` an empty place, neighbours of one net strapped in TopMetal1 (top) or Metal5 (bottom) | `NAME.ROW.COLUMN` (unit centres), `NAME.ROW.COLUMN.bottom` (where a via stack reaches the bottom plate) |
| `lay::centroid PATTERN COUNTS` | | a pattern whose free places (`?`) are filled so that every letter is centred on the middle |
| `lay::part NAME` .. `lay::endpart` | draws into a cell of its own, for example one half | |
| `lay::place INSTANCE PART X Y ?FLIP?` | a copy of the part, mirrored left to right with `x` (or 1), upside down with `y`, turned half round with `xy` | `INSTANCE.POINT` for every point of the part |
| `lay::wire LAYER WIDTH P1 P2 ..`, `lay::bend` | straight segments, or an L | |
| `lay::via FROM TO POINT` | a via stack with pads on every metal | |
| `lay::spine LAYER X WIDTH WIRELAYER WIREWIDTH P ..` | a vertical bus joining points on horizontal wires, each wire extended to it | its top end |
| `lay::label NET LAYER POINT` | a port label on metal in the top cell | |
| `lay::name NET LAYER POINT` | a label that names an inner net, not a port | |
| `lay::finish` | Magic's own DRC count, the .mag files and the GDS | |

A matched group goes in one `lay::row`. rcnet's resistor units, for example, are

```
lay::row res sg13_hv_pmos $row_x 0 $finger $length $order \
    {MR11 {ar gr11 a} MR21 {m gr21 a} MR22 {b gr22 m}} vwell tie ntap track 0.8 pitch 1.6 gates 0
```

with `$order` holding seven fingers of MR22, MR21, MR11, MR11, MR21 and MR22 in turn.
Neighbouring fingers share a column, so two fingers that share a drain must belong to the same
device. `lay::row` works the column nets out from whichever end of the first finger lets every
finger fit, and stops with a message where the order breaks this.

`tests/layout/parts.tcl` draws two mirrored mirror pairs and an interleaved 2 by 2 MIM array,
and `tests/test_layout_parts.py` checks that Magic finds no DRC error in it and that
`signoff extract` matches it with `tests/layout/parts.spice`. `tests/test_layout_centroid.py`
checks the centroid placement, including rcnet's, and `tests/test_extblock.py` the layers that
`extblock.py` adds.

## Traps

**EXTBlock and nSD.** Magic's GDS has no EXTBlock (111/0) over rppd or rhigh, and no nSD (7/0)
over rhigh, so the extraction finds no resistor, or reads an rhigh as rppd. `extblock.py` draws
EXTBlock over the resistor's poly with its contact heads, 0.18 um around (Rppd.d), as the kit's
PCell does, and copies pSD to nSD inside every cell that Magic's generator named rhigh.

**MIM size.** One MIM may cover at most 5625 um2 (MIM.g, in the kit's full deck but not in the
one that signoff runs), and Magic's generator draws at most 30 um a side. LVS merges parallel
capacitors only when w and l are equal (m is summed), so the schematic names the unit (12.9 um
for C1, C2 and C3, 25.7 um for the decoupling).

**Finger width.** The generator's w is the width of one finger, while the schematic's w is the
total. A w=168u ng=14 device is 14 fingers of 12 um.

**Labels of generated devices.** With one finger the generator labels D, S and G; with more it
labels D0, S1 and G0 onwards and leaves some shared columns unlabelled. `lay::mos` takes the
column pitch from D0 and S1 and finds every label with `findlabel INSTANCE/LABEL`.

**Dummies.** A dummy finger in the same diffusion shares a column with a live device, so it is
not shorted and LVS counts it. Dummies get their own diffusion with gate, source, drain and
body on one net, which the comparison drops. In rcnet a Metal2 bend ties each dummy's gate to
its outer column.

**Wells.** Each generated pMOS brings its own n-well, and two of them 0.5 um apart break NW.b
(0.62 um), so `lay::row` paints one well over the row.

**Ties.** A painted hvpsc or hvnsc alone breaks Cnt.c and M1.c1. The strip is diffusion with
the contact 0.07 um inside and Metal1 over the whole strip.

**Resistor ends.** With `vias 0` the generator leaves only a small Metal1 pad at each end,
which breaks M1.d until a via or a wire lands on it.

**Long rhigh.** The gate resistors are two straight segments in series rather than one bent
resistor, because LVS merges series resistors and a straight segment extracts at its drawn l.

**Tcl names.** Inside the namespace, `label` finds our own `lay::label`, and `::label` is Tk's
widget, which fails with an empty message. Magic's commands are called as `magic::label`.

**Errors in a script.** Magic prints "Error parsing" (sometimes with no message) and goes on.
`layout/run.tcl` sources the block script under catch, prints the Tcl trace and exits 1, and
make checks that a fresh GDS came out.

**Bottom plates from below.** Via4 must keep 0.81 um from a MIM (MIM.i), so a via stack cannot
sit on the 0.6 um Metal5 margin of a unit. The `.bottom` points lie 0.4 um outside the unit,
and the stack's Metal5 pad bridges back to the plate. This needs the 1.2 um gap that
`lay::mim` leaves in arrays with more than one bottom net.

**TopMetal1 spacing.** TopMetal1 lines must be 1.64 um apart (TM1.b), so two 2 um bends that
land on neighbouring resistors need about 4 um between the resistors.

**Extracted devices in benches.** The extraction names devices X0, X1 and so on, and every
finger is a device of its own, so a bench that edits a drawn block's netlist finds a device by
its nets (the cmfb bench moves the gate of every MOS on vca). Under a layout fault only the
nets labelled in the top cell keep their names for probes, so cmfb names vca with `lay::name`.

**Wide-metal measurement.** KLayout's separation check between a metal and its own wide part
finds nothing when shielded, since the wide part's edges lie on the metal's and hide every
neighbour. `kitrules.py` runs it unshielded and keeps the smallest space.

## What is not there yet

vtoi and bias are not drawn, so their estimated wiring (on ivtoi) stays in `spice/skbiquad.sp`,
and the routes between the blocks are not drawn either. Points of a part are mirrored, but boxes
recorded inside it (`bbox(ROW.all)` and the like) stay in the part's own coordinates. The
extraction is capacitance only, so the resistance of the Metal3 tracks that join the fingers
of the resistor units is not simulated.
