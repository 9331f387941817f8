# Offset of the CCCS mirrors

**Seen:** the first full sign-off run gave 7.7 mV of offset at 3 sigma at tt (dc bench,
schematic). A 16-seed dc run at tt outside CI, with mismatch left on only in the CCCS mirror
devices, gave 3.5 mV of sigma from them alone, about three times the estimate from their
area.

**Cause:** the kit draws a length mismatch of 3 nm per instance, which does not shrink with
width. Each mirror device was one instance with 4 or 7 fingers, so that draw was never
averaged over the units.

**Fix, first step:** the mirror devices are now unit instances (xschem arrays such as
M61[6:0]), as a common-centroid layout will draw them. In the same kind of 16-seed run their
part fell to 1.6 mV sigma; a 30-seed run with the sign-off seeds gave 2.3 mV. The threshold
mismatch of the 10 um2 units at 0.45 V of overdrive remains, and the CI run gives 10.8 mV at
3 sigma at tt and 11.3 mV at ss_cold. Note that a sigma from 30 samples spreads by about
13 %, so the two full runs before and after the change do not resolve it. Larger mirror
devices slow the CCCS, so the next step belongs to the speed and power trade-off of the
offset budget, and the row stays pending.
