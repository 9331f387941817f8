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

The block is 737 by 283 um. The two halves are drawn once as a part and placed either side of
the decoupling array, the right one mirrored, so they are mirror images about the vertical
axis through the middle of that array.

| region | contents |
|---|---|
| middle | Cvt (vtune) and Cag (agnd), 20 units of 25.7 um each, Cvt in the lower four rows; above them Rd, between the vss line and the bcm bus |
| each half, top | C1, C2, C3 in one array of 17 by 15 places of 12.9 um units |
| each half, bottom left | the six resistor units in one row, under the array |
| each half, outer edge | the gate resistors with their tie strips, the DC keepers, and the Metal4 spines of b, a, ar and x |

Nets that both halves share (ar, vwell, vtune) cross under the decoupling array in Metal2 and
Metal3. vss crosses above it in Metal3, and bcm, the node that the C2 of both halves return
to, in Metal5 above that.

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
outer edge. C2's bottom plates (bcm) join up through Metal5 across the gaps of its column and
rise on Metal5 over the Metal3 vss line to a Metal5 bus 12 um above the array, which runs on
across the middle to the other half. Rd (rppd, 6 um wide and 1.6 um long) sits in the middle
between the vss line and that bus, so it serves both halves and carries only their common
current.

### Resistor units and gate lines

The six pMOS units of one half (W/L 150, 14 fingers of 10.715 um by 1 um each) sit in one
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

From `make layout` and `signoff run signoff/rcnet.toml -j 3` on commit "rcnet: C2 returned to
a common node bcm" (resistor units W/L 150, C1 96 and C3 84 units, C2 on bcm with Rd), except
the timing of Magic's script, which is from an earlier revision:

| item | result |
|---|---|
| Magic DRC, as drawn | 0 errors, whole script 1.8 s |
| kit DRC (KLayout deck) | no violation, 8 s |
| LVS | 36 devices and 20 nets match uniquely (netgen), 2 s |
| extraction (capacitance only) | 5353 fF of wiring, 2 s |
| area | 208,700 um2 |
| LU.b, N+ to substrate tie | nothing to measure: the only N+ diffusion is the n-well ties |
| wide metal, smallest space beside a wide line (rule) | M3.e 0.60 um (0.24 um), M4.e 1.00 um (0.24 um), M5.e 1.20 um (0.24 um), M5.f 1.20 um (0.6 um); the other wide-metal rules find no neighbour within their search distance |
| planted fault (one C1 unit drawn as C3 in each half) | caught by lvs |

On the earlier revision with C1 95 and C3 85 units, the largest extracted capacitances were
the bottom plates: ar to vss 0.98 pF (C3 of both
halves), x1 and x2 to vss 0.50 pF each (C1). The Metal3 lines under the arrays add 0.30 pF
between x and ar in each half, where an ar line passes under C1 plates and an x line under C3
plates. The rest is below 0.18 pF a net pair (a to x, a to ar, b to vss) and 0.08 pF between a
and b. With C2 on bcm, bcm has 0.25 pF of wiring to vss, 0.17 pF to ar, 0.12 pF to each b and
0.09 pF to each x (this revision).

The block row is `cap_ratio`, (C1 + C3)/C2 of one half as seen at its pins at 10 MHz with
every resistor unit off (benches/block_rcnet.sp). C2 is read with b1 and b2 driven in
antiphase, so bcm stays still and C2 includes all that b sees (the wiring to a as well). It is
3 by unit count, and the row holds it to 2%. From the block row of that sign-off and `signoff
sim signoff/rcnet.toml block_rcnet --corner tt,ss_hot,ff_cold --schematic` on the same
commit, no mismatch samples:

| corner | C1, C2, C3 schematic (pF) | C1, C2, C3 extracted (pF) | cap_ratio schematic | cap_ratio extracted |
|---|---|---|---|---|
| tt | 24.16, 15.15, 21.14 | 24.35, 15.43, 21.33 | 2.991 | 2.960 |
| ss_hot | 26.56, 16.65, 23.25 | 26.75, 16.94, 23.43 | 2.991 | 2.963 |
| ff_cold | 21.76, 13.65, 19.04 | 21.95, 13.93, 19.23 | 2.990 | 2.956 |

The whole filter's figures with rcnet, cmfb and cccs extracted are in the README's results
table. An earlier run of the tune bench with only rcnet extracted found that the drawn network
lowers Q by about 3 % at typical (Q 3.07 against 3.15, on the revision with W/L 168 units). We
have not yet split that shift by net.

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

