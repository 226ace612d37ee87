Crossings
=========

The specification's three corners pair each process corner with its own supply, temperature and passives: typical (tt, 27 C, 1.2 V), slow (ss, -40 C, 1.08 V, passives wcs) and fast (ff, 85 C, 1.32 V, passives bcs). The crossings are the other combinations that the supply range of 1.08 to 1.32 V and the temperature range of -40 to 85 C allow, and the passives set against the transistors. Each block's shortest bench runs once at each crossing, outside CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Temperature
     - vdd
     - res, cap, hbt
   * - ff_85_1v08
     - ff
     - 85 C
     - 1.08 V
     - bcs
   * - ss_85_1v08
     - ss
     - 85 C
     - 1.08 V
     - wcs
   * - ff_m40_1v32
     - ff
     - -40 C
     - 1.32 V
     - bcs
   * - ss_m40_1v08_bcs
     - ss
     - -40 C
     - 1.08 V
     - bcs
   * - ff_85_1v32_wcs
     - ff
     - 85 C
     - 1.32 V
     - wcs

The reference stays at 1.0 V from the bench. In the first three corners the passives follow the process corner as in the specification's own corners. ff_85_1v08 is the corner that ``make stress`` calls fast_lowv.

Running
-------

``make crossings`` builds the netlists, corner headers and sequencer and runs ``python3 -m benches.crossings``, which takes ``--corner`` and ``--bench`` to run a part and ``-j`` for the number of simulations at once (four by default, one ngspice thread each). Every simulation goes through the kit's corner libraries. The four signoff benches run through ``signoff sim`` on ``benches/crossings.toml``, which lists the same cells as the sign-off configuration with the crossings as its corners, so signoff writes each corner's header. The stress bench runs through the functions of ``benches/stress.py`` on a header that the script writes under ``build/corners`` in the form that the Makefile writes for its own corners. The logs go to ``build/crossings/CORNER/BENCH.log``, each headed by its command, exit status and wall time, and the script prints a summary.

.. list-table::
   :header-rows: 1

   * - Bench
     - Block
     - Command for one corner
     - Limit
   * - comparator_delay
     - front end
     - ``signoff sim benches/crossings.toml comparator_delay --corner CORNER -j 1 --at vcm=0.0,0.25,0.5``
     - 10 ns (comparator_delay, binding at the slow corner only)
   * - comparator_noise
     - front end
     - ``signoff sim benches/crossings.toml comparator_noise --corner CORNER -j 1 --at vcm=0.0,0.25,0.5``
     - 400 uV (comparator_noise)
   * - dac_settling
     - cdac, dacdriver
     - ``signoff sim benches/crossings.toml dac_settling --corner CORNER -j 1``
     - none in the specification; the settling must fit in the 62.5 ns bit period
   * - dc_linearity
     - whole converter
     - ``signoff sim benches/crossings.toml dc_linearity --corner CORNER -j 1``
     - 2 LSB (dc_linearity), 1.9 to 2.05 Vpp (full_scale)
   * - stress
     - bootswitch
     - ``python3 -m benches.crossings --corner CORNER --bench stress``
     - vdd + 0.1 V on every terminal pair, Ron at most 500 ohm, tracking error 0.5 mV

Results
-------

The results below come from ``python3 -m benches.crossings -j 4``, started on 2026-12-21 at 00:45 UTC, and for the comparator benches at ff_85_1v08, ss_85_1v08 and ff_m40_1v32 from ``python3 -m benches.crossings -j 4 --corner ff_85_1v08 --corner ss_85_1v08 --corner ff_m40_1v32 --bench comparator_delay --bench comparator_noise``, started at 01:20 UTC. Both ran on the schematics (no layout, no mismatch, design weights), with the work tree at commit 566c5ad and changes not yet committed in the bootswitch and comparator schematics. Every bench used the bootswitch schematic of 00:26 UTC. The comparator benches used the comparator schematic of 00:56 UTC (latch inputs M10 and M11 of 16 um, cross-coupled M12 to M15 of 2 um, integration capacitors C1 and C2 of 3.5 x 3.5 um), and dc_linearity used the one of 00:44 UTC, which differs in M12 to M15 of 1 um and C1 and C2 of 5 x 5 um. Times are wall times, with four simulations of these runs and six to ten others on the 8 cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - comparator_delay (ns, vcm 0 / 0.25 / 0.5)
     - comparator_noise (uV, vcm 0 / 0.25 / 0.5)
     - dac_settling (ns)
     - dc_linearity (LSB, Vpp)
     - stress (V, limit)
   * - ff_85_1v08
     - 1.88 / 2.07 / 2.68
     - 251 / 237 / 241
     - 2.08
     - 0.6, 1.9798
     - 1.104, 1.18
   * - ss_85_1v08
     - 2.76 / 3.10 / 4.59
     - 218 / 211 / 218
     - 3.26
     - no figure: operating point stopped
     - 1.121, 1.18
   * - ff_m40_1v32
     - 1.23 / 1.33 / 1.64
     - 174 / 164 / 164
     - 1.67
     - 0.6, 1.9798
     - 1.350, 1.42
   * - ss_m40_1v08_bcs
     - 2.40 / 2.84 / wrong decision
     - 155 / 151 / 142
     - 2.73
     - 0.6, 1.9798
     - 1.139, 1.18
   * - ff_85_1v32_wcs
     - 1.45 / 1.55 / 1.80
     - 243 / 238 / 226
     - 1.86
     - 0.8, 1.9798
     - 1.345, 1.42

