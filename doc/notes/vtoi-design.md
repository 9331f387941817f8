# vtoi: body effect and length mismatch

**Seen:** the first vtoi had a G_m of 200 uS instead of 265 uS with its tail node at 0.20 V
at ss_cold, and its offset sigma was 2.3 mV instead of the 1 mV expected from area.

**Cause:** the degeneration acts through the source, so the body effect multiplies it by
n = 1.3. The kit also gives every instance a 3 nm length mismatch that does not shrink with
area, which matters at L = 0.5 um.

**Fix:** the degeneration was cut to 2.65 kohm per side, which restored G_m and lifted the tail
node to 0.32 V, and the pair uses four units of L = 0.7 um per side. The 30-seed offset is now
2.8 mV at 3 sigma (block bench, tt, schematic).