The block is 234.6 by 573.3 um (the GDS from `make layout`). It is a stack of rows between two
channels of Metal4 spines, one spine for every net. The left channel holds the nets of half 1
and the shared ones, and the right channel mirrors it with the nets of half 2. Every row draws
its own Metal3 tracks (gates above, sources and drains below, a tie strip at the bottom), and
each track runs out at its own height to the spine of its net. The nets that both channels hold
(vdd, vss, vcp, vcn, vbpc, ibias, z1, z2) are joined by Metal5 crossings. The crossings of z1
and z2 are 4 um apart just under the halves, where their spines end, and the others lie above
the stack. The z1 and z2 spines are kept apart by the vdd spine, because a capacitance between
the two outputs counts twice on the differential B node. With vdd between them they couple by
20.6 fF in the extracted netlist of `signoff run signoff/cccs.toml -j 2`.

| rows, bottom to top | contents |
|---|---|
| nMOS mirror | M41, M42, M51, M52: 22 units of 12 um by 1.4 um with their source resistors, and bypass capacitors on the M51 and M52 units (see Mirror groups) |
| split cascodes | Mcmc1, Mcmc2, four fingers each of 1.5 um by 2.83 um, as 2 Mcmc1, 4 Mcmc2, 2 Mcmc1 |
| halves | a part drawn once and placed twice, the right copy mirrored, so the halves are mirror images about the vertical axis |
| pMOS mirror | M21, M22, M31, M32, M61, M62: 30 units of 24 um by 0.7 um, each in an n-well of its own, with their source resistors, and bypass capacitors on the M31, M32, M61 and M62 units, upside down so that the gates face the halves |
| sources | Mps1, Mps2, eight fingers each of 15 um by 4 um, as 4 Mps1, 8 Mps2, 4 Mps1 |
| shared bias | Mad and Mbn (10 um by 1 um), Mcm (four fingers of 10 um by 0.5 um), Mcr (one finger of 1.13 um by 4 um), Mrep with Mbp (two fingers of 4 um by 1 um) at the left edge, and Rcr beside them as four 42.5 um rppd segments in series |

Each half, from the bottom, holds M4c, M3c, M5c, M6c, Mpsc, Mpl and Ma, one row each, then RL,
Rb and Cc, then Mi and M2c. The rows sit at the edge of the part that faces the spines, so
their tracks run straight out. M6c sits in the half whose mirror feeds it but drains into the
other half's z, which is why z1 and z2 have spines on both edges. Rcr has both ends at its
bottom, below the bias rows, so its two tracks reach the spines under them.

Every size and unit count is a variable at the top of `layout/cccs.tcl`: the unit sizes
(`pmos_unit`, `nmos_unit`), the source resistor (`source_resistor`, rppd width and length), the
bypass capacitor (`bypass`, the side of the MIM), the mirrors whose units get one (`bypassed`)
and the finger width, length and count of each row (`split_pair`, `replica` and so on). The
mirror groups take their unit order, their width and their capacitor arrays from these, so a
change in the schematic needs only the variable.

### Mirror groups

Every mirror unit has a source resistor of its own, so the units share no source and each one
is a single-finger device in a diffusion of its own. Only the copy units (M31, M32, M51, M52,
M61, M62) also get a bypass capacitor. Its zero cancels the pole of the diode node, which is
why the diodes (M21, M22, M41, M42) have none (see `doc/notes/mirror-bypass.md`). Both mirrors
are drawn the same way, each as a part of its own. The sizes are measured in the GDS from
`make layout`:

| item | pMOS group | nMOS group |
|---|---|---|
| units | 30, W 24 um, L 0.7 um | 22, W 12 um, L 1.4 um |
| dummy units | one at each end, every terminal on vdd | one at each end, every terminal on vss |
| unit pitch | 4.8 um | 4.8 um |
| unit tie | two ntaps in the unit's n-well, one under the unit and one above its gate contact, both tied to its source | one substrate tie strip under the row |
| source resistors | rppd 2 um by 77.02 um (10 kohm) under every unit and dummy | the same |
| resistor rail | Metal1 across the bottom ends (vdd) | Metal1 on a substrate tie strip (vss) |
| bypass capacitors | 22 MIM of 9.8 um (M31, M32, M61, M62) in 3 by 9 places, 1.2 um apart | 14 MIM of 9.8 um (M51, M52) in 3 by 7 places, 2.4 um apart |
| size of the group | 157.6 by 117.2 um | 118.0 by 102.9 um |

