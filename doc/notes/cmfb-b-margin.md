# B loop phase margin

**Seen:** with a 10 pF compensation capacitor the B loop had 51 degrees of phase margin at
vtune = agnd - 1.0 V (cmfb bench, tt, schematic, with ideal stand-ins for vtoi and bias).
With 22 pF and the real blocks, the first full sign-off run gave 47 degrees at ss_cold, where
vtune = agnd - 1.0 V leaves the resistors barely on.

**Cause:** with the resistors at their highest tuned value the B node's own pole moves down
towards the loop's unity-gain frequency.

**Fix:** Ccb raised to 22 pF, which moves unity gain near 1 MHz, and a 2.1 kohm resistor in
series with it, which puts a zero near 3.4 MHz. The CI run gives 79 degrees at ss_cold and
84 degrees at tt (cmfb bench, schematic).
