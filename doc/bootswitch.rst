Sampling switch
===============

Each top plate is sampled by a bootswitch, an NMOS switch (m32, 3 um by 0.13 um) whose gate is lifted by a 150 fF cap_cmim boot capacitor while sample is high. The switch sits in an isolated p-well (the kit's isolbox) whose well node, bottom, is also the bottom plate of the boot capacitor. While the gate is boosted, bottom follows vin, so the gate, the well and every device around them ride on the input. No device of the cell is ever asked to hold more than its own supply: every pair of terminals stays within vdd + 0.1 V as a transient maximum, including the start of tracking with the top plate left a few millivolts above ground by the last conversion.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vin
     - input
     - converter input, 0 to 1.0 V
   * - vout
     - output
     - top plate of the cdac
   * - sample
     - input
     - tracks while high, from a kit buffer on vddd
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - supply
     - ground

Operation
---------

In hold, bottom is held at vss by m31 and the boot capacitor is recharged to vdd through m37. The gate sits at bottom, so the switch is off with its well at ground.

When sample rises, the floating latch formed by m33 to m36 is set by the falling edge on the kick capacitor c2. The gate then takes the top of the boot capacitor, about 0.9 vdd, while bottom is still at vss. For the first 15 to 30 ns the switch therefore conducts as a plain NMOS with its gate near vdd, helped by the PMOS m28 for inputs above the NMOS's reach. This unboosted start brings vout near vin before any boosted voltage appears, so the gate never stands vin + vdd above a top plate that is still low.

A slow timer (m13 to m15 with c5) then raises boost. The transmission gate m29 and m30 connects bottom to vin, m28 opens and the whole floating well rises to the input, with the gate at vin plus the capacitor voltage. The well rises with a time constant of a few nanoseconds, set by the long transmission gate and the 100 fF anchor c3, so that the keepers m35 and m36 can carry the latch node control along. From here to the end of tracking the switch is a constant-Vgs switch with no body effect, because its well is at vin.

When sample falls, the rising edge on c2 flips the latch while bottom is still tied to vin. m34 returns the gate to bottom, which opens the switch with the same gate swing at every input level. The transmission gate then opens, m31 returns bottom to vss and m37 recharges the capacitor.

The latch node control is moved only through c2. Any device from control, gate or top to a node of the vss domain would see vin + vdd across it. For the same reason the well moves slowly in both directions, and c4 from delay1 cancels the common-mode part of the turn-on kick, which otherwise pulled bottom 0.14 V below ground at the fast corner.

Sizing
------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - m32, switch
     - 3 um / 0.13 um
     - 333 ohm at the slow corner, 3.7 fF at vout when off
   * - c1, boot capacitor
     - 10 x 10 um
     - 150 fF against about 20 fF of gate load, so the gate gets about 0.9 vdd
   * - m28, unboosted start
     - 1 um / 0.13 um PMOS
     - brings high inputs onto vout before the boost
   * - m29, m30, m31
     - 0.15 um / 1 um
     - the well moves in a few nanoseconds, slow enough for the keepers
   * - c2, kick capacitor
     - 5 x 5 um
     - 38 fF against about 8 fF on control
   * - m35, m36, keepers
     - 0.3 um / 0.5 um
     - hold the latch through well motion, weak enough for the kick
   * - c3, anchor
     - 8 x 8 um
     - holds bottom while the latch is set
   * - m13, timer
     - 0.15 um / 4 um, with c5 of 5 x 5 um
     - 15 to 30 ns of unboosted start over the corners
   * - c6 to c16
     - 1.8 x 1.8 um
     - limit the overshoot of the small logic nodes, which reached vdd + 0.13 V at the slow corner

The isolbox is drawn at 6 x 5 um in the schematic and holds m32, m34 and m36. Its n-ring is tied to vdd. The PMOS devices m33, m35 and m37 have their n-well at top, which reaches vin + vdd against the substrate. That well-to-substrate junction is not a terminal of the kit's MOS model, so the stress check does not see it.

Results
-------

The figures come from ``python3 -m benches.stress --corner CORNER`` on the schematic netlist (runs in build/stress/CORNER, two decks a corner). Ron is taken with 20 uA through the switch 190 to 250 ns into tracking. The off-state capacitance at vout is taken from the current of a 5 mV/ns ramp on vout during hold, with vin at 0.5 V, and at vout = 0 it is lowered by the switch's own leakage at 85 C. The supply power is the vdd charge of one full sample at 1 MS/s with vin at 0.5 V. The held step is the change of the top plate from 1 ns before the falling edge of sample to 20 ns after it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ron at vin 0, 0.5, 1.0 V (ohm)
     - Off capacitance at vout 0, 0.5, 1.0 V (fF)
     - Supply power (uW)
     - Held step at 0.05 and 0.95 V (mV)
   * - typical (tt, 27 C, 1.2 V)
     - 249, 253, 258
     - 3.64, 3.46, 3.34
     - 0.30
     - -1.00, -1.93
   * - slow (ss, -40 C, 1.08 V)
     - 314, 323, 333
     - 3.70, 3.52, 3.41
     - 0.21
     - -0.80, -1.65
   * - fast (ff, 85 C, 1.32 V)
     - 243, 248, 251
     - 2.86, 3.39, 3.27
     - 0.62
     - -1.25, -2.27
   * - fast at low supply (ff, 85 C, 1.08 V)
     - 315, 324, 330
     - 2.88, 3.43, 3.39
     - 0.33
     - -1.01, -2.02

The tracking error 1 ns before sample falls is under 1 uV at every corner for the 0.05 and 0.95 V steps.

The held step grows with the input, by about 1.0 mV over 0.9 V. Most of it is the drain junction of m32, whose well falls from vin to vss after the switch has opened. Differentially it is a sampling gain about 0.1% low, 0.5 LSB at the 90% inputs. The model's gain comes from DAC steps, so this error is not in it unless it is added.

Terminal stress
---------------

The rule is that every device of the cell stays within vdd + 0.1 V between any two of its terminals (gate, drain, source, bulk, both plates of a capacitor, the three nodes of the isolbox) as a transient maximum. ``make stress`` runs benches/stress.py, which checks it at the fast corner and at the fast corner with a 1.08 V supply, the two corners where the boosted gate stands highest above a top plate that lags. Every corner can be run with ``--corner``, and ``--worst N`` lists the N highest pairs.

For each corner the script writes two plain ngspice decks from benches/stress.sp under build/stress/CORNER and runs them with the corner header of ``make corners``, two corners at a time. The stress deck holds two converter halves of switch, cdac, dacdriver and 30 fF of comparator load. One half pair is driven with an alternation of 0.95 and 0.05 V (the other side with its complement), the other with a 468.75 kHz sine of 0.445 V amplitude around 0.5 V, both from 50 ohm and both for four samples at 1 MS/s. The driver inputs are switched in the order that a monotonic conversion of the same input gives, so each conversion leaves the top plates between 3 and 8 mV. For the alternation the bottom plates return to vref half a cycle after sample rises, so tracking starts from the low top plate. For the sine they return with the rising edge of sample, as in the sequencer. The supply ramps up from zero with sample low, so the latches start as they do at power-up. Each terminal pair of every device of the four switches is taken as the maximum of its absolute difference over the whole transient.

The second deck measures Ron, off-state capacitance and supply charge. The script exits non-zero when a pair exceeds vdd + 0.1 V, Ron exceeds 500 ohm, the tracking error exceeds 0.5 mV, the netlist holds a device model that it cannot name terminals for, ngspice fails or aborts its transient, a measurement fails, or any expected value is missing. Both corners take about 2.3 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst pair of the cell (V)
     - Worst pair of m32 (V)
     - Limit (V)
   * - typical
     - 1.230, m2 drain-source
     - 1.131 gate-bulk, 1.112 gate-drain
     - 1.30
   * - slow
     - 1.132, m1 gate-source
     - 1.043 gate-bulk, 1.007 gate-drain
     - 1.18
   * - fast
     - 1.347, m13 drain-gate
     - 1.212 gate-bulk, 1.200 gate-drain
     - 1.42
   * - fast at low supply
     - 1.104, m13 drain-gate
     - 0.997 gate-bulk, 0.980 gate-drain
     - 1.18

The worst pairs of the cell are overshoots of small logic nodes (hold, the timer's supply-side node charge) and the undershoot of the kit buffer that drives sample.

Limits of the check
-------------------

The check covers the schematic without mismatch. It does not cover the n-well of top against the substrate, hold leakage, or a power-up with sample high. A supply that comes up in hold clears the latch, because the kick node rises with vdd and lifts control. If sample is high while vdd comes up, the latch state is not set by anything, and a latch that is already clear when sample first falls has control pushed above top by most of vdd, once.