`lay::units` draws the row: drain tracks on Metal2 under the units, gate tracks on Metal3 above
them, and each source brought down on Metal3, across the drain tracks, to the top end of its
own resistor straight below. Each gate and drain track runs out only to the edge of its own
half's spines, so p1 ends at its last unit on the right and p2 at its last unit on the left.
The dummy units tie their gates to their sources with a Metal2 bend. The generator's unit is
drawn once and copied, so that every unit, the dummies too, has exactly the same geometry.

Each pMOS unit sits in the generator's n-well, 2.62 um wide in the GDS, which is extended over
an ntap between the unit and the drain tracks and over a second ntap above the gate contact.
Both ntaps are as wide as the active, which the well encloses by 0.62 um (NW.e1). A 24 um unit
is too long for LU.a from one tie, so `lay::units` adds the upper ntap to any unit taller than
its `tie_reach` (18 um). The lower ntap is tied to the unit's source on Metal1 and the upper one
through the source's Metal3. The wells are 2.18 um apart, more than the 1.8 um of PWell that
NW.b1 asks between wells of different nets, so the pitch is the script's `unit_pitch` of
4.8 um. The nMOS units use the same pitch, so both groups have the same unit spacing around
each device.

The units are ordered by `lay::interleave`. The pairs of one device do not share a drain, but
they stay side by side. Written with the device number only (61 is a unit of M61, and so on),
the pMOS order, as `lay::interleave` returns it for the counts in the script, is

```
61 62 62 31 31 32 32 61 61 22 22 21 21 62 62 61 61 21 21 22 22 62 62 32 32 31 31 61 61 62
```

and the nMOS order is

```
51 41 41 52 52 42 42 51 51 52 52 51 51 52 52 42 42 51 51 41 41 52
```

The resistors follow the units one for one, so every device's resistors have the same centroid
as its units. `make layout` prints each device's centroid against the middle of its row
(`build/layout/cccs.log`):

| row | devices on the middle | off the middle |
|---|---|---|
| pMOS units | M21, M22, M31, M32 | M61 -0.343 um, M62 +0.343 um |
| nMOS units | M41, M42 | M51 -0.343 um, M52 +0.343 um |
| sources | Mps1, Mps2 | |
| split cascodes | Mcmc1, Mcmc2 | |

Seven units cannot be centred in one row when both halves need the one odd place, because the
odd unit must take an end. The two 7-unit mirrors are therefore off by 1/14 of the unit pitch,
in opposite directions.

### Bypass arrays

`lay::centroid` fills each array so that every device's capacitors are centred exactly on its
middle, and the array is centred on the group. The odd M61 (M51) takes the middle place, and
M62 (M52) takes three places centred on it and leaves their mirror images empty. As placed in
the block, with a for M31, b for M32, c for M61 and d for M62 in the pMOS array, and a for M51
and b for M52 in the nMOS array:

```
pMOS              nMOS
dcdbad.c.         b..aba.
.abcccbad         b.aaabb
.cddab.cd         .abab..
```

The number of columns is what the width of the row holds or what fits Metal4 lines 1 um apart
across the height of one capacitor, whichever is less, made odd. That gives 9 columns in the
pMOS array, where the width would hold 12, and 7 in the nMOS array. The script then adds rows
two at a time until the placement is centred. Each device's units and capacitors are paired in
order from the west. Each capacitor reaches its unit on a Metal4 line of a height of its own,
inside its own row of the array and below the gates, and the unit's source Metal3 is extended
to meet it.

The pMOS capacitors have vdd on their top plates, which are strapped in TopMetal1 and taken out
past both ends of the group to a via stack 2 um outside the row, on the side of its drain
tracks. From there the Metal3 to the spines crosses none of the units' tracks. Their bottom
plates (the sources) are reached from below in the 1.2 um gap on their left. The nMOS
capacitors have the source on the top plate, so `lay::lead` takes each one on TopMetal1 into
the 2.4 um gap on its right, down to Metal4 through a Metal5 island of its own. Their bottom
plates (vss) are joined by a Metal5 strip down every column and a bar under the array.

Each array ends at the top of the units, under the gate tracks, so that no plate lies over p or
q. The pMOS array (35.4 um high) covers the units and their drain tracks and the top 2.1 um of
the resistors. The nMOS array (37.8 um high) reaches 18.5 um down over the resistors. On the
layout of commit "cccs layout: every mirror unit a device of its own" (units of 10 by 1 um and 5 by 2 um, 18 um capacitors on every unit),
the groups were also drawn, with Magic's DRC clean, with resistors of 40 and 90 um, capacitors
of 14 and 24 um, nMOS units of L 1, 3, 4 and 6 um and pMOS units of L 2 um. The kit's deck
passed one of these (24 um capacitors, 40 um resistors, nMOS L 3 um), and none was compared
with a schematic. A unit that does not fit the pitch gets a wider one (5.7 um for the nMOS
unit of L 4 um then).

