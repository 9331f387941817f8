# Q centring

**Seen:** with C1 = 31 and C3 = 29 units of 0.75 pF, Q sat near 2.7 at tt; with 32 and 28 it
rose to 3.1 and the first full sign-off run put the top of the 3-sigma band at 3.62 at
ff_cold, over 3.6.

**Cause:** Q moves by about 5 per unit of relative change in C1/(C1 + C3) (the measured
sensitivity to K is 4.7 to 5.2), so one 0.75 pF unit is a 6 % step in Q.

**Fix:** units of 0.25 pF, C2 = 60, C1 = 95, C3 = 85. The CI run gives a 3-sigma band of 2.65
to 3.30 over the corners (tune bench, schematic).
