# Linearity (open)

**Seen:** THD at 2 MHz and full scale is -35 dBc at tt and -18 dBc at ff_cold (thd bench,
schematic), against -50 dBc.

**Cause:** two effects, both named by the first review. The common mode of A and B moves at
twice the signal frequency, because the triode resistors inject common-mode current there
and the two loops have no gain left at 4 MHz. Replacing both loops by ideal common-mode
conductances of 10, 30 and 1000 mS per node gave -45, -50 and -56 dBc at tt, and holding
only one of the two nodes gave no improvement. Those runs were a THD deck outside the project,
started from the operating point, with the bias block replaced by ideal sources. The vtoi on
its own gives -57 dBc of HD3 at tt (its block bench), the limit of a degenerated pair with
+/-40 % current swing. At ff_cold the tuned overdrive of the resistors
is about 0.33 V while B swings 0.18 V per side, so R2 nearly pinches off on each peak.

**Status:** not fixed. The levers are a smaller swing at B (DC gain, or rho nearer 1 at the
cost of Q sensitivity), more overdrive at the fast corners (a lower well bias, or a smaller
spread between ss_hot and ff_cold), and common-mode loops with real gain at 4 MHz, which
costs about 1 mA. The thd row stays on the pending list.