### Diode nodes

The capacitance at p1, p2 (the gates of the pMOS units and the drains of Mi and M2c) and q1, q2
(the gates of the nMOS units and the drains of M3c and M4c) costs the stopband about 0.25 dB per
50 fF at each node (a figure from the layout of that first degenerated
drawing, not measured again). The rows on q (M4c
and M3c) are therefore at the bottom of each half, next to the nMOS group, and those on p (Mi
and M2c) at the top, next to the pMOS group. The p and q spines sit side by side between
spines that run elsewhere (q beside n2, p beside n4). These spines, the Metal3 wires that reach
them and the gate tracks of the mirror groups are 0.3 um wide, and the two gate tracks of each
group are 3 um apart.

Wiring capacitance in fF, total and to vss (which includes the substrate), from the extracted
netlists. The column for this revision is summed from `build/signoff/cccs/netlists/cccs.spice`
after `signoff run signoff/cccs.toml -j 2`. The two older columns are kept from their own
revisions (the drawing before the degeneration, matched with its own schematic, and the first
degenerated drawing of commit "cccs layout: every mirror unit a device of its own", with pMOS units of 10 by 1 um) and were not
extracted again.

| node | before the degeneration, total | to vss | first degenerated drawing, total | to vss | this revision, total | to vss |
|---|---|---|---|---|---|---|
| p1 | 91.1 | 13.5 | 76.1 | 14.7 | 100.9 | 14.1 |
| p2 | 95.7 | 14.1 | 77.7 | 18.8 | 103.3 | 18.1 |
| q1 | 66.2 | 38.2 | 54.2 | 29.4 | 65.6 | 34.2 |
| q2 | 70.6 | 42.9 | 54.2 | 29.8 | 65.4 | 34.3 |

The largest part of p1 now goes to the sources of its own 15 units, 45.7 fF in all or about
3 fF each (1.5 fF with the 10 um units of the first degenerated drawing). Next come vss (14.1 fF) and its own Mi and
M2c (12.3 fF to x1, 10.4 fF to n21). p1 and p2 couple by 2.9 fF, and q1 and q2 by 2.0 fF.

### Coupling capacitors

Cc1 and Cc2 are 31.6 um squares in the schematic, above the 30 um a side that Magic's generator
draws by default. Each is drawn as a 2 by 2 array of 15.8 um units with `lay::mim`, which has the
same area, and LVS matches the four parallel units with the schematic's single device. The
top plates leave the array on TopMetal1 to a via stack 3 um above it, and the bottom plate (ga)
is reached from the left at the lower left unit.

### Results

From `make layout` (the drawn GDS) and `signoff run signoff/cccs.toml -j 2` (kit DRC, LVS and
extraction of the drawn layout) on commit "cccs schematic: Mps1, Mps2 in eight fingers", which
ends SIGNOFF PASS:

| item | result |
|---|---|
| Magic DRC, as drawn | 0 errors, 5.2 s for the cccs target with extblock.py and kitrules.py |
| kit DRC (KLayout deck) | no violation, 19 s |
| LVS | 185 devices and 86 nets match uniquely (netgen), 3 s |
| extraction (capacitance only) | 3602 fF of wiring, 3 s |
| area | 134,503 um2 (74,678 um2 before the degeneration) |
| LU.b, N+ to substrate tie | 14.38 um at worst (limit 20 um), at the top of the Mi fingers in both halves |
| wide metal, smallest space beside a wide line (rule) | M3.e 0.40 um (0.24 um), M4.e 0.80 um (0.24 um), M5.e 1.20 um (0.24 um), M5.f 1.20 um (0.6 um); the other wide-metal rules find no neighbour within their search distance |
| planted fault (the odd M61 unit drawn as an M62 unit, with its resistor and capacitor) | caught by lvs: p1, p2, n61 and one more net unmatched |

The 3602 fF of the extracted netlist split as follows, each capacitor counted once:

| nets | wiring |
|---|---|
| the 52 source nodes of the mirror units | 584 fF |
| 64 floating nodes, the bodies of the poly resistors (56 source resistors, RL, Rb and the four Rcr segments) | 1174 fF, 1149 fF of it to vss |
| every other net | 1844 fF |

