Calibration and the comparator's memory
=======================================

The model takes the comparator's threshold at each decision from the decision before it, as the model's threshold search measures it at 0.03 and 0.5 V common mode. calibration_sets missed its limit at the slow and fast corners with 0.333 and 0.606 bit against 0.25 bit, because that search found the threshold after a 0 and after a 1 apart by 0.20 mV (slow) and 0.42 mV (fast) at 0.03 V. The histogram's bins then alternate wide and narrow, and the engine's peak level reads high. That memory came from the testbench, not from the comparator.

Cause
-----

The testbench shared by comparator_delay, comparator_offset and the model's threshold search set the first, opposite decision by pulling a 77-unit bottom plate to ground at 63 ns, 1 to 2 ns after sample fell, while the sampling switch was still turning off. In a trace of that testbench at the fast corner and 0.03 V with a sampled difference of zero (run by hand on the extracted front end, commit 23521cf), the stepped top plate went down to -47 mV, and once it had returned, the held difference before the measured evaluation was +0.217 mV after a negative opposite decision and -0.199 mV after a positive one. The switch, still turning off, had passed charge between its input and the plate, and how much depended on which side was stepped. The 0.416 mV between the two cases is the memory that the search found at that corner.

The same trace on the changed testbench (below, worktree before commit 632bf63) keeps both plates at or above 23.8 mV, and the held difference before the measured evaluation is +0.012 mV after a negative decision and +0.006 mV after a positive one.

The memory is defined here as the threshold after a 0 less the threshold after a 1. Earlier versions of this note gave it the other way round, as 0.42 and 0.20 mV.

Fix
---

The testbench now drives the comparator as a conversion does. The top plates track for 218.75 ns and sample falls on the falling edge of what stands for cycle 3 (220.25 ns from commit 37ecedd, 282.75 ns since the power-up of commit 64152a4 came in front of it). Until commit 37ecedd they tracked for 60 ns only, which the extracted switch did not always need to sample at the slow corner (the note on the held offset at 0.5 V in the comparator decision-time testbench), and every figure of the Results section below was taken with those 60 ns. The residue capacitor of the side that must win the opposite decision rises on the falling edge of cycle 4, 62.5 ns after sample falls, where a conversion switches its first capacitor. The opposite decision is taken while the clock is high in cycle 5, and the capacitor falls back on its falling edge (the higher side falls, as in a conversion) before the measured decision in cycle 6. Every top plate therefore stays at or above the common mode. The residue is what a conversion leaves before a decision near zero at that common mode:

.. list-table::
   :header-rows: 1

   * - Common mode
     - Residue capacitor
     - Step
     - Why
   * - below 0.14 V (0 and 0.03 V)
     - c4, 6 units
     - about 5.5 mV
     - the largest of c1 to c4, which come before the last decisions
   * - 0.14 to 0.39 V (0.25 V)
     - c11, 496 units
     - about 455 mV
     - d10 is taken at about 0.27 V and follows d11, whose residue near d10's threshold is the step of c11
   * - 0.39 V and above (0.5 V)
     - c8, 77 units
     - about 70 mV
     - no decision comes before d11 in a conversion, and 70 mV keeps the opposite decision over 50 mV

Each of comparator_delay, comparator_offset and the model's threshold deck now prints the memory as ``memory_mv``, and the model bench lists it with the thresholds of each common mode.

Results
-------

Thresholds without mismatch on the extracted front end, before the change from the model's threshold deck (``benches.model.offset_deck``, 7 steps over plus and minus 2.5 mV and 5 over plus and minus 0.5 mV, to 39 and 31 uV) at commit 23521cf, and after it from the same deck on the changed testbench (worktree before commit 632bf63). Each deck was run by hand with the corner header that the sign-off command writes, except the slow and fast rows at 0.03 and 0.5 V after the change, which are the decks of the calibration_sets runs below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Common mode
     - Before: after a 0, after a 1, memory
     - After: after a 0, after a 1, memory
   * - typical
     - 0.03 V
     - -0.176, -0.160, -0.016 mV
     - -0.176, -0.191, +0.016 mV
   * - typical
     - 0.25 V
     - -0.176, -0.160, -0.016 mV
     - -0.176, -0.160, -0.016 mV
   * - typical
     - 0.5 V
     - -0.137, -0.121, -0.016 mV
     - -0.137, -0.121, -0.016 mV
   * - slow
     - 0.03 V
     - -0.215, -0.012, -0.203 mV
     - -0.098, -0.113, +0.016 mV
   * - slow
     - 0.25 V
     - -0.137, -0.059, -0.078 mV
     - +1.547, -1.703, +3.25 mV (see below)
   * - slow
     - 0.5 V
     - +0.059, +0.043, +0.016 mV
     - -0.723, -0.738, +0.016 mV
   * - fast
     - 0.03 V
     - -0.449, -0.027, -0.422 mV
     - -0.215, -0.230, +0.016 mV
   * - fast
     - 0.25 V
     - -0.215, -0.199, -0.016 mV
     - -0.254, -0.207, -0.047 mV
   * - fast
     - 0.5 V
     - -0.215, -0.199, -0.016 mV
     - -0.215, -0.199, -0.016 mV

