Converter simulation time
=========================

The CPU time of the whole-converter benches and of comparator_offset was measured on the decks that ``signoff sim`` writes for commit 6527cdf, with the extracted front end at the typical corner. The slow and fast converter decks are the typical one with the corner lines that signoff writes for those corners. Each deck was copied and run by hand with ngspice 45 on one thread, two runs at a time, on 2026-12-21 between 07:40 and 08:30 UTC. The converter deck is dc_linearity cut to its first two conversions (``tran 10n 2.2u``), and the offset deck is one mismatch sample (seed 2, vcm 0.25 V) with its whole nine-step search. Each copy ends with ``rusage all``, and one converter run was sampled with Linux perf at 250 Hz.

Other simulations shared the machine, so five runs of exactly the same converter work took 106 to 119 CPU seconds, and two offset decks run side by side differed by 30% in CPU time per Newton iteration. The number of Newton iterations does not depend on the load, and the CPU time per iteration is fixed by the devices, so every change below is judged by its iterations first and by its CPU time second. No converter run stopped with "Timestep too small", and two offset runs did (see below).

A change was counted as keeping the circuit's behaviour when every decision of every conversion stayed the same. The reconstructed code depends on the decisions alone, so the unrounded codes then move by exactly 0 LSB.

Where a converter run spends its time
-------------------------------------

.. list-table::
   :header-rows: 1

   * - Part
     - Two conversions, typical
   * - CPU time
     - 118.6 s
   * - device evaluation (load)
     - 107.6 s, 90% of the 120.2 s of analysis
   * - matrix factor and solve (SPARSE 1.3, 1069 equations, 5681 non-zeros, 421 fill-ins)
     - 5.4 s and 1.5 s
   * - truncation-error checks
     - 2.5 s
   * - the rest of the analysis (breakpoints, XSPICE events, output)
     - 3.2 s
   * - time points
     - 9000, of which 2326 rejected
   * - Newton iterations
     - 34876, 3.9 a time point
   * - Icarus thread of d_cosim
     - 0.34 s

In the perf samples the compiled PSP model (psp103.osdi) holds 61.0% of the CPU time and the math library's pow, log and exp another 18.4%, which perf could not assign to a caller. ngspice itself holds 17.3%, and Icarus and the digital code models 0.1%. Each of the 265 PSP transistors costs about 11 us a Newton iteration (from the first trial below), which accounts for nearly the whole load time. They are 109 in the front end, 112 in the kit standard cells of the logic boundary (88 of them in the 22 switch-word buffers) and 44 in the two drivers. The runs at the slow and fast corners took 35199 and 34843 iterations (100.0 and 103.5 CPU s), so the corners cost about the same.

Copies of the deck with one part changed show what each part costs. They are trials, not proposals.

.. list-table::
   :header-rows: 1

   * - Copy
     - CPU s
     - Newton iterations
     - Result
   * - switch-word buffers replaced by wires
     - 73.9
     - 34573
     - 1.90 ms an iteration against 2.73 to 3.09 ms, so these 88 transistors cost a third of the run although each switches once a conversion
   * - extracted capacitors of the front end left out
     - 115.6
     - 35081
     - no change beyond the spread (the decisions change, by up to 2.39 LSB)
   * - cap_cmim without its 55 mohm series resistor
     - 122.8
     - 34832
     - no change in load time. The matrix ordering got 2322 fill-ins instead of 421.

