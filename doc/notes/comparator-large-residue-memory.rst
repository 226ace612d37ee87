Comparator memory after a decision on a large residue
=====================================================

With the comparator testbench set up as a conversion (the note on calibration and the comparator's memory), the decision at 0.25 V common mode follows one on the residue of c11, 496 units or about 455 mV, because that is the decision d11 that comes before d10 in a conversion. At the slow corner comparator_delay then gives a wrong decision at both polarities, counted as the whole window of 29.86 ns against the limit of 10 ns (``signoff sim signoff/ikabin.toml comparator_delay --corner slow``, extracted front end, worktree before commit e48055e). The other corners decide right there, in 3.03 ns (typical) and 2.34 ns (fast) at 0.25 V (the same command at ``--corner typical`` and ``--corner fast``, commit e48055e).

Measured threshold
------------------

A nine-step search over plus and minus 8 mV on the same testbench, run by hand with ngspice at the slow corner on the extracted front end (worktree before commit 632bf63), gives the thresholds below, to 31 uV.

.. list-table::
   :header-rows: 1

   * - Common mode and residue
     - After a 0
     - After a 1
     - Memory
   * - 0.25 V, c11 (455 mV)
     - +1.547 mV
     - -1.703 mV
     - 3.25 mV
   * - 0.5 V, c11 (455 mV)
     - +1.016 mV
     - -2.391 mV
     - 3.41 mV
   * - 0.25 V, c10 (245 mV)
     - -0.078 mV
     - -0.109 mV
     - 0.031 mV

The same search at 0.25 V with c11 gives a memory of -0.031 mV at the typical and at the fast corner. The top plates are not the cause: at 215 ns, just before the measured evaluation that followed a negative decision, the held difference is 1.025 mV for a sampled 1 mV.

Cause
-----

With a residue of 455 mV the input device of the losing side stays off, so that side of the first stage does not rise during the evaluation (3.9 mV against 0.24 V on the other side, 3.5 ns into the reset), and the latch device that it drives (M10 for first_n, M11 for first_p) stays off. Its latch source node (source_p or source_n) is then not discharged, while the other one is pulled to ground and has to recover through M12 or M13 during the reset. At the slow corner, -40 C and 1.08 V, that recovery is slow. In a run by hand of the schematic front end at 0.25 V (worktree before commit 632bf63), the two source nodes sit at 0.786 and 0.650 V at the start of the next evaluation, 31 ns later, swapped with the sign of the previous decision. With a 245 mV residue both halves of the first stage rise, both source nodes discharge and they recover to 0.649 V alike.

In a conversion the error lies at d10 after d11 (and wherever a residue of several hundred millivolts comes before a decision near its threshold), where the redundancy of the DAC leaves about 40 units (37 mV) of margin, so the codes are not expected to suffer. The decision-time row, however, measures at 1 mV, within the memory.

Fix
---

Two PMOS devices, M23 and M24 (0.5 x 0.13 um each), now join source_p and source_n in series through a middle node (source_mid) while compclk is low. Their gates are on the clock and their wells on vdd. A PMOS suits the job because both nodes end the reset near 0.65 V at the slow corner, where it still has about 0.65 V of gate drive and an NMOS on reset_gate would have little. In trials by hand with ngspice on the comparator_delay deck and the extracted front end of commit a87935b, with the devices and 3 fF of estimated wiring on each node added to its netlist (slow corner, 0.25 V, after a positive decision), two NMOS halves on reset_gate left 0.6 mV between the nodes at the start of the measured evaluation, while the two PMOS halves and a full transmission gate both left less than 0.1 mV. The PMOS halves were taken, as they need no route to reset_gate in the layout.

The two halves are mirror images about the comparator's axis, in the gap of the PMOS row between M2 or M4 and M14 or M15, and share one well with their neighbours. Each latch source rises on Metal3 from its own track below the NMOS row to its own half, and the two halves meet on Metal3 across the axis above the input pair. The added wiring raises source_p and source_n from 3.5 to 6.3 fF each, and the front end's wiring from 720.9 to 728.6 fF.

Results after the fix
---------------------

The figures below come from the extracted front end, with the other blocks from their schematics. Before is the worktree at commit a87935b and after is commit f47a11e.

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
   * - comparator_delay, slow, 0 / 0.25 / 0.5 V (ns)
     - 3.98 / 29.86 (wrong) / 29.86 (wrong)
     - 3.99 / 4.58 / 29.86 (wrong)
   * - memory_mv of comparator_delay, slow, 0.25 V
     - not searched (wrong decision)
     - 0 (to 0.25 mV)
   * - comparator_delay, typical, 0 / 0.25 / 0.5 V (ns)
     - 2.76 / 3.02 / 3.96
     - 2.80 / 3.06 / 4.00
   * - comparator_delay, fast, 0 / 0.25 / 0.5 V (ns)
     - 2.21 / 2.33 / 2.73
     - 2.23 / 2.35 / 2.76
   * - threshold after a 0 and after a 1, slow, 0.25 V, c11
     - +1.484 and -1.672 mV, memory 3.16 mV
     - -0.109 and -0.109 mV, memory 0 (to 31 uV)

The first four rows come from ``signoff sim signoff/ikabin.toml comparator_delay --corner slow`` and the same at ``--corner typical`` and ``--corner fast``. The typical corner prints a memory of 0 at all three common modes before and after. At the fast corner the deck gives no row value at 0 and 0.25 V before and after, because of its threshold search (the note on the threshold search of the decision-time testbench at the fast corner), and prints a memory of 0 at 0.5 V. The last row comes from the same deck run by hand with ngspice on the netlists of those runs, with both searches over plus and minus 8 mV in 9 steps (to 31 uV) and the check of the decisions at 1 mV skipped.

The wrong decision at 0.5 V that remained is not a memory. Both polarities there saw the same shift of the held difference, because the extracted switches boosted too late to sample the plates within the 59 ns of tracking of the testbench. It is described in the note on the held offset at 0.5 V in the comparator decision-time testbench, and the testbench was fixed at commit 37ecedd to track for 218.75 ns as a conversion does.

With that testbench, ``signoff sim signoff/ikabin.toml comparator_delay --corner slow`` at commit 644073d gives 4.00, 4.59 and 8.47 ns at 0, 0.25 and 0.5 V on the extracted front end, every decision right, and a memory of 0 (to 0.25 mV) at each common mode, the 0.25 V one after the residue of c11.
