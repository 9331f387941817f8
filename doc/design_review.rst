Design review findings
======================

The plan of skbiquad was reviewed before design by reviewers who had no part in it, working
from the requirements and the plan alone. A second review of the plan added two more cases
(R8 and R9). Each row gives the failing case, its severity, what was done about it and the
test or run that now covers it. Figures quoted in the last column come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At full scale the B node swings three times the output, so R2 runs out of overdrive
       on the negative peaks, and the common mode of node A is free to move at twice the
       signal frequency. Both give HD3 far above -50 dBc.
     - serious
     - DC gain set near -8 dB (the first cut has -8 to -13 dB over the corners); cmfb holds
       the common mode of both A and B. Not closed: the loops have no gain left at 4 MHz, and
       at ff_cold the tuned overdrive is about 0.33 V against 0.18 V of B swing. The first
       cut gives -18 dBc there and -35 dBc at tt. See the linearity note in the design notes.
       Closed since by the gate bootstrap and the common-mode holds of the second round: the
       sign-off inside .ci/run on commit "startup bench: dead-circuit line at half of this
       revision's 2.4 mA" (rcnet, cmfb and cccs extracted) gives -52.2 dBc at ss_cold, the
       worst corner.
     - thd row at every corner (met); first-cut thd run at ff_cold in the records
   * - R2
     - With the resistor wells at vdd the tuning cannot reach 10 MHz at ss_hot.
     - serious
     - Wells on vwell, 0.3 V above agnd. That alone was not enough in this kit, so the
       resistor units were widened from W/L 120 to 168. Reach at ss_hot was 10.9 MHz on the
       first cut, and is 10.5 MHz with the drawn blocks extracted (sign-off inside .ci/run,
       commit named under R1), with vtune 0.05 V above vss when tuned.
     - f0 and vtune_headroom rows; tune bench figure reach_mhz; first-cut tune run at ss_hot
       in the records
   * - R3
     - A search that starts at vtune = agnd leaves the resistors off, finds no -90 degree
       crossing, or reads a rising crossing as a high f0.
     - serious
     - A search over vss to agnd - 0.3 V (bisection in 14 steps at first, now regula falsi
       with the Illinois step to 0.05 %), falling crossings only, no crossing read as f0 too
       low, f0 printed alone when the search ends outside 1 %. The upper part
       of that range still turns the resistors off in this kit, so rcnet carries 250 kohm DC
       keepers that hold A and B when they are off.
     - tests/test_measure_tuning.py and tests/test_measure_response.py (no crossing, rising
       crossing only, direction of the decisions)
   * - R4
     - The offset budget does not close with 100 uA mirrors sized for speed.
     - serious
     - Mirrors sized by area for matching (40 um2 per input device, pMOS and nMOS) and drawn
       as unit instances, one vtoi tail with split degeneration, and a single common-mode
       return driver. The first cut gives 11.3 mV at 3 sigma (ss_cold) against 6 mV; the
       mirrors give most of it. After three recorded attempts (design note on the offset of
       the CCCS mirrors) the sign-off inside .ci/run gave 8.5 mV at ss_hot, extracted.
       Closed since by degenerated mirror units (finding 22 below and the same design note)
       and small split cascodes (design note on the common-mode holds): 4.66 mV at ff_hot,
       extracted, 30 samples, in the sign-off inside .ci/run on commit "cccs: split cascodes
       Mcmc1, Mcmc2 at 6u/2.83u".
     - offset row, 30 samples at every corner
   * - R5
     - Q and a model's f0 that ignore Rin, the node capacitance and the CCCS lag are wrong by
       several percent.
     - serious
     - Q is taken from the transistor filter by a pole fit, at every corner with mismatch;
       C1 was re-centred on the real CCCS (32 units against 28 for C3 on the first cut; 95
       against 85 units of 0.25 pF since the gate bootstrap). The model is built on the exact
       network with the measured Rin (with its inductance at 60 MHz), CCCS lag, output and
       sense-network capacitance: its f0 is within 0.41 % of the transistors' at the five
       corners and its Q within 2 % (design note on the behavioural model).
     - q row (3 sigma, 5 corners); model_f0 row, met
   * - R6
     - Start-up, power and loop benches can pass a dead or inverted circuit.
     - serious
     - power and startup print only with at least half the design current and the network
       common mode within 15 mV; pm_deg only for a loop with DC gain above 1 and the sign of
       negative feedback. The design current was 1.6 mA on the first cut. Once the holds drew
       1.07 mA from iref on their own, a dead bias core passed that line, so it is now half of
       2.4 mA (design note on the bias start-up).
     - planted faults cmfb_swapped_inputs (must fail cmfb_phase_margin) and bias_no_startup
       (must fail startup)
   * - R7
     - A full-scale tone near f0 overloads the CCCS input and node B.
     - moderate
     - The datasheet is to state the largest input against frequency, from a make target
       that records compression at 8 MHz.
     - make compression-transistors, run once at tt with the drawn blocks extracted, gives
       1.1 dB of compression and -25 dBc of HD3 at full scale and 8 MHz. The datasheet states
       the largest input against frequency: from make model-records up to 2 MHz (492 mV at
       tt), and from transistor runs above, where the model's THD is 4 to 9 dB too low
       (0.19 V at 4 MHz, 0.15 V at 6 MHz, 0.10 V at 8 MHz, tt, estimated).
   * - R8
     - Matched common-mode injectors at A1 and A2 add their mismatch to the offset, at
       1/(K G_m), with no budget line, and their size fights the loop's speed.
     - serious
     - The case held: a 16-seed dc run with two matched 50 uA injector pairs, and mismatch
       in them alone, gave 0.61 mV of offset sigma. Both R1 now return to one node, ar, driven
       by one sink and source in cmfb, so there is nothing to match. A 210 ohm resistor ties
       ar to agnd at DC.
     - offset row; the dc bench reports the network common mode
   * - R9
     - With the CCCS lag the frequency of -90 degrees is not the pole frequency, so a search
       on the crossing tunes the filter about 2 % off.
     - serious
     - The search decides on the complex pole pair of a rational fit to the AC response, and
       Q is that pair's Q. The crossing is still printed as f90_mhz. At tt the pair sits at
       10.00 MHz when the crossing is at 9.76 MHz, so the case held.
     - tests/test_measure_response.py (third-order case from the review); tune bench prints
       f0_mhz and f90_mhz

