Sampling switch
===============

Each top plate is sampled by a bootswitch, an NMOS switch (m32, 3 um by 0.13 um) whose gate is lifted by a 150 fF cap_cmim boot capacitor while sample is high. The switch sits in an isolated p-well (the kit's isolbox) whose well node, bottom, is also the bottom plate of the boot capacitor. While the gate is boosted, bottom follows vin, so the gate, the well and every device around them ride on the input. No device of the cell is ever asked to hold more than its own supply: every pair of terminals stays within vdd + 0.1 V as a transient maximum, including the start of tracking with the top plate left a few millivolts above ground by the last conversion, and a power-up of 1 us with sample high or low.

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

Nothing but the kick sets the latch's state. A supply that comes up in hold lifts control through c2 with the rising kick node and clears the latch, which holds for the ramps that were simulated except a 10 us ramp at the fast corner (see the limits of the check). With sample high during power-up kick stays low, the latch comes up set with the gate at top, and the first falling edge of sample clears it as in any other sample.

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
     - 6.5 x 8.5 um
     - 83 fF against about 20 fF on control, 12 fF of it wiring, so the kick still flips the latch on the extracted layout
   * - m34
     - 2 um / 0.13 um
     - pulls the gate to the well fast enough that the flip outruns the keeper under mismatch
   * - m35, m36, keepers
     - 0.3 um / 0.5 um, 0.3 um / 1 um
     - hold the latch through well motion, weak enough for the kick; m36 is the one the kick must beat
   * - c3, anchor
     - 8 x 8 um
     - holds bottom while the latch is set
   * - m13, timer
     - 0.15 um / 4 um, with c5 of 5 x 5 um
     - 15 to 30 ns of unboosted start over the corners
   * - c6 to c16
     - 1.8 x 1.8 um
     - limit the overshoot of the small logic nodes, which reached vdd + 0.13 V at the slow corner
   * - d1, isolbox of m32, m34, m36
     - 8.87 x 7.77 um
     - outer edge of the drawn n-ring, as the kit defines the device

The n-ring is tied to vdd. The PMOS devices m33, m35 and m37 have their n-well at top, which reaches vin + vdd against the substrate. That well-to-substrate junction is not a terminal of the kit's MOS model, so the stress check does not see it. The capacitors with one plate on vss (c3, c5 to c16) have vss as their first, top plate, because the layout shares one TopMetal1 plane among them.

Results
-------

The figures come from ``python3 -m benches.stress --corner typical --corner slow --corner fast --corner fast_lowv`` on the schematic netlist (runs in build/stress/CORNER). The typical and slow rows are from c2 at 5 x 5 um and were not rerun. The fast rows are from ``make stress`` with c2 at 6.5 x 8.5 um. Ron is taken with 20 uA through the switch 190 to 250 ns into tracking. The off-state capacitance at vout is taken from the current of a 5 mV/ns ramp on vout during hold, with vin at 0.5 V, and at vout = 0 it is lowered by the switch's own leakage at 85 C. The supply power is the vdd charge of one full sample at 1 MS/s with vin at 0.5 V. The held step is the change of the top plate from 1 ns before the falling edge of sample to 20 ns after it.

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
     - 314, 323, 332
     - 3.70, 3.52, 3.41
     - 0.21
     - -0.80, -1.65
   * - fast (ff, 85 C, 1.32 V)
     - 243, 248, 251
     - 2.85, 3.39, 3.27
     - 0.62
     - -1.26, -2.29
   * - fast at low supply (ff, 85 C, 1.08 V)
     - 314, 323, 330
     - 2.87, 3.43, 3.39
     - 0.33
     - -1.02, -2.03

The tracking error 1 ns before sample falls is under 1 uV at every corner for the 0.05 and 0.95 V steps.

The held step grows with the input, by about 1.0 mV over 0.9 V. Most of it is the drain junction of m32, whose well falls from vin to vss after the switch has opened. Differentially it is a sampling gain about 0.1% low, 0.5 LSB at the 90% inputs. The model's gain comes from DAC steps, so this error is not in it unless it is added.

Terminal stress
---------------

The rule is that every device of the cell stays within vdd + 0.1 V between any two of its terminals (gate, drain, source, bulk, both plates of a capacitor, the three nodes of the isolbox) as a transient maximum. ``make stress`` runs benches/stress.py, which checks it at the fast corner and at the fast corner with a 1.08 V supply, the two corners where the boosted gate stands highest above a top plate that lags, and runs a power-up deck at the slow and fast corners. Every corner can be run with ``--corner`` and ``--startup`` (``--startup none`` leaves the power-up deck out), and ``--worst N`` lists the N highest pairs.

For each corner the script writes two plain ngspice decks from benches/stress.sp under build/stress/CORNER, and a third at the power-up corners, and runs them with the corner header of ``make corners``, two decks at a time. The stress deck holds two converter halves of switch, cdac, dacdriver and 30 fF of comparator load. One half pair is driven with an alternation of 0.95 and 0.05 V (the other side with its complement), the other with a 468.75 kHz sine of 0.445 V amplitude around 0.5 V, both from 50 ohm and both for four samples at 1 MS/s. The driver inputs are switched in the order that a monotonic conversion of the same input gives, so each conversion leaves the top plates between 3 and 8 mV. For the alternation the bottom plates return to vref half a cycle after sample rises, so tracking starts from the low top plate. For the sine they return with the rising edge of sample, as in the sequencer. The supply ramps up from zero with sample low, so the latches start as they do at power-up. Each terminal pair of every device of the four switches is taken as the maximum of its absolute difference over the whole transient.

The second deck measures Ron, off-state capacitance and supply charge. The power-up deck ramps the supply from zero to vdd in 1 us and holds four switches, each with its kit buffer and a cdac with its bottom plates at vref. Two see sample high through the ramp, falling 200 ns after it, and two see sample low, rising 200 ns after it for one tracking period. Each pair then takes one more ordinary sample. The inputs step to 0.05 V on one switch and 0.95 V on the other as the ramp ends. Every terminal pair of the four switches is held to the same rule over the whole transient, and the tracking error at the end of the ordinary sample to 0.5 mV. The script exits non-zero when a pair exceeds vdd + 0.1 V, Ron exceeds 500 ohm, a tracking error exceeds 0.5 mV, the netlist holds a device model that it cannot name terminals for, ngspice fails or aborts its transient, a measurement fails, or any expected value is missing. ``make stress`` runs six decks, two at a time, in 1 minute 45 seconds of wall time (``make stress``, shared 8-core machine).

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst pair of the cell (V)
     - Worst pair of m32 (V)
     - Limit (V)
   * - typical
     - 1.230, m2 drain-source
     - 1.131 gate-bulk, 1.109 gate-drain
     - 1.30
   * - slow
     - 1.132, m1 gate-source
     - 1.044 gate-bulk, 1.006 gate-drain
     - 1.18
   * - fast
     - 1.347, m13 drain-gate
     - 1.211 gate-bulk, 1.196 gate-drain
     - 1.42
   * - fast at low supply
     - 1.104, m13 drain-gate
     - 0.997 gate-bulk, 0.977 gate-drain
     - 1.18
   * - power-up, slow
     - 1.141, m2 gate-source
     - 1.046
     - 1.18
   * - power-up, fast
     - 1.347, m13 drain-gate
     - 1.211
     - 1.42

The worst pairs of the cell are overshoots of small logic nodes (hold, the timer's supply-side node charge) and the undershoot of the kit buffer that drives sample. The power-up rows give m32's highest pair of any kind, and every first sample after power-up tracks to within 1 uV.

Layout
------

layout/bootswitch.tcl draws the cell bootswitch (proc draw_bootswitch) with the kit's Magic generators for the transistors and hand-drawn boxes for everything else. It is 53.7 um wide and 24.5 um high. The transistors stand in two rows, NMOS below and PMOS above, in columns that follow the signal path from sample at the left to the switch at the right. Metal1 tracks run in three channels: below the NMOS row for their sources and drains, between the rows for the gates, and above the PMOS row for their sources and drains. Metal2 runs vertically from each terminal to its track, and nets that use more than one channel are joined by metal2 in the gaps between columns. vss and vdd are metal2 rails along the bottom and top edges. The tap strips under the NMOS row and over the PMOS row are tied where source drops cross them.

The isolbox is drawn as the kit's own isolbox is built: an n-ring of NWell 1.05 um wide with an n+ ring and contacts, nBuLay 0.4 um inside the ring's outer edge, and the diode recognition layer over the ring. Its hole holds m36, m34 and m32 over a p+ tap strip on bottom, 0.6 um from the ring. m35, m33 and m37 stand in a separate n-well on top above it, with their own tap strip. The ring goes to the vdd rail on metal2 up its right side.

The capacitors sit on Metal5 and TopMetal1 above the devices. The eleven 1.8 um capacitors stand in two rows over the NMOS row and c5 above the PMOS row, each with its bottom plate on the net below it, and one TopMetal1 plane over them and c3 is vss. c3 and c1 share their bottom plate, bottom, at the lower right. c2 and c4 stand above the PMOS row. c2 fills the width between c4's TopMetal1 and the landing of control at m35's drain, and the height from the vss plane's TopMetal1 spacing to the top edge, with the via stack of kick below its lower edge. It cannot grow further without moving the control landing or c4. Each connection from metal2 to Metal5 is a via stack with 0.6 um landings on Metal3 and Metal4. There are 19 of them inside the cell, and the rest of Metal3 and Metal4 is free, so routes of the level above must keep clear of those landings.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
   * - vin
     - left
     - Metal2
   * - vout
     - right
     - Metal2
   * - sample
     - bottom, at x = 1.0 um
     - Metal2
   * - vdd
     - top rail
     - Metal2
   * - vss
     - bottom rail from x = 1.6 um
     - Metal2

Checked with a scratch configuration of kind analog holding the cell alone (``signoff run CONFIG --only drc,lvs,pex``, with ``extracted`` set to the netlist of layout/extract.py), before c2 was enlarged. With c2 at 6.5 x 8.5 um the front end that holds two switches passes drc and pex in ``signoff run signoff/frontend.toml --only drc,pex``, and its own netlist matches the schematic.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - passes, no error in the kit's KLayout deck
   * - pex
     - passes with the own netlist, which matches the schematic and holds 209.9 fF of wiring
   * - lvs
     - fails while reading the schematic, because the sign-off tool has no device kind for the isolbox

With d1 at the outer edge of the n-ring (8.87 x 7.77 um) ``make lvs``, the kit's KLayout deck on the front end, reports a match with 131 devices and 57 nets on each side. The note on the extraction and LVS of the isolated well gives the evidence and the commands for the own netlist.

Extracted front end
-------------------

On the extracted front end (``make layout`` and ``make build/layout/frontend_extracted.spice``, simulated by every converter bench) the control node carries about 12 fF of wiring that the schematic lacks. With c2 at 5 x 5 um the latch then failed to flip when sample fell and the switch stayed on through hold. The note on the kick margin gives the runs.

The latch flip was checked in hand runs of the dc_linearity deck on the extracted front end, cut at 300 ns. The lift is the highest value of control above bottom within 1.5 ns of the rising kick edge, and the latch needs about 0.65 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Netlist
     - Lift (V)
     - Gate within 0.1 V of bottom
   * - typical
     - extraction of the present layout
     - 0.77
     - 0.7 ns after the kick edge
   * - slow
     - extraction with c2 at 5 x 5 um, c2 set to 6.5 x 8.5 um
     - 0.70
     - 1.7 ns after the kick edge

Limits of the check
-------------------

The operating point of the converter with every source at its level failed at the slow corner with "Timestep too small" at the isolbox junction (dinner), so the converter benches power the circuit up from zero (see the note on the operating point of the converter benches). Under mismatch the latch flip of c2 alone was not enough, and m34 and m36 were changed (see the note on the kick margin). The stress check covers the schematic without mismatch, not the extracted layout. It does not cover the n-well of top against the substrate, or hold leakage. Power-up is covered for a 1 us supply ramp only. In hand runs of the power-up deck a 10 us ramp with sample low at the fast corner left the latch set through hold, and its first rising edge of sample took m33's drain to gate to 1.89 V against 1.42 V. That case is not met; the note on the latch state at power-up lists the cures tried.
