# Transient convergence at power-up

**Seen:** in the first full sign-off run, 9 of the 150 mismatch runs of the dc bench stopped
shortly after the supply ramp with "Timestep too small ... trouble with node agnd". Raising
gmin to 1e-10 and abstol to 1e-10 made it worse (16 of 30 at ss_cold).

**Cause:** not found in the circuit; every failing sample ran through with a smaller
truncation-error tolerance, so it is a step-control problem of the solver with the kit's
models.

**Fix:** `trtol=1` with `method=gear reltol=1e-4`, in the sign-off configuration and in every
deck. All 150 runs of each mismatch row now finish. Runs take about 40 % longer.

# Operating point stuck in the dead state

**Seen:** with C1, C2 and C3 drawn as arrays of 0.25 pF units, the tune bench at tt stopped
with "operating point is not the working one: supply 0.000 mA". The operating point at one
vtune of the search hit a singular matrix at the node between Rzb and Ccb in cmfb, every gmin
and source stepping failed, and ngspice fell back to its transient operating point, which
left the whole part off.

**Cause:** nodes joined only through a resistor to a capacitor (the proportional-integral
networks of cmfb) leave the DC matrix nearly singular, and whether Newton gets through
depends on the order of the matrix.

**Fix:** `rshunt=1e12` in every deck and in the sign-off options, a 1 Tohm path from every
node to ground (at most 3.6 pA). The tune bench then passes at tt with no singular matrix.
