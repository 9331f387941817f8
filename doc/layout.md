# Drawing the blocks

Each drawn block is one short Magic Tcl script in `layout/` that places the kit's generated
devices and wires them with the shared procedures of `layout/common.tcl`. `make layout` runs
every script in Magic, adds EXTBlock to the GDS (`layout/extblock.py`) and then measures the
substrate-tie reach and the wide-metal spacing (`layout/kitrules.py`), failing when either is
broken. The GDS and the .mag files land in `build/layout/`. Each block then has a configuration
of kind analog whose run gives the kit's DRC, LVS
against the xschem netlist, capacitance extraction and one row on the block alone.

```
make layout                                # draw, add EXTBlock, print LU.b and wide-metal spaces
signoff extract signoff/BLOCK.toml BLOCK   # LVS, writes build/extracted/BLOCK.spice
signoff run signoff/BLOCK.toml -j 2        # DRC, LVS, extraction, the block row and the layout fault
```

## How a block is built

Everything is in um, on the 5 nm grid. Devices, rows and wires register named points, and the
rest of the script connects those names, so a script holds no coordinates of device terminals.

| procedure | draws | registers |
|---|---|---|
| `lay::begin CELL` | a new top cell, in build/layout | |
| `lay::mos NAME MODEL X Y W L NF` | one generated MOS, gates contacted on top only; W is the finger width | `NAME.c0` .. `NAME.cNF` (source and drain columns), `NAME.g0` .. (gates) |
| `lay::row NAME MODEL X Y W L ORDER NETS DUMMY ?options?` | fingers in one diffusion in the order given, a dummy device at each end, an n-well over pMOS, an optional tie strip (`tie ptap` or `tie ntap`) | the columns of each finger from the nets of its device |
| `lay::pin NAME gate\|sd NET POINT` | adds a terminal of another device to a row's tracks | |
| `lay::route NAME` | a Metal3 track for every gate net above the row and every source and drain net below it, Metal2 drops and vias | `NAME.gate.NET.w/e`, `NAME.sd.NET.w/e`, `bbox(NAME.all)` |
| `lay::tie NAME ptap\|ntap X1 Y1 X2 Y2` | a contacted strip on Metal1 | `NAME`, `NAME.w/e` |
| `lay::rppd NAME X Y W L` | an rppd with 'bar 0' | `NAME.r1`, `NAME.r2` |
| `lay::mim NAME X Y W L PATTERN NETS` | unit MIM capacitors, one letter of PATTERN a unit, neighbours of one net strapped in TopMetal1 (top) or Metal5 (bottom) | `NAME.ROW.COLUMN` (unit centres), `NAME.ROW.COLUMN.bottom` (where a via stack reaches the bottom plate) |
| `lay::part NAME` .. `lay::endpart` | draws into a cell of its own, for example one half | |
| `lay::place INSTANCE PART X Y ?1?` | a copy of the part, mirrored left to right with 1 | `INSTANCE.POINT` for every point of the part |
| `lay::wire LAYER WIDTH P1 P2 ..`, `lay::bend` | straight segments, or an L | |
| `lay::via FROM TO POINT` | a via stack with pads on every metal | |
| `lay::spine LAYER X WIDTH WIRELAYER WIREWIDTH P ..` | a vertical bus joining points on horizontal wires, each wire extended to it | its top end |
| `lay::label NET LAYER POINT` | a port label on metal in the top cell | |
| `lay::finish` | Magic's own DRC count, the .mag files and the GDS | |

A matched group goes in one `lay::row`. For example the B-loop error amplifier of cmfb is

```
lay::row eab sg13_hv_pmos $left $y 10 0.5 {Mb1 Mb2 Mrb1 Mrb2 Mrb2 Mrb1 Mb2 Mb1} \
    {Mb1 {nb b1 tb} Mb2 {nb b2 tb} Mrb1 {vcm agnd tb} Mrb2 {vcm agnd tb}} vdd tie ntap
```

which puts the four devices of the pair on one centroid, with the tail tb on every other column.
Neighbouring fingers share a column, so two fingers that share a drain must belong to the same
device; `lay::row` works the column nets out and stops with a message where the order breaks
this. A two-finger mirror pair is written `{A B B A}`, which puts the drains of A at the ends.

