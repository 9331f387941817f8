# Behavioural model from block simulations

skbiquad.va is the network of the plan with each element measured on its own block at the
corner. The model bench (`benches/modelbench.py`, bench "model" of `signoff/biquad.toml`)
first tunes the transistor filter with the tune bench's search and reads its operating point.
It then simulates the blocks alone at that point, with the corner's models and the netlists
that the sign-off uses (rcnet, cmfb and cccs extracted, vtoi and bias schematic):

| block | run | model parameters |
|---|---|---|
| vtoi, with bias | op, AC at 10 kHz and 10 MHz, 2 MHz tone at 0.3 V differential peak | gm, tau_gm, vos, k2, k3, itail |
| cccs, with bias, X driven by current sources, B and vcm held | op, AC at 10 kHz, 10 MHz and 60 MHz into X and at 10 MHz into B, 2 MHz tone at the filter's full-scale X current and B swing, read after 15 us | kgain, tau_k, ios, rin, lin, gout, cout, m2, m3, n2, n3, e2, e3, icut |
| cmfb, with bias, A and B held, vcm and ar held | AC at 10 MHz, differential | ga, ca, gb, cb |
| rcnet, every node held | AC at 10 MHz at 14 vtune points and at the tuned vtune, 2 MHz tone with A, B and X at the filter's full-scale phasors | the R1 and R2 laws, c1, c2, c3, cab, cx, a12, a13, a22, a23 |

The full-scale phasors that drive the tone runs of the CCCS and of rcnet come from the
model's own linear half circuit (`model/network.py`). Each distortion term is read from the
second and third harmonic against the phase of the output's fundamental
(`measure/harmonics.py`), except the CCCS input's, which is read against its current. The
in-phase parts give the static terms, and the CCCS output's quadrature parts give its
derivative terms n2, n3. The supply current is the transistor filter's.

The bench then puts the model into the filter's own fixture (source impedances, the next
section's vtoi as load), reads the model's f0 at the transistors' tuned vtune, tunes the
model with the same search as the tune bench, and takes its Q, gain, offset and a 2 MHz full-scale THD
run as the thd bench does. f0_error_pct is the model's f0 at the transistors' tuned vtune
against the transistors' f0 there, as a magnitude.

## Failures on the way

**Resistor law.** A smooth turn-off law g = gon s ln(1 + exp((von - vtune)/s)) fitted in
log terms missed R2 by 6.9 % at tt. The floor of about 3.4 uS once the resistors are off
(their gate lines and wells) dominated the fit. A fourth parameter now holds the floor, the
residual is weighted against 2 % of the largest conductance, and points below 5 % of it are
left out of the worst error (1.8 % and 2.0 % at tt). The law is then scaled so that it
passes through the conductance measured at the tuned vtune, because R1 and R2 at the tuned
vtune are the plan's model parameters. The law only steers the model's own search.

**Q too high.** The first full model gave f0 within 0.5 % at tt, ss_hot and ff_cold, but Q
8 %, 5 % and 12 % above the transistors. The linear half circuit showed the size of each
candidate (tt, same parameters, Q 3.07 before):

| added to the half circuit | f0 | Q |
|---|---|---|
| 0.5 pF more at B (cout or C2) | -1.1 % | -7.1 % |
| 0.25 pF more at A (C3) | -0.2 % | -1.2 % |
| K lower by 1 % | +0.1 % | -4.9 % |
| 0.5 ns more CCCS lag | -2.6 % | -2.2 % |
| 10 ohm more Rin | -1.0 % | -2.4 % |

The sense networks of cmfb hang two 0.25 pF units on each B and one on each A, and the
differential signal sees them against a quiet common node. That fits the first row, so cmfb
is now characterised as a load (0.53 pF and 17 uS at each B, 0.27 pF at each A at tt). The Q
error fell to -1.5 to -5.3 % over the five corners.

