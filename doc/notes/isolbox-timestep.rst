Converter runs stopped at the isolated well
===========================================

The supply_ripple staircase at the slow corner stopped with "Timestep too small" at the inner junction of the bootswitch's isolbox (the p-well to n-well diode, ``dinner``), after 0.5 to 7.5 us of its 13 us depending on the options. At -40 C that junction carries currents far below the default current tolerance of 1 pA. The same decks finish at the typical and fast corners, and dc_linearity finishes at all three.

Options tried on that staircase, each a full run of the deck:

.. list-table::
   :header-rows: 1

   * - Options beside ``method=gear reltol=1e-4 xtrtol=7``
     - Result
   * - none
     - stops at 0.57 us
   * - ``gmin=1e-11``
     - stops after two conversions
   * - ``rshunt=1e12``
     - stops at 7.5 us
   * - ``maxord=2``
     - stops in the first conversion
   * - a 1 ns or 2 ns maximum step
     - stops after six and two conversions
   * - ``itl4=60``
     - stops in the first conversion
   * - ``abstol=1e-13``
     - finishes, but the operating points of the conversion and of two comparator_noise decks then fail

No option has been found that lets every bench finish, so the slow-corner ripple figure is missing and the row stands in the pending list. The cure is expected in the switch itself (a defined conductance on the well in every phase) or in a gentler diode model, and it has not been tried yet.

The whole-converter benches need ``xtrtol=7``, which keeps ngspice from cutting the truncation tolerance to 1 for the XSPICE bridges and the d_cosim sequencer. That cut their run time by about a third, with top-plate voltages that agreed within 20 uV.
