# Common-mode holds of A and B

**Seen:** with the gate lines bootstrapped and both common-mode loops made proportional-integral
(commit "Gate lines of their own for every resistor unit"), the B hold gave only 17.7 dB of
suppression at ss_hot against the 20 dB that the thd budget needs, with 60 degrees of phase
margin (cmfb bench, schematic).

**Cause:** the B loop must keep a loop gain of about 10 at 4 MHz, so it crosses unity near
30 MHz. Its second pole is the vcm node, where the proportional resistor Rzb sees the gate of
the common-mode sink and the drains of the error amplifier. With the first sizes that pole sat
near 60 MHz, so every step towards more gain at 4 MHz cost phase margin one for one.

We made three attempts, each at the two corners that bound the loop (ss_hot with vtune at
vss, where B has the lowest impedance, and ss_cold with vtune at agnd - 1.0 V, where the
resistors are nearly off and B has the highest). Each line is `signoff sim
signoff/biquad.toml cmfb --corner CORNER` on a copy of the schematics with the change.

| attempt | change | ss_hot: B margin, A and B suppression | ss_cold |
|---|---|---|---|
| first cut | | 60.2 deg, 20.4 dB, 17.7 dB | |
| 1 | sink Mcm twice as wide, Rzb 32 to 40 um, Rza 37 to 56 um, return sink Mdn twice as wide, Cca smaller | 59.8 deg, 24.8 dB, 19.8 dB | |
| 2 | as 1, error amplifier tail 120 um, loads 30 um, two units per sense capacitor | 58.5 deg, 24.8 dB, 21.3 dB | A loop fails: its gain stays above 1 up to 300 MHz at vtune 0.5 V |
| 2a | as 2 with Mdn back to 40 um | | B margin 53.2 deg |
| 3 | as 2a, B error amplifier tail tripled to 600 uA (240 um), loads 60 um, Rzb 26 um, Ccb seven units | 63.1 deg, 22.8 dB, 20.3 dB | 57.9 deg, 26.1 dB, 22.2 dB |

Attempt 2 failed at ss_cold because, with R1 nearly off, the return driver reaches A through
C3 alone, and the larger Rza and Mdn left a loop gain of 1.5 at 100 MHz with no crossing.
Doubling Ccb instead of the tail (Ccb six units on 2a) restored 56 degrees at ss_cold but cost
suppression at ss_hot (19.5 dB), because at 4 MHz the integral part still carries the gain.

**Fix:** attempt 3. The tripled tail raises the error amplifier's gm, so Rzb can be shorter
for the same gain at 4 MHz, and the vcm pole moves up in proportion. It costs 1.3 mW at
3.3 V. With it every corner meets both the 55 degree and the 20 dB rows (cmfb bench,
schematic, samples 0):

| corner | B margin | A margin | A suppression | B suppression |
|---|---|---|---|---|
| tt | 61.5 deg | 107.5 deg | 26.1 dB | 23.5 dB |
| ss_cold | 57.9 deg | 118.0 deg | 26.1 dB | 22.2 dB |
| ss_hot | 63.1 deg | 108.8 deg | 22.8 dB | 20.3 dB |
| ff_cold | 60.1 deg | 105.7 deg | 29.6 dB | 27.0 dB |
| ff_hot | 63.0 deg | 96.0 deg | 26.1 dB | 25.1 dB |

The margins are thin at ss_hot (suppression of B) and ss_cold (phase of B). A longer Rzb
trades one for the other at about 2 degrees per dB, so the next lever is a smaller vcm node
(a sink gate with less area at the same current) rather than the resistor.

Once rcnet and cmfb were drawn and the CCCS resized for offset, the extracted filter gave
59.2 degrees at ss_cold and only 20.0 dB of B suppression at ss_hot (cmfb bench, rcnet and
cmfb extracted, samples 0). Ccb went from seven units to six, which moves the zero to about
10 MHz and gives 57.9 degrees and 20.8 dB on the same netlists. The schematic alone gave
61.2 degrees and 20.3 dB with seven units, and 59.9 degrees and 21.1 dB with six.

With cccs drawn as well, the sign-off inside `.ci/run` on commit "startup bench: dead-circuit
line at half of this revision's 2.4 mA" (rcnet, cmfb and cccs extracted, samples 0 for these
rows) gave 56.6 degrees of B margin at ss_cold and 20.7 dB of B suppression at ss_hot, both
still met, with 1.6 degrees and 0.7 dB to spare.
