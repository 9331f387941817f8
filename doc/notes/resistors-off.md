# Resistors off at the top of the tuning range

**Seen:** the loop benches failed to find an operating point at vtune = agnd - 0.3 V
("Transient op failed, timestep too small").

**Cause:** at that gate voltage the pMOS resistors are below threshold at every corner, so
nodes A and B have no DC path and the matrix is singular. The search range of the tuning
assumed that the resistors always conduct there, which does not hold with this kit's
thresholds.

**Fix:** rcnet carries 250 kohm rhigh keepers across R1 and R2 (0.2 % of the tuned
conductance), so A and B stay defined when the resistors are off. Near cut-off the response
is no longer a lowpass biquad: at ss_cold with vtune = 0.6 V (tune bench, mismatch sample 18,
schematic) the only -90 degree crossing sat at 236 MHz and no pole pair fitted it. The search reads a probe with no falling crossing, or
with no complex pole pair in its fit, as f0 too low, and the tuned point itself must fit. The input loops' margins (rgc bench) are taken at vtune = vss and at agnd - 1.0 V,
where the resistors conduct at every corner and which spans the tuned values of all five
corners (0.06 V at ss_hot to 0.71 V at ff_cold, tune bench, extracted). The cmfb bench takes
the holds' margins at agnd - 0.3 V as well, where the keepers hold A and B, because the B
hold's margin is least there (design note on the common-mode holds).
