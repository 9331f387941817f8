# Transient convergence at power-up

**Seen:** in the first full sign-off run, 9 of the 150 mismatch runs of the dc bench stopped
shortly after the supply ramp with "Timestep too small ... trouble with node agnd". Raising
gmin to 1e-10 and abstol to 1e-10 made it worse (16 of 30 at ss_cold).

**Cause:** not found in the circuit; every failing sample ran through with a smaller
truncation-error tolerance, so it is a step-control problem of the solver with the kit's
models.

**Fix:** `trtol=1` with `method=gear reltol=1e-4`, in the sign-off configuration and in every
deck. All 150 runs of each mismatch row now finish. Runs take about 40 % longer.
