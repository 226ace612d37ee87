Isolated-well timestep stop: forced points at regeneration and power-up
=======================================================================

The ``.ci/run`` of commit ee0a191 (started 2026-12-21 22:43 UTC) lost one of the 48 comparator_offset runs, mismatch sample 7 at 0.25 V common mode, to the stop described in the notes on the isolated-well timestep: its first transient ended at 441.59 ns with "Timestep too small" at the deep n-well junction (douter) of the positive switch's isolbox, 2.6 ns into the measured evaluation. The search then had no decision and the run gave no value. The comparator decks are run by the sign-off command itself, so they cannot repeat a stopped run as the project's command benches do.

Trials
------

The first transient of that run was repeated by hand with ngspice on the deck and extracted netlist of that run (tt, sample 7, 0.25 V), with a voltage source on a node of its own whose corners force time points from 0.5 to 3.5 ns after the start of each of the two evaluations.

.. list-table::
   :header-rows: 1

   * - Forced points
     - Result
     - Time points
     - Wall time
   * - none
     - stopped at 441.59 ns
     - 732 (to the stop)
     - 26 s
   * - every 100 ps
     - ran to 457.25 ns
     - 983
     - 31 s
   * - every 50 ps
     - ran to 457.25 ns
     - 1239
     - 36 s
   * - every 20 ps
     - ran to 457.25 ns
     - 2032
     - 50 s

The same points every 100 ps, repeated in every clock cycle of the fast dc_linearity deck of six conversions, were tried on two of the seeded capacitor orders of ``make stop-rate`` on commit 8769c3d. Seed 14, which had stopped at 3752.76 ns, ran to the end in 348 s. Seed 2, which runs to the end without them in 313 s, took 330 s with them, 5% more. These runs shared the machine with a ``.ci/run``.

Fix
---

benches/converter.spice and benches/comparator_bench.spice hold a source (vregeneration) whose corners fall every 100 ps from 0.5 to 3.5 ns after the start of every clock cycle (the converter) or of each evaluation (the comparator testbench), on a node of its own behind 1 MOhm. The corners are breakpoints, so ngspice cannot enter the regeneration with the long step that let its iterates run away. The source draws no current from the circuit. Every converter and comparator deck carries it, so dc_linearity and the comparator decks, which cannot repeat a run, no longer depend on the order of the extracted capacitors for this. The command benches still repeat a run that stops, with finer points around the stop (the note on forced time points).

Power-up
--------

The next ``.ci/run``, of commit 1cbe72d (started 2026-12-21 23:35 UTC), lost comparator_offset mismatch sample 6 at 0 V common mode in its first transient, now 12.15 ns into the power-up ramp, at the same junction of the positive switch's isolbox. With ``uic`` ngspice took 39 steps to that point. The first transient of that run, repeated by hand on its deck and extracted netlist, stopped at the same instant, ran through with points forced every 500 ps over the first 25 ns (1125 time points for the whole transient), and ran through with points every 100 ps too (1993 time points). Both testbenches now hold a second source (vpowerup) with corners every 0.5 ns over the 20 ns ramp and 5 ns after it. That run was stopped by hand once the failure was found.

Slow regeneration under the planted comparator fault
----------------------------------------------------

In the ``.ci/run`` of commit a4eb468 (started 2026-12-22 00:07 UTC) every row of the specification passed, but the planted comparator fault was not caught: with its narrow tail the comparator regenerates some 20 ns into the evaluation, past the forced points, and comparator_delay at the slow corner and 0.5 V stopped at 399.36 ns at the same isolbox junction, which the sign-off command counts as a run without a value, not as a miss. That transient, repeated by hand on the fault run's deck and netlist, stopped at the same instant, and ran through with points every 500 ps from 3.5 to 30 ns into each evaluation (31 s to the stop without them, 39 s through with them). The comparator testbench now forces points every 0.5 ns from 3.5 to 30 ns into each evaluation as well. No whole ``.ci/run`` was made after this change.
``signoff sim signoff/ikabin.toml comparator_delay --corner slow`` on commit 74fe6ff gave 17.37 to 29.85 ns on a copy with the fault's patch applied and rebuilt, so the fault is caught there, and 4.03 to 8.49 ns on the clean tree, both on the extracted front end.