The halves of a block are drawn once as a part and placed twice, the second copy mirrored, so
the two are mirror images about the vertical axis between them. An interleaved MIM array such
as `{AB BA}` with two bottom nets gets a 1.2 um gap, and the script joins the bottoms of each
capacitor under the array through the `.bottom` points. `tests/layout/parts.tcl` draws both
(two mirrored mirror pairs and a 2 by 2 array of two capacitors), and `tests/test_layout_parts.py`
checks that Magic finds no DRC error in it and that `signoff extract` matches it with
`tests/layout/parts.spice`. The kit's DRC deck also passes on it (`signoff run
tests/layout/parts.toml --only drc,lvs -j 2`).

In cmfb the rows are stacked in one column, nMOS at the bottom with a substrate tie strip under
each row and pMOS above with an n-well tie strip under each row. The nets between rows run on
Metal4 spines in a channel to the left, the two capacitor arrays sit underneath, and their top
plates are fed in TopMetal1.

## Traps

**EXTBlock.** Magic's GDS has no EXTBlock (111/0) over rppd, and the extraction then finds no
resistor. `extblock.py` draws it over the resistor's poly with its contact heads, 0.18 um around
(Rppd.d), as the kit's PCell does. rhigh needs nSD (7/0) too, which is not added yet. The fault
`tests/faults/cmfb_layout_no_extblock.patch` drops this step and must fail lvs.

**MIM size.** One MIM may cover at most 5625 um2 (MIM.g, in the kit's full deck but not in the
one that signoff runs), and Magic's generator draws at most 30 um a side. LVS merges parallel
capacitors only when w and l are equal (m is summed), so the schematic must name the unit:
Ccb is 25 units of 24.4 um and Cca 9 of 27.2 um, the same area as before. The extra perimeter
adds 0.35% to Ccb in ngspice; cmfb_phase_margin at ss_cold stayed at 79.1 deg.

**Finger width.** The generator's w is the width of one finger, while the schematic's w is the
total. A w=20u ng=2 device is two unit fingers of 10 um.

**Labels of generated devices.** With one finger the generator labels D, S and G; with more it
labels D0, S1 and G0 onwards and leaves some shared columns unlabelled. `lay::mos` takes the
column pitch from D0 and S1 and finds every label with `findlabel INSTANCE/LABEL`.

**Dummies.** A dummy finger in the same diffusion shares a column with a live device, so it is
not shorted and LVS counts it. Dummies get their own diffusion with gate, source, drain and
body on one net, which the comparison drops.

**Wells.** Each generated pMOS brings its own n-well, and two of them 0.5 um apart break NW.b
(0.62 um), so `lay::row` paints one well over the row.

**Ties.** A painted hvpsc or hvnsc alone breaks Cnt.c and M1.c1. The strip is diffusion with
the contact 0.07 um inside and Metal1 over the whole strip.

**Tcl names.** Inside the namespace, `label` finds our own `lay::label`, and `::label` is Tk's
widget, which fails with an empty message. Magic's commands are called as `magic::label`.

**Errors in a script.** Magic prints "Error parsing" (sometimes with no message) and goes on.
`layout/run.tcl` sources the block script under catch, prints the Tcl trace and exits 1, and
make checks that a fresh GDS came out.

**Bottom plates from below.** Via4 must keep 0.81 um from a MIM (MIM.i), so a via stack cannot
sit on the 0.6 um Metal5 margin of a unit. The `.bottom` points lie 0.4 um outside the unit,
and the stack's Metal5 pad bridges back to the plate.

**Wide-metal measurement.** KLayout's separation check between a metal and its own wide part
finds nothing when shielded, since the wide part's edges lie on the metal's and hide every
neighbour. `kitrules.py` runs it unshielded and keeps the smallest space.

## What is not there yet

The mirrored placement and the interleaved MIM array are proven on the test cell only, not yet
on a block. `lay::mim` joins neighbours only, so the block script wires the bottoms of
non-adjacent units itself. Points of a part are mirrored, but boxes recorded inside it
(`bbox(ROW.all)` and the like) stay in the part's own coordinates. rhigh gets no nSD from
`extblock.py`, and no rhigh has been drawn. biquad.toml still simulates the schematic of cmfb
with its estimated wiring.
