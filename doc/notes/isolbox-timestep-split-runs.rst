Isolated well in the split converter runs
=========================================

After the converter benches were split into runs side by side, the "Timestep too small" failure at the bootswitch's isolbox (``xcore.xfrontend.xswitchp.xd1``, the p-well to n-well junctions ``dinner`` and ``dinrevl``) still stopped whole-converter runs, now at the typical corner as well as at the slow one. Each run below is one ``signoff sim signoff/ikabin.toml BENCH --corner CORNER`` on the schematics, except the unsplit deck, the former 32-sample deck cut to 17 conversions and run by hand with the corner header and cells of the first conversion run. The bootswitch is the committed one or is named by the time of its changed schematic in the work tree.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Bootswitch
     - Result
   * - conversion, typical
     - as committed, and 00:26 UTC
     - both finish, 60.86 dB and 10.77 uW
   * - unsplit 32-sample deck, typical
     - as committed
     - stops at 7.6 us in ``dinner``
   * - supply_ripple, typical
     - as committed
     - staircase finishes, one quiet run stops at 2.9 us in ``dinner``
   * - supply_ripple, slow
     - 23:38 UTC
     - staircase finishes, one rippled run stops at 1.7 us in ``dinrevl``
   * - supply_ripple, slow
     - 00:03 UTC
     - staircase finishes, one quiet run stops at 1.9 us in ``dinrevl``
   * - supply_ripple, slow
     - 00:26 UTC
     - two staircase runs stop at the initial time point in ``dinner``
   * - supply_ripple, typical, extracted front end
     - as extracted when the run started, 01:05 UTC
     - every part finishes

Which run stops moves with the start state and the time steps, so the split neither causes nor cures the failure: the unsplit deck stops in the same junction. The same junction stopped dc_linearity at two of the crossings (see the crossings document). The cure is expected in the switch, a defined conductance on the isolated well in every phase, and the benches keep treating the stop as a failed run.
