# Bias start-up and zero state

**Seen:** in the block bench of bias (schematic), a latch start-up fired near 0.9 V of supply at ff_hot with the 100 us ramp, before
the constant-gm core could hold itself, and the core fell back to zero. Separately, a 300 kohm
shunt on the core's nMOS gate left the core with no operating point at all.

**Cause:** the latch released once and never looked again; the shunt current outgrew the
core's own current at the low end.

**Fix:** a continuous start-up (MSTART pulls the pMOS gate down while the sense node is high,
MSENSE releases it once the core runs) and a 600 kohm shunt, a factor of 2 from that edge.
The core starts at every corner with both ramps, and stays dead when MSTART is removed.