At 0.03 and 0.5 V the memory is now within one step of the search at every corner. At 0.25 V and the slow corner the model's deck stops, because the threshold after a 1 lies outside its second window, and the figures there come from a nine-step search over plus and minus 8 mV (to 31 uV) on the same testbench, run by hand. That memory belongs to the comparator and is described in the note on the comparator's memory after a decision on a large residue. The model uses the thresholds at 0.03 and 0.5 V only.

With the new thresholds, calibration_sets gives 0.181 bit at the slow corner (``signoff sim signoff/ikabin.toml calibration_sets --corner slow``, worst set 4) and 0.347 bit at the fast corner (the same at ``--corner fast``, worst set 18), both on the extracted front end, worktree before commit 632bf63, against 0.333 and 0.606 bit before. The slow corner now meets 0.25 bit. The typical corner gives 0.122 bit (the same at ``--corner typical``, worst set 1) against 0.159 bit in the ``.ci/run`` of commit 0e114d8.

The fast corner still missed then. Its thresholds carried no memory, so the remaining gap did not come from the comparator. In the parameter file of that fast run the step of c1 moves from 0.832 to 0.787 mV on side p over the six levels, while side n moves the other way, against 0.918 to 0.927 mV at the slow corner. A step that depends on the input in opposite directions on the two halves points at leakage through the off sampling switch during the decisions, which the split switch below removed.

After the longer tracking
-------------------------

``signoff sim signoff/ikabin.toml model --corner fast`` at commit 644073d, with 218.75 ns of tracking and the threshold search that tries an untested bound (the note on the threshold search of the decision-time testbench at the fast corner), gives these thresholds on the extracted front end:

.. list-table::
   :header-rows: 1

   * - Common mode
     - After a 0
     - After a 1
     - Memory
   * - 0.03 V
     - -0.254 mV
     - -0.238 mV
     - -0.016 mV
   * - 0.5 V
     - -0.254 mV
     - -0.207 mV
     - -0.047 mV

The memory stays within two steps of the search (31 uV each), against +0.016 mV at both common modes with 60 ns of tracking. The same run gives an agreement of 0.000 LSB and a model SNDR of 59.06 dB, and the same command at commit 1b48498, whose searches differ only in how they stop on a failed level, gives the same figures. The typical and slow corners of the model bench and calibration_sets were not run again after the change.

Calibration on the mended switch and testbench
----------------------------------------------

calibration_sets was run again after each change that the runs above pointed at. Every figure is the worst gap of the 20 sets, on the extracted front end.

.. list-table::
   :header-rows: 1

   * - Change
     - Run
     - typical
     - slow
     - fast
   * - testbench of a conversion's residue and timing, single switch
     - ``signoff sim``, worktree before commit 632bf63
     - 0.122
     - 0.181
     - 0.347
   * - split switch whose middle joins the well in hold
     - ``signoff sim ... --corner fast`` on commit a87935b
     -
     -
     - 0.265
   * - latch sources joined in reset, 218.75 ns of tracking, power-up start with ``uic``
     - ``.ci/run`` of commit ee0a191
     - 0.162
     - 0.222
     - 0.233
   * - forced time points at regeneration and power-up
     - ``.ci/run`` of commit a4eb468
     - 0.162
     - 0.219
     - 0.229

At the fast corner the split switch took the steps' spread over the levels from 5.6% to 1.2% (c1, side p) and the gap from 0.347 to 0.265 bit. In that run the worst set kept a gap of 0.201 bit with the comparator's noise set to zero in the model, and 0.198 bit with it at 0.8 times its value (runs by hand of the same parameters through the model and the numpy reference), so what remained there was the engine's estimate from the histogram rather than the comparator. The runs of commit ee0a191 met 0.25 bit at every corner, with 0.017 bit to spare at the fast corner.

Engine variants
---------------

Over twenty variants of the engine's peak level, phase one and ends were tried in the numpy reference on the parameter files that still carried the testbench's memory. They are recorded in the version of this note at commit 23521cf. Their figures rest on a memory that the comparator does not have, and none was taken into the engine.

True weights and the drift
--------------------------

When ck switches, the other half's top plate rises by its drift, so the differential change that the decision dk weighs is the step plus the other half's drift, up to 4% of the step of c1. calibration_sets counts the drift in the true weights.
