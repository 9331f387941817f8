# Level of node X

**Seen:** with Ma's whole current in the load resistor RL, node X sat at 1.26 V at tt,
0.39 V under agnd, which leaves the vtoi pair's drains little room at ss_cold.

**Cause:** X is one Vgs of Mi below Ma's drain, and Mi's Vgs includes about 0.25 V of body
effect with its source at X.

**Fix:** a pMOS source Mpl carries 60 uA of Ma's 140 uA, so RL drops 0.6 V instead of 1.05 V.
X now sits at 1.68 V at tt, and Mi keeps 0.57 V across it.
