# Bypass capacitors of the degenerated mirrors

**Seen:** with an 18 um MIM capacitor across the source resistor of every mirror unit (0.49 pF
against 16 kohm), the stopband at ss_hot came back to 29.9 dB, but Q spread over the corners
from 2.73 at ss_hot to 3.41 at ff_cold with C1 at 102 units (tune bench, schematic), against
2.78 to 2.92 before the degeneration. Thirty mismatch samples at ff_cold then gave a 3-sigma
band up to 3.84, outside the 3.6 of the q row.

**Cause:** the block bench gave K at 10 MHz as 3.305 at ss_hot, 3.376 at tt and 3.405 at
ff_cold (block_cccs_gain, k_10m), where the mirrors without degeneration gave 3.478 to 3.486.
A degenerated diode has an admittance of gm / (1 + gm Rs), so the capacitance at its node
(the gates that the source does not bootstrap, Cgd, the drains of Mi and the cascode, and the
wiring) puts a pole near 19 MHz there at ss_hot. With the bypass on the diodes as well, that
pole becomes a pole and zero pair around f0, which droops |K| by 3 to 6 % at 10 MHz, by
different amounts at different corners. The sensitivity of Q to K is about 7, so the droop
moved Q by 20 %.

**Fix:** the diodes M21, M22, M41 and M42 have no bypass, and each copy unit has one sized so
that the zero it adds to the copy's transfer sits on the diode node's pole, Rs Cs = C (Rs +
1/gm) / N for N diode units and a node capacitance C. The copy's transfer is then a single
pole at the undegenerated frequency. A sweep of the copies' capacitor on the block bench
(diodes without) gave K at 10 MHz of 3.473 to 3.488 with 6 um, 3.520 to 3.538 with 9 um and
3.59 to 3.68 with 12 um (overcompensated), and in the filter with 9 um (C1 back at 95 units)
Q was 2.84 (ff_hot) to 3.22 (ss_cold) with 30.5 dB of stopband at ss_hot. At 10 kohm the
capacitor is 9.8 um on a side (0.14 pF), and the copies' 36 capacitors take a sixth of the
area that 52 capacitors of 18 um took.
