# Slow start of the regulated input

**Seen:** after a 1 us supply ramp the supply current took 16 us to settle (startup bench,
tt, schematic, with ideal stand-ins for vtoi and bias), over the 10 us limit.

**Cause:** the regulation amplifier Ma is AC-coupled to X (Cc, Rb). While X climbs to its
operating point the loop fights the move, so X recovers with (1 + A) Rb Cc, about 5 us per
time constant with Rb at 357 kohm.

**Fix:** Rb cut to 130 kohm (rhigh, l = 40u). The high-pass corner moves to about 700 kHz,
which costs 0.07 in Q at tt, and the start-up settles in 4.8 us at tt and 6.8 us at ss_cold
(startup bench in the CI run, schematic).
