# Changes to the plan in the linearity revision

The plan's order for linearity (gate bootstrap, then common-mode holds of A and B, then the
reserves) was followed. Where a step did not behave as the plan expected, the design took
another form, listed here with the reason. These changes were reviewed before the sign-off
run, and the findings are kept in the design review.

| plan | built | reason |
|---|---|---|
| slow DC loops beside a fast AC path with a DC operating point of its own, handed over between 0.1 and 4 MHz | one loop per node with a proportional-integral output network: the integral part sets the DC, the proportional part holds the node up to 4 MHz | no amplifier drives capacitors alone, so none can rail on its offset, and there is no handover, so the suppression has no dip where two paths cross |
| hold of B by the CCCS's common-mode control or by C2 returned to a driven node | the CCCS's one common-mode sink (vcm), split equally into B1 and B2 by two cascodes | C2 stays on vss, so the network keeps its plan values |
| hold of A through the return ar, with C3 returned to ar | as planned, one sink and one fixed source on ar for both halves | |
| detectors linear over the full swing of B | each node pair averaged by two equal rhigh resistors (57 kohm) and two MIM capacitors (0.5 pF) into one pMOS pair input | the pair sees only the mean, so it cannot rectify the swing |
| bootstrap resistor, rhigh or a pseudo-resistor, time constant below 2 us | rhigh, 1 Mohm per gate line, one line per resistor unit and side (6 per half) | about 0.7 us with the gate capacitance, so the gates settle inside the start-up time |
| reserves: agnd at 0.6 vdd, rho = 1, a smaller swing | not used | the thd row is met at every corner without them |
| C1, C2, C3 about 23, 15, 23 pF | 95, 60 and 85 units of 0.25 pF per half | one MIM plate may not exceed its largest area, and unit arrays match |

The B loop must keep a loop gain near 10 at 4 MHz, so it crosses unity near 30 MHz. Its
error amplifier has a 600 uA tail, which keeps the pole at the sink gate above the crossover.
The supply power at tt is 7.9 mW with it, inside the 10 mW budget.