Magic writes the body of a poly resistor as a node of its own that joins nothing but its
capacitors, about 20 fF a resistor to the substrate. Nothing is lost by it: the kit's rppd
model carries the body's area and perimeter capacitance to its own bulk terminal, which the
extracted instances tie to vss, so counting the floating nodes as well would count that
capacitance twice. Summed node by node, a diode unit's source carries 3.4
to 4.0 fF (nMOS) or 10.7 to 11.9 fF (pMOS) of wiring, and a copy unit's source 6.7 to 25.1 fF
beside its bypass. The largest extracted capacitances on signal and bias nets are vbpc (291 fF,
156 fF of it to vdd), vcp (174 fF), vcn (150 fF), z2 (110 fF) and z1 (107 fF). ncm carries
70 fF.

The block row is `k`, the differential current gain from x1, x2 to b1, b2 at 1 MHz with b1 and
b2 held at vdd/2, vcm at 0.82 V, 100 uA into each x, 20 uA into ibias, and vcp and vcn from
ideal sources (`benches/block_cccs_gain.sp`). The bias block moves vcp down and vcn up by the
drop of one unit's 25 uA across its source resistor. The bench therefore starts from
vdd - 1.65 V and 1.51 V and moves each by 25 uA times `rs_unit` (10 kohm, the unit resistor at
the typical sheet, so 0.25 V), which puts vcp at vdd - 1.9 V and vcn at 1.76 V. K is 3.5 by unit
count, and the row holds it within 3.4 to 3.6. The bench prints K at 10 MHz too, where the
wiring shows. From `signoff sim signoff/cccs.toml block_cccs_gain --corner CORNER -j 1`, on the
extracted layout and with `--schematic`, no mismatch samples:

| corner | k schematic | k extracted | K at 10 MHz, schematic | K at 10 MHz, extracted |
|---|---|---|---|---|
| tt | 3.4987 | 3.4987 | 3.5145, -3.47 deg | 3.5205, -2.59 deg |
| ss_hot | 3.4991 | 3.4992 | 3.5245, -3.41 deg | 3.5320, -2.49 deg |
| ff_cold | 3.4983 | 3.4983 | 3.5069, -3.58 deg | 3.5115, -2.74 deg |

At 10 MHz the extracted block has up to 0.21% more K than the schematic and about 0.9 deg less
phase lag. The bypass on the copies lifts K slightly above 3.5 at 10 MHz in both.

The whole filter has not been simulated with this revision's cccs layout for this section. Its
figures for this revision, with rcnet, cmfb and cccs extracted, are in the results table of
the README.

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
| `lay::units NAME MODEL X Y W L ORDER NETS DUMMY ?options?` | single-finger units in the order given, each in a diffusion of its own, a dummy unit at each end, drain tracks on Metal2 below, gate tracks on Metal3 above; `tie ntap` gives every unit an n-well and an ntap tied to its source, and a second ntap above the gate contact for a unit taller than `tie_reach` (18 um by default), `tie ptap` one substrate tie strip; `reach` sends a net's track to one end only | `NAME.s.K` (each source, brought down on Metal3 to the bottom of the row), `NAME.x.K`, `NAME.gate.NET.w/e`, `NAME.sd.NET.w/e` |
| `lay::mim NAME X Y W L PATTERN NETS ?options?` | unit MIM capacitors, one letter of PATTERN a unit and `.` an empty place, neighbours of one net strapped in TopMetal1 (top) or Metal5 (bottom); `tops none` or `bottoms none` leaves that plate unstrapped | `NAME.ROW.COLUMN` (unit centres), `NAME.ROW.COLUMN.bottom` (where a via stack reaches the bottom plate) |
| `lay::lead NAME ROW COLUMN Y` | a TopMetal1 lead from one unit's top plate into the gap on its right (2.4 um at least) and a via stack down to Metal4 on a Metal5 island | `NAME.ROW.COLUMN.top` |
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

`tests/layout/parts.tcl` draws two mirrored mirror pairs, an interleaved 2 by 2 MIM array, a
row of four pMOS units in wells of their own and two capacitors whose top plates leave on
`lay::lead`, and `tests/test_layout_parts.py` checks that Magic finds no DRC error in it and that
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

**MIM plates in LVS.** The comparison keeps a MIM's plates in order (top first), so a capacitor
drawn upside down does not match. A top plate of its own inside an array cannot pass over its
neighbours (MIM.e) and must keep 1.64 um from their top plates, which is why `lay::lead` needs
a 2.4 um gap.

**Notches between vias.** A via pad is 0.38 um wide. Where a 0.3 um wire joins two pads less
than 0.21 um apart it leaves notches that break the metal spacing, so the wires that carry
several via stacks in the mirror groups are 0.38 um wide.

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
