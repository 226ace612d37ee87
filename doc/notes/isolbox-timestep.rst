Converter runs stopped at the isolated well
===========================================

The supply_ripple staircase at the slow corner stopped with "Timestep too small" at the inner junction of the bootswitch's isolbox (the p-well to n-well diode, ``dinner``), after 0.5 to 7.5 us depending on the options. At -40 C that junction carries currents far below the default current tolerance of 1 pA, so Newton converged on its other nodes while the diode's own current never settled. Loosening the truncation error (xtrtol), raising gmin, adding rshunt or limiting the integration order to 2 each moved the stop later or left it in place.

The converter benches now run with ``abstol=1e-13`` beside ``method=gear reltol=1e-4`` in the ``[spice]`` options of the sign-off configuration. With it the same 13-conversion staircase at the slow corner ran to the end. The whole-converter benches also need ``xtrtol=7``, which keeps ngspice from cutting the truncation tolerance to 1 for the XSPICE bridges and the d_cosim sequencer, and cuts their run time by about a third.
