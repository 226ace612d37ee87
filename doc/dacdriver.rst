DAC drivers
===========

Each DAC half has its own dacdriver, eleven inverters supplied from the reference. Inverter k drives the bottom plate of capacitor c(k+1) of the cdac. A high input pulls the bottom plate to vss, and a low input holds it at vref, so every bottom plate sits at vref while the input is tracked.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - in[10:0]
     - input
     - switch word from kit inverters on vddd, 1 switches the plate to vss
   * - out[10:0]
     - output
     - bottom plates of c11 down to c1
   * - vref
     - supply
     - reference, 1.0 V
   * - vss
     - supply
     - ground

Sizing
------

Both devices of a branch are scaled with the capacitor they drive, 5 nm of NMOS width and 15 nm of PMOS width a unit, at the 0.13 um minimum length. The PMOS is three times wider because its on resistance at 1.0 V of gate drive is about three times that of the NMOS at 1.08 V at the slow corner. The NMOS of c1 to c6 and the PMOS of c1 to c4 stay at the 0.15 um minimum width, so those branches are faster than the rest. Devices over 2 um are split into fingers. Every scaled branch is sized for the same time constant, near 0.5 ns at the slow corner, so the top plate follows a switch with one time constant.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Units
     - NMOS width (um)
     - PMOS width (um)
   * - c1 to c4
     - 1 to 6
     - 0.15
     - 0.15
   * - c5
     - 12
     - 0.15
     - 0.18
   * - c6
     - 22
     - 0.15
     - 0.33
   * - c7
     - 41
     - 0.20
     - 0.62
   * - c8
     - 77
     - 0.38
     - 1.16
   * - c9
     - 143
     - 0.72
     - 2.14 (2 fingers)
   * - c10
     - 267
     - 1.34
     - 4.0 (2 fingers)
   * - c11
     - 496
     - 2.48 (2 fingers)
     - 7.44 (4 fingers)

The inputs swing to vddd (1.08 to 1.32 V) while the drivers run from vref. A high input therefore leaves the PMOS gate 0.08 to 0.32 V above its source, which keeps it off, and the NMOS always has at least 1.08 V of gate drive. The drivers' own charge from vref (junctions and crossover) is part of the reference charge given below.

Settling
--------

benches/dac_settling.sp is a design deck, run by hand and not by the signoff command. It holds both halves as in the core: kit inverters on vddd into each dacdriver, driven by active-low lines, the cdac, a front-end load of about 40 fF on each top plate, the core's estimated bottom-plate loads, and the reference from an ideal 1.0 V source behind 10 ohm into four cap_cmim devices of 57.7 x 57.7 um. It switches c11 on the positive side and gives it 250 ns, then switches c10 down to c1 at the 62.5 ns bit period in the order of a small positive input, and finally returns to tracking. The time constant is taken from the final approach of the top plate (its error from 10 mV down to 1 mV). Settling is counted from the inverter input edge, which stands for the falling edge of the comparator clock, to the last time the error exceeds 0.47 mV (a quarter of the 1.88 mV LSB of the fast corner). The step check compares the differential top-plate voltage at each following rising edge of the comparator clock with its value 61 ns after the switch. The reference charge is integrated over the conversion and the reset that follows.

The figures below come from hand runs of that deck on the schematic netlists, with the corner headers of ``make corners``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Time constant (ns)
     - Settling, top plate (ns)
     - Settling, differential (ns)
     - Worst later step error (uV)
     - Driver delay (ns)
     - Reference charge (pC)
   * - typical (tt, 27 C, 1.2 V)
     - 0.39
     - 2.45
     - 2.17
     - 0.1
     - 0.22
     - 1.65
   * - slow (ss, -40 C, 1.08 V)
     - 0.67
     - 3.22
     - 2.81
     - under 0.01
     - 0.50
     - 1.79
   * - fast (ff, 85 C, 1.32 V)
     - 0.40
     - 1.59
     - 1.52
     - 4.8
     - 0.14
     - 1.53
   * - fast at low supply (ff, 85 C, 1.08 V)
     - 0.30
     - 2.08
     - 2.29
     - 4.8
     - 0.30
     - 1.53

The budget of a bit cycle allows a time constant of 3.6 ns, 2 ns from the clock edge to the driver output and 29 ns of settling. The 1.65 pC of reference charge at the typical corner is 1.65 uW at 1 MS/s for this decision sequence. The step error at the fast corner is the leakage of the deck's tracking switch at 85 C, which lets the positive top plate creep up slowly, not incomplete settling.
