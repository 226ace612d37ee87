Isolated-well timestep stop: rate over seeded capacitor orders
==============================================================

Whether a change to the sampling switch cures the stop at its isolbox can only be told from a rate, because any change moves the trajectory and with it the moment that is fragile (see the note on the trials on one failing deck). ``make stop-rate`` gives that rate. It runs the deck that stopped in the ``.ci/run`` of b5e2850, benches/dc_linearity.sp at the fast corner on the project's own extraction of the front end, sixteen times, each with the extracted capacitors in another seeded order (seeds 1 to 16). The capacitor lines are first sorted by their nodes and values and then numbered again, so that a seed gives the same deck from every build of the same layout, whatever order Magic wrote. Like the deck that the sign-off command writes, it holds the fast corner header of the Makefile (ff, 1.32 V, 85 C, passives bcs), the ``[spice]`` options of signoff/ikabin.toml and the cdac and dacdriver netlists. Each run is one ngspice on one thread, three at a time unless ``STOP_RATE_JOBS`` says otherwise.

No run is repeated. The two counts below were made before the converter testbench forced time points at every regeneration (the note on the forced points at regeneration), so they are the raw rate of the stop. Since then the target counts the rate with those points in the deck. A run that ngspice ends with "Timestep too small" is counted with its time and element. Every other run must convert every input of the deck, and any other failure fails the target. Both counts below were made with the deck of six conversions. The deck has since been given a lead-in conversion ahead of the six (seven conversions, 1 us longer), and the target follows it. The decks and logs stay in build/stop_rate.

.. list-table::
   :header-rows: 1

   * - Switch
     - Run
     - Stopped
     - Where
   * - as in commit 23521cf (well held by m31 in hold)
     - ``make stop-rate`` on commit e6d81cf, started 2026-12-21 21:10 UTC, 14.5 minutes
     - 1 of 16 (seed 14)
     - 1627.730 ns, dinneredge of the positive switch's isolbox (``xcore.xfrontend.xiso0``)
   * - the redesigned switch (two halves with their middle on the well in hold, m31 at 0.3 um, the kick diode in its own isolbox)
     - ``make stop-rate`` on commit 8769c3d, started 2026-12-21 21:53 UTC, about 18 minutes
     - 2 of 16 (seeds 1 and 14)
     - 5815.270 ns and 3752.760 ns, dpwdnw dinneredge of the positive switch's isolbox (``xcore.xfrontend.xiso0``)

The stop falls 2.73 ns after the rising clock edge at 1.625 us, at the onset of the comparator's regeneration, like every stop in the earlier trials. The fifteen other runs converted all six inputs into the decision words of ``signoff sim signoff/ikabin.toml dc_linearity --corner fast`` on the same netlists, in 2.6 to 3.0 minutes each with other simulations running beside them. An earlier version of the target, which shuffled the capacitor lines in the order of the build at hand without sorting them first (commit a576283, started 20:50 UTC), also stopped in 1 of 16 runs: seed 9 at 2565.250 ns (2.75 ns after a rising clock edge) in dinner of the same isolbox. The trials on one failing deck found 3 of 16 on another extraction, with seeds 0 to 15 and only the first 2.3 us of the deck. That sign-off run, on commit 23521cf with the capacitors in Magic's own order, ran to the end.

All these figures come from the extracted front end with the schematic DAC and drivers.

On the redesigned switch both stops again fall 2.77 ns after a rising clock edge, at the onset of the comparator's regeneration, in the isolbox of the positive switch, now at its p-well to deep n-well junction. One and two stops in sixteen cannot be told apart, so holding the well and the gate firmly in hold did not change the rate. The stop is numerical, at a moment when ngspice's Newton iterates run away, and not a floating well. The fourteen other runs converted all six inputs, in 2.9 to 3.5 minutes each.
