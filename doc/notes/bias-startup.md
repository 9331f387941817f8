# Bias start-up and zero state

**Seen:** in the block bench of bias (schematic), a latch start-up fired near 0.9 V of supply at ff_hot with the 100 us ramp, before
the constant-gm core could hold itself, and the core fell back to zero. Separately, a 300 kohm
shunt on the core's nMOS gate left the core with no operating point at all.

**Cause:** the latch released once and never looked again; the shunt current outgrew the
core's own current at the low end.

**Fix:** a continuous start-up (MSTART pulls the pMOS gate down while the sense node is high,
MSENSE releases it once the core runs) and a 600 kohm shunt, a factor of 2 from that edge.
The core starts at every corner with both ramps, and stays dead when MSTART is removed.

## The dead-circuit line of the startup bench

**Seen:** in the sign-off of CI on the revision with rcnet, cmfb and cccs drawn, the planted
fault that removes MSTART no longer failed the startup row. A schematic run of the startup
bench with that patch (`signoff sim signoff/biquad.toml startup --schematic`, all five corners)
settled in at most 2.3 us with 1.05 to 1.09 mA of supply current, against 2.07 to 2.81 mA with
MSTART in place.

**Cause:** the core did stay dead, so vtoi and the CCCS had no bias. But the common-mode holds,
retuned since the first cut, take their bias from iref and draw about 1.07 mA on their own,
and they hold the common mode of A and B. The bench's dead-circuit line was still half of the
first cut's 1.6 mA, 0.8 mA, below what the holds draw alone.

**Fix:** the line is half of this revision's tt supply current, 2.4 mA, so 1.2 mA: above the
1.09 mA of a dead core and below the 2.07 mA of the live circuit at ss_cold.

The power bench had the same line (0.8 mA) as a twin, so with the bias core dead it would still
have printed a power figure. Its line is now 1.2 mA too: at tt the live circuit gives 7.93 mW
(`signoff sim signoff/biquad.toml power --corner tt`, rcnet, cmfb and cccs extracted), and
with MSTART removed the bench prints no figure (the same command with --schematic on a copy
with the patch).
