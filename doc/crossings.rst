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

The results below come from ``python3 -m benches.crossings -j 3``, started on 2026-12-21 at 02:29 UTC on commit d288275 (the released circuits), beside other simulations on the 8 cores. The comparator benches and dc_linearity ran on the extracted front end (the configuration gives the front end its ``layout`` and ``extracted`` keys, as the sign-off configuration does), with the DAC, drivers and logic boundary from their schematics. The stress bench ran on the bootswitch schematic. No run used mismatch, and codes are reconstructed with the design weights. The whole run took 30.6 minutes of wall time. These results predate the split sampling switch with its kick diode, the joined latch sources of the comparator and the comparator testbench on a conversion's timing, and the crossings have not been run again on the present circuits.

.. list-table::
   :header-rows: 1

   * - Corner
     - comparator_delay (ns, vcm 0 / 0.25 / 0.5)
     - comparator_noise (uV, vcm 0 / 0.25 / 0.5)
     - dac_settling (ns)
     - dc_linearity (LSB, Vpp)
     - stress (V, limit)
   * - ff_85_1v08
     - 2.90 / 3.20 / 4.16
     - 209 / 192 / 196
     - 2.08
     - 0.4, 1.9629
     - 1.104, 1.18
   * - ss_85_1v08
     - 4.37 / 4.87 / 7.03
     - 191 / 182 / 188
     - 3.26
     - 0.8, 1.9692
     - 1.121, 1.18
   * - ff_m40_1v32
     - 1.82 / 1.97 / 2.43
     - 152 / 142 / 142
     - 1.67
     - 0.4, 1.9671
     - 1.350, 1.42
   * - ss_m40_1v08_bcs
     - 3.90 / 4.52 / 8.34
     - 136 / 125 / 123
     - 2.73
     - 0.8, 1.9650
     - 1.139, 1.18
   * - ff_85_1v32_wcs
     - 2.22 / 2.38 / 2.78
     - 205 / 194 / 193
     - 1.86
     - 0.6, 1.9671
     - 1.345, 1.42

Every figure meets its limit, and every bench ran to its end at every crossing. The slowest decision, 8.34 ns at ss_m40_1v08_bcs and 0.5 V, is under the 10 ns that binds at the slow corner, and the largest noise, 209 uV, is under 400 uV. The dac_settling column gives the c11 step's settling time to within its tolerance (settle_ns). The worst later step error was under 5 uV at every crossing. The switch's on-resistance stayed at most 385 ohm (ss_85_1v08 at 1.0 V) and its tracking error under 1 uV. The slowest single bench was dc_linearity at 6.6 to 7.3 minutes.

Earlier runs
------------

Two earlier runs of the same command, started at 00:00 and 00:45 UTC on circuits that were changed afterwards, ran on the schematic front end and found misses that the released circuits no longer show. At ss_85_1v08 (and in the first run also ff_85_1v08) dc_linearity stopped with "Timestep too small" at the inner junction of the bootswitch's isolbox, which the power-up of the converter benches from zero now avoids. At ss_m40_1v08_bcs the comparator decided wrongly at 0.5 V common mode after a decision of the opposite sign, and in the first run dc_linearity gave 409.2 LSB and 1.8018 Vpp there and the stress bench 1.309 V on m33 against 1.18 V. The comparator has since been resized for its extracted latch load, the switch's kick margin raised, and the comparator benches track for 60 ns. The notes on these design failures give the details.