The dac_settling column gives the c11 step's settling time to within its tolerance (settle_ns). The worst later step error was under 5 uV at every crossing, and the largest differential settling time was 2.55 ns (ss_85_1v08). Every stress run kept the switch's on-resistance at most 370 ohm (ss_85_1v08 at 1.0 V) and its tracking error under 1 uV.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff_85_1v08
     - ss_85_1v08
     - ff_m40_1v32
     - ss_m40_1v08_bcs
     - ff_85_1v32_wcs
   * - comparator_delay
     - 1.1 min
     - 1.1 min
     - 1.2 min
     - 2.0 min
     - 1.6 min
   * - comparator_noise
     - 1.0 min
     - 0.9 min
     - 0.8 min
     - 2.2 min
     - 0.9 min
   * - dac_settling
     - 1.0 min
     - 3.8 min
     - 1.8 min
     - 2.2 min
     - 1.3 min
   * - dc_linearity
     - 8.9 min
     - 0.2 min (stopped)
     - 9.5 min
     - 9.2 min
     - 9.2 min
   * - stress
     - 1.5 min
     - 2.5 min
     - 3.0 min
     - 2.6 min
     - 1.9 min

The whole run of 00:45 UTC took 19.4 minutes.

Misses
------

Two crossings stop a block:

- ss_85_1v08, dc_linearity: the operating point fails with "Timestep too small" at the inner junction of the bootswitch's isolbox (``xcore.xfrontend.xswitchp.xd1``), so the rows dc_linearity and full_scale have no figure at this crossing. This is the failure of the isolated well that also stops supply_ripple at the slow corner.
- ss_m40_1v08_bcs, comparator_delay at 0.5 V common mode: compp rose with the negative 1 mV overdrive, so the comparator decided wrongly after a decision of the opposite sign. The decisions at 0 and 0.25 V took 2.40 and 2.84 ns.

Every other figure meets its limit. The slowest decision, 4.59 ns at ss_85_1v08 and 0.5 V, is under the 10 ns of the slow corner, and the largest noise, 251 uV, is under 400 uV.

Earlier runs
------------

The run of 00:45 UTC first ran the comparator benches at ff_85_1v08, ss_85_1v08 and ff_m40_1v32 on the comparator of 00:44 UTC. They gave decision times of 1.96 / 2.15 / 2.79, 3.02 / 3.41 / 5.08 and 1.31 / 1.43 / 1.77 ns and noise of 238 / 226 / 230, 218 / 200 / 206 and 174 / 164 / 157 uV, all within their limits.

A first run, started on 2026-12-21 at 00:00 UTC with ``python3 -m benches.crossings -j 3``, used the comparator with latch inputs of 8 um. Its dc_linearity runs used the bootswitch as it stood at 23:38 UTC and its other benches the bootswitch as changed at 00:03 UTC. It found three more misses, which the later runs no longer show:

- ss_m40_1v08_bcs, dc_linearity: 409.2 LSB and 1.8018 Vpp, with decision words that held all zeros or all ones (the comparator did not resolve, so each decision repeated the one before).
- ss_m40_1v08_bcs, comparator_delay at 0 and 0.25 V common mode: the first decision, at about 70 mV, came out of the wrong sign; at 0.5 V the decision took 5.35 ns.
- ss_m40_1v08_bcs, stress: 1.309 V drain to gate on m33 against 1.18 V, with a top plate left at 816.5 mV before tracking.

In the same run dc_linearity stopped with "Timestep too small" at the isolbox at ff_85_1v08 as well as at ss_85_1v08, in both cases during the transient.