Second round: the linearity revision
------------------------------------

The first cut was reviewed against the requirements and the plan, with runs made outside CI
on its netlists (findings 8 to 18 of the design review of the architecture). Each row gives
what was done and the row or run that now covers it. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 8
     - Both common-mode loops cross unity near 1 MHz, so the 4 MHz common-mode current of
       the resistors moves B by 33 mV and A by 4 mV at ff_cold (THD -21 dBc).
     - serious
     - Proportional-integral loops whose proportional part holds each node up to 4 MHz;
       the B loop crosses unity near 30 MHz. Suppression at least 20.3 dB from 0.1 to
       4 MHz at every corner and both ends of vtune.
     - rows suppression_a and suppression_b (cmfb bench); thd row
   * - 9
     - The B detector rectifies the swing of B, so the sinks cut off on the peaks.
     - serious
     - Each node pair is averaged by equal resistors and capacitors into one pMOS pair, so
       the detector sees only the mean. The mean shift of B at full scale is -0.5 mV at
       ff_cold.
     - rows shift_a and shift_b (thd bench)
   * - 10
     - With A and B held, ar, vtune and vwell still move at 4 MHz.
     - serious
     - Bootstrapped gate lines (one per resistor unit and side, 1 Mohm rhigh from vtune);
       vwell decoupled at the devices; ar held by the A loop.
     - thd row; the ripple terms of the HD3 budget by part in the datasheet
   * - 11
     - R2 runs short of overdrive at ff_cold.
     - serious
     - Gate bootstrap first. The reserves (agnd at 0.6 vdd, rho = 1) were not needed.
     - thd row at ff_cold (-53.7 dBc); the resistor line of the HD3 budget by part
   * - 12
     - The THD window starts inside the start-up.
     - moderate
     - The tone starts at 8 us and the harmonics are read over 8 periods from 10 us, the
       start-up limit.
     - thd bench
   * - 13
     - Unpinned packages, and a system Python that refuses pip.
     - moderate
     - Pinned versions in requirements.txt, installed into a virtual environment of the
       project's own by make and by CI.
     - .ci/run on a clean clone with an empty HOME
   * - 14
     - The HD3 budget by part did not add up, and vtoi was near -52 dBc.
     - serious
     - The budget is filled from short runs at ff_cold, one part at a time, with the run
       behind each line.
     - the HD3 table by part in the datasheet; thd row
   * - 15
     - A common-mode loop cannot hold B on its own while the source is uncut.
     - serious
     - The source is cut first by the gate bootstrap, then A and B are held together.
     - thd row; rows suppression_a and suppression_b
   * - 16
     - A fast path without DC feedback rails, and the handover leaves a dip.
     - serious
     - No fast path of its own: each loop is one amplifier with a proportional-integral
       output network, so every amplifier has a DC operating point through its own loop
       and there is no handover. THD at 0.25, 0.5 and 1 MHz at ff_cold is -50.3, -57.3
       and -65.0 dBc.
     - cmfb bench at both vtune ends; network_cm row over 30 samples; make thd-tones, in
       the records
   * - 17
     - The offset does not split as budgeted, and the budget does not close.
     - serious
     - Breakdown device by device with the no-mismatch offset first, then the levers in
       the plan's order. See the offset notes.
     - offset row, 30 samples at every corner; the breakdown in the datasheet
   * - 18
     - agnd at 0.6 vdd buys less overdrive than counted, and B has less room upward.
     - moderate
     - The reserve was not used, so agnd stays at vdd/2.
     - tune at ss_hot; thd at ff_cold

