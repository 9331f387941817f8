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
     - thd row at every corner (pending); first-cut thd run at ff_cold in the records
   * - R2
     - With the resistor wells at vdd the tuning cannot reach 10 MHz at ss_hot.
     - serious
     - Wells on vwell, 0.3 V above agnd. That alone was not enough in this kit, so the
       resistor units were widened from W/L 120 to 168. Reach at ss_hot is now 10.9 MHz.
     - f0 and vtune_headroom rows; tune bench figure reach_mhz; first-cut tune run at ss_hot
       in the records
   * - R3
     - A search that starts at vtune = agnd leaves the resistors off, finds no -90 degree
       crossing, or reads a rising crossing as a high f0.
     - serious
     - Bisection over vss to agnd - 0.3 V in 14 steps, falling crossings only, no crossing
       read as f0 too low, f0 printed alone when the search ends outside 1 %. The upper part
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
       mirrors give most of it, and the offset row stays pending.
     - offset row, 30 samples at every corner
   * - R5
     - Q and a model's f0 that ignore Rin, the node capacitance and the CCCS lag are wrong by
       several percent.
     - serious
     - Q is taken from the transistor filter by a pole fit, at every corner with mismatch;
       C1 was re-centred on the real CCCS (32 units against 28 for C3). The model is not
       built yet.
     - q row (3 sigma, 5 corners); model_f0 row (pending, model not built)
   * - R6
     - Start-up, power and loop benches can pass a dead or inverted circuit.
     - serious
     - power and startup print only with at least half the 1.6 mA design current and the
       network common mode within 15 mV; pm_deg only for a loop with DC gain above 1 and the
       sign of negative feedback.
     - planted faults cmfb_swapped_inputs (must fail cmfb_phase_margin) and bias_no_startup
       (must fail startup)
   * - R7
     - A full-scale tone near f0 overloads the CCCS input and node B.
     - moderate
     - The datasheet is to state the largest input against frequency, from a make target
       that records compression at 8 MHz.
     - not built yet; on the pending list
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
