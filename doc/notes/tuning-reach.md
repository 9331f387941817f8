# Tuning reach at ss_hot

**Seen:** with resistor units of W/L 120 the filter could not be tuned to 10 MHz at ss_hot.
A DC sweep of one unit in a deck outside the project (W/L 10, source at agnd, well 0.3 V
above it) gave 223 uS at
vtune = vss at ss_hot against 335 uS at tt, while the cap_cmim wcs corner asks for 10 % more
conductance. The pole frequency topped out near 8.5 MHz.

**Cause:** the hv pMOS threshold with 0.3 V of back bias is about 0.8 V at ss_hot, so only
about 0.7 V of overdrive is left with the gate at vss, not the 1.0 V the budget assumed.

**Fix:** units widened to W/L 168 (W 168u, L 1u). The tune bench now reports a reach of
10.9 MHz at ss_hot (reach_mhz, schematic). The cost is less overdrive once tuned at the fast
corners, which is part of the linearity problem at ff_cold.
