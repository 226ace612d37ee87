Held offset of the top plates at 0.5 V in the decision-time testbench
=====================================================================

comparator_delay at the slow corner decided wrong at 0.5 V common mode with a negative overdrive on the extracted front end, counted as the whole window of 29.86 ns against the limit of 10 ns. The positive overdrive decided in 8.18 ns. This was found with ``signoff sim signoff/ikabin.toml comparator_delay --corner slow`` at commit a87935b, and it stays after the latch sources were joined in reset (8.23 ns and 29.86 ns at commit f47a11e). The schematic front end decides right at 0.5 V, in 5.67 ns at both polarities (the same command with ``--schematic``, commit a87935b).

Cause
-----

The wrong decision is not a memory of the previous decision. The top plates of the extracted front end were never sampled in this run. In a run by hand of the same deck at the slow corner and 0.5 V (extracted front end, commit a87935b), the gates of the NMOS halves of both switches stay near 0.84 V until 52 ns, below vdd and far below the input plus vdd that the bootstrap should give. The middles of the halves stay at 0.43 to 0.45 V, so the halves stay off. The top plates keep the levels of the deck's operating point, where the 1 G resistors meet the leakage of the switches, 3.9 mV (topp) and 2.5 mV (topn) above their inputs, and no current flows in the 50 ohm source resistors. The held difference is therefore 1.43 mV above the sampled one at both polarities, and still 1.26 to 1.29 mV above it just before the measured evaluation at 217 ns. A sampled -1 mV then reaches the comparator as about +0.3 mV. On the schematic front end the plates lie within 0.12 mV of their inputs in the same run.

The boost comes too late. The testbench holds sample high from 2 to 61 ns, 59 ns against about 219 ns in a conversion (from the start of cycle 0 to the falling edge of cycle 3). In the same runs the switch's timer ends the direct-path phase and starts the boost at 52 ns on the extracted front end, against 32 ns on the schematic. The extracted switch then has under 10 ns left, its gate reaches only 0.99 V and its isolated well 0.17 V by 60 ns, and sample falls before the plates have moved from the operating point. Before the boost only the direct-path PMOS conducts, which at 0.5 V and -40 C is far below its threshold. The schematic passes only because its operating point already puts the plates within 0.12 mV of their inputs.

The fault therefore lies in the tracking time of the testbench, which is shorter than a conversion's, together with the slower timer of the extracted switch, and not in the comparator.

Fix
---

The testbench now tracks for as long as a conversion does. Sample is high for 218.75 ns, from 1.5 ns (the start of cycle 0) to 220.25 ns (the falling edge of cycle 3), and the residue step, the opposite decision, the step's return, the measured decision and every measurement time moved 158.75 ns later with it, in comparator_delay, comparator_offset and the model's threshold deck (commit 37ecedd). The comparator was not changed. A power-up of 20 ns and one cycle of hold now come before the tracking (commit 64152a4), which moves every time 62.5 ns later.

Before the change, a trial by hand showed the effect. The decisions of the comparator_delay deck at the slow corner were run with ngspice on the netlists of the sign-off runs above, with sample high for 219 ns and every later edge and measurement moved 160 ns later, and without the threshold search.

.. list-table::
   :header-rows: 1

   * - Front end
     - 0 V
     - 0.25 V
     - 0.5 V
   * - commit a87935b
     - not run
     - 29.86 ns (wrong)
     - 8.42 ns
   * - commit f47a11e
     - 3.99 ns
     - 4.59 ns
     - 8.48 ns

With the longer tracking the 0.5 V decision is right at both polarities, and the wrong decision at 0.25 V before commit f47a11e stays, since that one is the comparator's memory.

Results after the fix
---------------------

``signoff sim signoff/ikabin.toml comparator_delay --corner slow`` at commit 644073d, extracted front end, gives the decision times below. Every decision is right, and the threshold search prints a memory of 0 (to 0.25 mV) at each common mode.

.. list-table::
   :header-rows: 1

   * - Common mode
     - Positive overdrive
     - Negative overdrive
   * - 0 V
     - 3.91 ns
     - 4.00 ns
   * - 0.25 V
     - 4.52 ns
     - 4.59 ns
   * - 0.5 V
     - 8.42 ns
     - 8.47 ns

The 0.5 V row is the slowest, at 8.47 ns against the limit of 10 ns.