Third round: the changed plan
-----------------------------

The changes to the plan for the linearity revision (the page "Changes to the plan in the
linearity revision") were
reviewed after they had been built, by a reviewer who had no part in them and read only the
requirements, the plan and that page. The reviewer ran nothing, so the figures in the second
column are the reviewer's estimates from the ideal network. The last column gives the run or
row that answers each case on the design itself (schematic unless stated).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Answer
     - Covered by
   * - F1
     - A gain of 10 at 4 MHz and a crossover near 30 MHz cannot both hold with one pole in
       the B loop; an estimated 33 to 40 degrees of margin, worse with the resistors off.
     - serious
     - The loop has a second pole near 8.5 MHz in its own output network (Rzb and Ccb),
       whose zero restores the phase below the crossover, and C2 returns to vss through Rd,
       so the common mode of B keeps a zero near the crossover at every vtune. By double
       injection at vss, the tuned vtune, agnd - 1.0 V and agnd - 0.3 V the margin is 74.8
       to 97.3 degrees over the corners, with crossovers of 37 to 81 MHz (extracted). A
       series source alone had read 8 to 12 degrees high and missed the top of vtune, where
       the margin fell to 41.8 degrees before Rd. A common-mode step at the high-resistance
       end was not run.
     - cmfb_phase_margin and hold_phase_margin_b rows; the design note on the common-mode
       holds
   * - F2
     - The two cascodes that split the B sink put their threshold mismatch into B1 and B2 as
       differential current (estimated 1.1 mV sigma).
     - serious
     - Measured at 0.36 mV of offset sigma (1.5 % of the variance) in the breakdown by
       part; the mirrors of the CCCS dominate.
     - offset row; the offset breakdown by part
   * - F3
     - The form of the sense network is not stated; a capacitor to ground would put a pole
       at 5.6 MHz in the loop.
     - moderate
     - Each sense capacitor sits across its rhigh resistor, from the node to the sense
       point, with two units so the pair's gate is small against it. Q is taken from the
       whole filter.
     - q row, 30 samples at every corner; cmfb bench
   * - F4
     - The bootstrap corner is near 230 kHz, so tones whose second harmonic falls near it
       lose the bootstrap.
     - moderate
     - Confirmed: -47.7 dBc at 0.1 MHz and -50.3 dBc at 0.25 MHz at ff_cold, against
       -53.7 dBc at 2 MHz. The specification's row is at 2 MHz and met. Not fixed, because a
       longer bootstrap time constant would exceed the 2 us that start-up allows; the
       datasheet states the lower tones.
     - make thd-tones, in the records
   * - F5
     - The startup bench does not see the gate lines settle.
     - moderate
     - Not changed. The main bench tunes the filter from power-up and reads its 1 MHz and
       60 MHz tones from 10 us, so a gate line far from its level then would show there, but
       no run has tested that case. A start-up check on the gate lines is not built.
     - main row at every corner (indirect)
   * - F6
     - Q centring is not stated, and the bootstrap moved Q by 17 % at ff_cold.
     - moderate
     - C1, C2 and C3 were re-centred with the bootstrap in place.
     - q and q_sensitivity rows at every corner
   * - F7
     - The split cascodes are a weak, noisy and nonlinear load on B.
     - moderate
     - Their effects are inside the filter figures.
     - q, thd and snr rows
   * - F8
     - The A loop and the cmfb bench's breaks are not specified.
     - moderate
     - The bench breaks the B loop at the sink gate and the A loop at the return driver,
       each with the other loop closed. By double injection the A loop has 81.4 to 111.4
       degrees of margin over the corners and the tuning range (extracted).
     - hold_phase_margin_a row; suppression_a row
   * - F9
     - At the low-resistance end of vtune the suppression falls to an estimated 11 dB.
     - minor
     - Not seen: the smallest suppression over both ends and every corner is 20.3 dB (B,
       ss_hot, vtune at vss).
     - suppression_a and suppression_b rows
   * - F10
     - The THD margin and whether it holds extracted are not given.
     - minor
     - The thd row is judged with rcnet extracted in the CI run, and the stretch row is
       printed as unmet.
     - thd and thd_stretch rows
   * - F11
     - The 600 uA tail takes much of the power lever, and the pair's headroom at 3.0 V is
       not shown.
     - minor
     - Power is 7.9 mW at tt. The loops work at ss_cold and ss_hot at 3.0 V.
     - power row; cmfb bench at ss_cold and ss_hot

Fourth round: degenerated mirrors and CI time
---------------------------------------------

The plan was revised for degenerated CCCS mirrors, a faster sign-off and an on-chip tuning
loop, and reviewed again by a reviewer who had no part in it and ran nothing (findings 19 to
30 of the design review of the architecture). The rows below are the findings that the
degenerated mirrors and the CI time answer; the others belong to the tuning loop and the
remaining layouts, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 22
     - Wider resistor units and a lower vwell cannot buy back the stopband that degeneration
       costs, and half-area mirror units hand the offset back.
     - serious
     - Confirmed on a trial with 6 kohm (stopband 25.8 dB at ss_hot against 28.4 dB). A split
       by part put the loss in the pMOS diode node, whose gate-to-well capacitance and body
       effect degeneration multiplies: the pMOS units now sit in wells tied to their own
       sources, and the copy units carry a bypass capacitor whose zero cancels the diode
       node's pole. R_s and the unit size come from one recorded sweep (make
       degeneration-sweep). Stopband 30.9 dB and reach 10.67 MHz at ss_hot, extracted.
     - stopband and offset rows at every corner, extracted; the sweep in the design note on
       the offset of the CCCS mirrors
   * - 28
     - The degeneration drop takes headroom from Mi, and moving vcp cuts B's room above agnd.
     - moderate
     - The drop comes out of Mi, whose Vds at ss_cold falls from 0.56 to 0.47 V (Vdsat
       0.12 V) at 10 kohm. The wider units need 0.18 V less Vsg, so B keeps 0.69 V of room
       above agnd at ss_cold. The drop's swing with signal needs 0.15 V more on the cascode
       gates (design note on THD of the degenerated mirrors). Below agnd the split cascodes
       now set B's room, 0.52 V at ss_cold, since they were made small at low W/L for the
       B hold's margin and the offset (design note on the common-mode holds).
     - thd row at every corner; the operating points in the offset design note
   * - 29
     - The secant search alone does not bring the sign-off within its CPU budget.
     - moderate
     - Regula falsi with the Illinois step in place of the bisection, the search's sweeps
       narrowed, the transients' windows moved to the start-up limit, and the faults on the
       shortest bench that shows them. The whole .ci/run is timed in the README.
     - tests/test_measure_tuning.py; .ci/run timed on a clean clone