**Limits that doubled HD3.** Soft limiters x/(1 + (x/L)^4)^(1/4) on the vtoi's output and on
the CCCS input current, each L from the 10 % compression point of a DC sweep of its block,
took the model's THD at tt from -56.0 to -49.0 dBc (-51.4 dBc with the vtoi's alone, -52.1 dBc
with the CCCS's alone). Their fifth-order terms at full scale add to the third harmonic in
phase with the measured one. The DC sweep also showed that a CCCS half does not compress softly:
it is linear until its signal current reaches its bias current (the vtoi's 100 uA) and then
cuts off on that side only. The model now cuts each half's input current off at that bias
with a knee of 5 % of it, and limits the vtoi's output to its tail current with a
sixteenth-order limiter. Neither moves the THD at full scale and 2 MHz (-56.0 dBc at tt with
and without them).

**Stopband too deep.** With a resistive CCCS input the model put 38.5 dB between DC and
60 MHz at tt, against 29.9 dB on the transistors. Above the band of its regulation the input
turns inductive (92 + j3.6 ohm at 10 MHz, 100 + j47 ohm at 60 MHz, about 125 nH from 30 MHz
up), and the feedthrough of C1 from X to A sets the floor. The input is now rin in series
with lin, read from the imaginary part at 60 MHz. In the linear half circuit that took the
60 MHz attenuation to 31.0 dB, and it raised Q by 4.7 % and lowered f0 by 0.2 %. The full
model at tt then gave f0 0.25 % below the transistors at their vtune, Q 2.74 against 2.73,
31.0 dB against 29.9 dB at 60 MHz, and the same DC gain within 0.01 dB.

**THD above 2 MHz too low.** The model records (Records, section "Model records: largest
input and compression") gave -56.0 dBc at 4 MHz and full scale at tt, where the transistors'
thd bench gives -42.1 dBc, and the gap is 31 dB at 6 MHz and 33 dB at 8 MHz and 0.1 V. One
split was run: the blocks characterised with a 4 MHz tone in place of 2 MHz (outside CI, the
tt parameters of the model bench's run, by a short script). The CCCS's cubic term grew from
-3.0e4 to -1.2e5 per A^2 and the others stayed within 25 %, but the model's THD at 4 MHz moved
only to -57.3 dBc. So each block alone, driven at its nodes' full-scale phasors, does not show
the distortion that the whole filter has above 2 MHz, and it must come from an interaction
that the model leaves out. A second split tested the common-mode holds, whose band ends at
4 MHz: the transistor filter at 4 MHz with ideal holds of 1 S per node at A and B from 9 us
on (`signoff sim records/offcorner.toml thd_4m --corner tt --samples 0` on a copy whose top
level carries them, rcnet, cmfb and cccs extracted) gave -44.2 dBc, against -42.1 dBc with the
real holds. The holds explain 2 dB of the 14.

A third split replaced one block at a time by an ideal one in the transistor filter, at 4 MHz,
full scale and tt (`signoff sim records/offcorner.toml thd_4m --corner tt --samples 0` on
copies whose top level carries the ideal part, the drawn blocks that stay extracted). The model
column is the model of that time with the matching terms set to zero (a short script, outside
CI, with the tt parameters of the model bench):

| transistor filter at 4 MHz, tt | THD, transistors | THD, model with the same terms left out |
|---|---|---|
| as built | -42.1 dBc | |
| vtoi ideal (260.3 uS, its quiescent currents) | -40.5 dBc | |
| CCCS signal path ideal (rin, lin, kgain and tau_k of the model; its bias and common-mode devices kept) | -58.4 dBc | -55.6 dBc |
| X linear: the filter's X nodes see rin and lin, and the CCCS as drawn takes a copy of that current | -47.6 dBc | -53.8 dBc |
| X linear and vtoi ideal | -44.6 dBc | -48.8 dBc |

So the CCCS is the cause, through two terms that the model did not have:

- **Quadrature third order of the mirrors.** The third harmonic of the CCCS tone run's output
  lies nearly in quadrature with its fundamental: -0.05e-3 - 0.56e-3 j of the fundamental at
  2 MHz and -0.35e-3 - 1.90e-3 j at 4 MHz. The model took only the in-phase part, 20 dB below
  the whole. The quadrature part is the mirrors' lag moving with their current, and it grows
  as the derivative of w^3 does: scaled from 2 MHz by frequency and amplitude squared it
  predicts 1.81e-3 at 4 MHz. In the filter with X linear, the CCCS's own term (its output's
  third harmonic less K times its input's) was -2.1e-3 j, as in the block run.
- **Nonlinear input.** With X linear the transistors give -61.1 dBc at 2 MHz and tt against
  -57.3 dBc as built (`signoff sim signoff/biquad.toml thd --corner tt --samples 0` on the
  copy), and each X of the tone run carries -41.5 dB of HD3. The tone run's first 1 us was too
  short to read X: the input's regulation is AC coupled (a pole near 90 kHz), and the tone's
  start left a tail that read as -26 dB of differential HD2 after 1 us and -97 dB after 15 us.

The model now adds d/dt (n2 w^2 + n3 w^3) to the CCCS output, from the quadrature parts
(`measure/harmonics.py`, memory_terms), and e2, e3 to each input's resistance, read against the
input current's phase because the reactance of the input lies beside them. The CCCS tone run
settles for 15 us. Step by step at tt, full scale (the first two model rows from the same
script, the third from the model records):

| THD at tt, full scale | 2 MHz | 4 MHz | 6 MHz | 8 MHz |
|---|---|---|---|---|
| model before | -55.9 dBc | -56.0 dBc | -68.3 dBc | -38.3 dBc |
| with the quadrature terms | -60.3 dBc | -53.8 dBc | -49.6 dBc | -37.1 dBc |
| with the nonlinear input as well | -58.8 dBc | -46.2 dBc | -44.1 dBc | -34.2 dBc |
| transistors | -57.3 dBc | -42.1 dBc | -37.7 dBc | -24.9 dBc |

The quadrature terms alone took the 2 MHz figure 3 dB past the transistors' and ff_cold to
-88.4 dBc against -55.5 dBc, where they cancelled the in-phase terms; with the input terms the
five corners lie within 1.0 to 5.1 dB of the transistors at 2 MHz.

Two parts of the gap above 2 MHz are known and not yet closed. The input's nonlinearity grows
faster than a static term: the third harmonic of X per half, read against the current, is
0.0067 + 0.0050 j of its fundamental at 2 MHz and 0.0143 + 0.0044 j at 4 MHz, where the static
term read at 2 MHz predicts 0.0107, and a derivative term would predict a quadrature part
that grows instead of shrinking. Above 1 MHz the input's AC-coupled regulation holds its
loop gain (the impedance per half falls from 596 ohm at 10 kHz to 92 ohm above 1 MHz), so a
model of that loop would change this little. And with X linear and the vtoi ideal, 4 dB
remain between the transistors and the model (-44.6 against -48.8 dBc), although the
CCCS's own term in that filter equals the block run's. Ideal common-mode holds of 1 S per
node at A and B as well, against the common mode low-passed over 1 us and switched in at 9 us
(the same thd_4m run on a copy), gave -46.3 dBc, so the common-mode ripple that the model
leaves out gives 1.7 dB of the 4, and 2.5 dB are not split further (rcnet and cmfb in the
filter are the candidates left). The item stays on the pending list
with these figures, and the datasheet takes the largest input above 2 MHz from the
transistors.

## Left out

At 10 MHz the model's input reactance is about twice the block's (7.9 against 3.6 ohm),
because lin is read at 60 MHz. The model has no mismatch, so its offset is the systematic one
of the blocks (below 1 uV), and the 3-sigma offset is the transistors'. Node B has no swing
limit of its own.
