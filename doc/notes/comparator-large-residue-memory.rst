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

Status
------

Not fixed. The comparator schematic and layout were left as they are. A fix would keep both latch source nodes at the same level during the reset, for example by a reset device between them or to a fixed level, and would then be checked on comparator_delay at the slow corner at 0.25 V.
