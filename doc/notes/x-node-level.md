# Level of node X

**Seen:** in a prototype deck of the CCCS alone (ideal 100 uA sinks at X, tt), with Ma's
whole current in the load resistor RL, node X sat at 1.26 V,
0.39 V under agnd, which leaves the vtoi pair's drains little room at ss_cold.

**Cause:** X is one Vgs of Mi below Ma's drain, and Mi's Vgs includes about 0.25 V of body
effect with its source at X.

**Fix:** a pMOS source Mpl carries 60 uA of Ma's 140 uA, so RL drops 0.6 V instead of 1.05 V.
X then sat at 1.68 V in the same deck, and Mi kept 0.57 V across it.
