# Common-mode loops without gain

**Seen:** the first cmfb used diode-loaded error amplifiers. In a prototype deck outside the
project (transistor CCCS, rcnet and cmfb, ideal stand-ins for vtoi and bias, tt), the loops
opened at vcm and at the ar driver gave -5 dB and -22 dB of DC gain, so they did nothing, and
node B sat 21 mV above agnd.

**Cause:** a diode load gives a gain near 2, and node B sees only about 0.9 kohm of common-mode
resistance through the network to the agnd anchor, so gm times resistance stayed below one.

**Fix:** five-transistor error amplifiers (mirror loads) with a shunt capacitor at the
output for the dominant pole. In the same prototype deck the B loop then had about 26 dB of
DC gain and the network common mode sat within 0.3 mV of agnd. The CI run gives a 3-sigma
network common mode of 8.4 mV at worst (dc bench, schematic).