During a conversion each 62.5 ns clock cycle takes about 220 accepted time points, and a tracking cycle 60 to 75. Of these, 62% fall within 2.5 ns after a clock edge, and the median step is 47 ps. The maximum step (10 ns, set by the tran command's step) limits 11 of the 6674 accepted steps. The first conversion after power-up costs as much as the second (3342 and 3373 points).

Changes tried on the converter deck
-----------------------------------

.. list-table::
   :header-rows: 1

   * - Change
     - CPU s
     - Newton iterations
     - Decisions
   * - none
     - 118.6
     - 34876
     -
   * - ``.options klu``, beside the options of the configuration
     - 122.4
     - 35080
     - same
   * - ``.options itl4=30``
     - 106.1
     - 34876
     - same, the identical run
   * - ``esave none``
     - 108.3
     - 34876
     - same, the identical run
   * - the 36 zero-valued extracted capacitors left out
     - 112.0
     - 34850
     - same
   * - XSPICE output bridges with 1 ns edges instead of 0.2 ns
     - 118.8
     - 35939
     - same, but the stimulus of the kit buffers changes

None of these saves more than the spread, and none is proposed. KLU factors this matrix no faster than SPARSE 1.3 (5.5 s against 5.4 s), and both solvers take 6% of the run. The .save lines, the interpolation of the output and the number of Icarus events act only within the 3.2 s left outside the load, the matrix and the truncation checks, so together they can save at most 3%. A larger maximum step cannot help where it limits 11 steps. The tolerances and the integration method were not touched.

A converter run therefore costs its transistor count times its Newton iterations, and neither is set by a simulator option. The CPU time of the converter benches follows the number of conversions that they simulate and the transistors of the circuit.

Comparator offset
-----------------

One search step of the offset deck takes 824 time points and 3245 Newton iterations (343 of them in the operating point), and 6.7 s of analysis. Load is 89% of it, with 177 PSP transistors at about 10 us each. The tran step of 0.5 ns is also the maximum step, and in one step's transient it limits 236 of the 674 accepted steps, in the quiet parts of the bench. Each of the nine ``reset`` commands, one before every step, parses the deck again, which costs 0.44 s (a copy with eight resets and no analysis took 4.5 s of wall time against 1.0 s).

.. list-table::
   :header-rows: 1

   * - Change to the offset deck
     - Effect
     - Samples with every decision the same
   * - ``.options klu``
     - 3239 iterations in the last step against 3245, 67.6 CPU s against 68.4
     - 1 of 1
   * - transient to 141 ns and both outputs read at 140 ns
     - 1.8% fewer iterations
     - 1 of 1
   * - ``alter`` of the four sources in place of ``alterparam`` and ``reset``
     - the same iterations without the nine parses, about 4 s a sample
     - 8 of 9
   * - maximum step of 2 ns (``tran 0.5n 151n 0 2n``)
     - 7 to 12% fewer iterations, 14 to 17% fewer time points
     - 3 of 4, the fourth stopped
   * - both of the last two
     - 10% fewer iterations and 19% less CPU time (table below)
     - 11 of 12, the twelfth stopped
   * - maximum step of 5 ns, with ``alter``
     - 2.7% fewer iterations than at 2 ns
     - 1 of 1

The sample that stopped is seed 8 at vcm 0.5 V. With the 2 ns maximum step, with or without ``alter``, its first step (0 V) stopped at 136.644 ns with "Timestep too small" at the inner junction (dinner) of the isolbox of the positive switch, at the onset of the comparator's regeneration, like the stops in the note on the isolated-well timestep trials. The deck as it is ran through. The stop was recorded and not pursued further.

With ``alter`` alone the same sample ran through, but one decision came out the other way. It is the first step after a positive decision, at -0.3125 mV, which is the threshold that the search after the negative decision had found, and it resolved late (137.4 ns as it is, 137.5 ns with ``alter``). With ``alter`` nothing is parsed again, so the sample's mismatch draw stays, but each operating point starts from the end of the step before and can land on a slightly different solution. The offset came out -0.3125 mV against -0.625 mV, one step of the final window. Every search ends with steps within a fraction of a millivolt of the threshold, where any numerical change can decide a step the other way.

The decisions resolve (the sum of both outputs crossing vdd/2) 136.0 to 137.5 ns into each step in every sample that was run, 2.5 to 4 ns after the clock edge. Ending the transient at 141 ns would give away 10 ns of the margin for a slow decision for under 2%, so it was not pursued. A step cannot start from a saved state, because its input is applied from time zero and sets the operating point and the tracked charge, so no two steps share any part of their transients.

Both changes together (``alter`` and a 2 ns maximum step) were run beside the deck as it is, on ten samples that signoff draws. Each pair ran side by side.

.. list-table::
   :header-rows: 1

   * - Sample
     - CPU s as it is
     - CPU s changed
     - Newton iterations as it is
     - Newton iterations changed
     - Decisions and offset
   * - seed 3, vcm 0
     - 52.0
     - 40.5
     - 28954
     - 26030
     - same, -5.0 mV
   * - seed 3, vcm 0.25 V
     - 54.5
     - 48.5
     - 29039
     - 26679
     - same, -5.0 mV
   * - seed 3, vcm 0.5 V
     - 53.5
     - 50.0
     - 28731
     - 26220
     - same, -5.0 mV
   * - seed 4, vcm 0
     - 71.0
     - 48.0
     - 31387
     - 27992
     - same, 1.5625 mV
   * - seed 4, vcm 0.25 V
     - 71.3
     - 58.8
     - 29799
     - 26684
     - same, 1.5625 mV
   * - seed 4, vcm 0.5 V
     - 68.8
     - 57.8
     - 29214
     - 26303
     - same, 1.5625 mV
   * - seed 6, vcm 0.25 V
     - 71.0
     - 56.1
     - 29859
     - 26715
     - same, 0.9375 mV
   * - seed 6, vcm 0.5 V
     - 71.5
     - 57.3
     - 29623
     - 26461
     - same, 0.9375 mV
   * - seed 8, vcm 0.25 V
     - 74.4
     - 60.4
     - 29165
     - 26268
     - same, -0.625 mV
   * - seed 8, vcm 0.5 V
     - 57.5
     -
     - 28094
     -
     - stopped in the first step

Over the nine pairs that ran through, the changed deck took 477.4 CPU s against 588.0 s (19% less) and 239352 Newton iterations against 265771 (10% less). The maximum step gives the fewer iterations, and the nine parses that ``alter`` leaves out give about 6%. The counts in the first table also include seeds 2, 5 and 7, run with each change alone, and seeds 2 and 5 with both. The bench runs only at the typical corner, so the slow and fast corners do not apply to it.

No change to either deck is proposed. On the converter deck nothing tried saves more than the spread, and on the offset deck the 2 ns maximum step led one of the thirteen samples it ran on into the isolbox stop, while ``alter`` alone turned one decision in nine samples. The two together would have saved about a fifth of the offset bench's CPU time.

Switch-word inverters and the DAC decks' step
---------------------------------------------

The 22 kit buffers (sg13g2_buf_1) between the logic and the DAC drivers were replaced by kit inverters (sg13g2_inv_1), so the sequencer's switch words now leave the logic active low (swp_b, swn_b). The inverters hold half the buffers' transistors. The model bench's ``model_dc0`` deck at the typical corner, cut to its first two conversions, took 92.4 CPU s with the inverters against 119.8 CPU s with the buffers, side by side by hand on 2026-12-21, with the same decisions.

The model's DAC decks hold the comparator in reset, so nothing moves between the switch edges. With a 10 ns maximum step in place of 1 ns, ``model_dac0`` at the typical corner took 34.4 CPU s against 52.1 CPU s, and no held value or step moved by more than 1.4 uV, no time constant by more than 3.6 ps and no drift by more than 0.8 uV.
