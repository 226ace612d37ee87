Converter benches split in time
===============================

The conversion bench was one transient of 32.2 us through the whole converter on one ngspice thread. It took 21 to 25 CPU minutes and set the length of the whole CI run, and the drawn front end will add nodes to every converter run. supply_ripple ran its 13-step staircase and then its six rippled conversions as two transients one after the other, 13 minutes in all.

A SAR conversion keeps little state from the one before it: the residue on the top plates, the charge of the switch's bootstrap capacitor and the reference decoupling. Both benches are therefore command benches that cut their conversions into runs side by side, one ngspice on one thread each, where every run starts one conversion early and discards that conversion. The lead-in conversion sees the same input as the conversion before it on the unsplit record.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs side by side
     - Length of each run
   * - conversion
     - four runs of eight kept conversions, samples 0 to 7, 8 to 15, 16 to 23 and 24 to 31
     - 9 us
   * - supply_ripple, staircase
     - four runs of 4, 3, 3 and 3 levels, each led in by the level before it
     - 4 or 5 us
   * - supply_ripple, ripple
     - quiet and rippled conversions 0 to 2 and 3 to 5, each led in at the same level
     - 4 us

Each run has the clock and reset of the unsplit deck, and a run starts an integer number of microseconds (16 clock periods) later on the record, so the sequencer runs in step with it. The conversion runs shift the sine's phase by the run's start, and the ripple runs continue the supply square wave through ``ripple_delay`` in ``benches/converter.spice``, a negative pulse delay that ngspice folds into the period. The analog power is the mean over 1 to 9 us of each run, so it covers exactly the 32 kept conversions. The decision lines are printed at their times on the unsplit record, with the record line, so the plots read the same format as before.

Sample 0 of the record now follows a lead-in conversion instead of the reset. In a check at the typical corner, an unsplit transient of the same circuit from reset gave the same decisions as the split run for samples 1, 2, 3, 5 and 6. Sample 4 differed in its last three decisions (52.56 against 52.08 before rounding), a difference whose cause was not traced, and sample 0 differed by 0.47 LSB through its reset start. The unsplit transient itself stopped at 7.6 us with "Timestep too small" at the isolbox of the switch.

The split conversion bench took 9.5 and 8.0 minutes of wall time (30 CPU minutes each) in two runs at the typical corner, with 10 to 20 and 5 to 6 processes on the 8 cores, so each run's 7.5 CPU minutes include the sharing of the cores. supply_ripple took 8.2 to 10.0 minutes at the typical and slow corners on the schematics, where every run so far stopped in one of its parts (see the note on the isolated well in the split runs). With the extracted front end it took 13.8 minutes at the typical corner and finished every part.
