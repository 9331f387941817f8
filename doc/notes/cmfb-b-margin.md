# B loop phase margin

**Seen:** with a 10 pF compensation capacitor the B loop had 51 degrees of phase margin at
vtune = agnd - 1.0 V (cmfb bench, tt, schematic).

**Cause:** with the resistors at their highest tuned value the B node's own pole moves down
towards the loop's unity-gain frequency.

**Fix:** Ccb raised to 22 pF, which moves unity gain near 1 MHz; 61 degrees at tt on the same
run.
