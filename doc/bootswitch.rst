Sampling switch
===============

Each top plate is sampled by a bootswitch, an NMOS switch of two 6 um by 0.13 um halves in series (m32 from vin to middle, m38 from middle to vout) whose common gate is lifted by a 150 fF cap_cmim boot capacitor while sample is high. The switch sits in an isolated p-well (the kit's isolbox) whose well node, bottom, is also the bottom plate of the boot capacitor. While the gate is boosted, bottom follows vin, so the gate, the well and every device around them ride on the input. In hold, middle is joined to the well, so the input's leakage through m32 goes to ground and not onto the top plate. No device of the cell is ever asked to hold more than its own supply: every pair of terminals stays within vdd + 0.1 V as a transient maximum, including the start of tracking with the top plate left a few millivolts above ground by the last conversion, and supply ramps of 1 us, 10 us and 1 ms with sample high or low.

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

In hold, bottom is held at vss by m31 and the boot capacitor is recharged to vdd through m37. The gate sits at bottom, so both halves are off with their well at ground, and m39 holds middle at the well.

When sample rises, hold falls first and m39 lets go of middle. The floating latch formed by m33 to m36 is then set by the falling edge on the kick capacitor c2, two inverter delays later. The gate takes the top of the boot capacitor, about 0.82 vdd, while bottom is still at vss. For the first 15 to 30 ns the switch therefore conducts as a plain NMOS pair with its gate near vdd, helped by the PMOS m28 from vin to vout for inputs above the NMOS's reach. This unboosted start brings vout near vin before any boosted voltage appears, so the gate never stands vin + vdd above a top plate that is still low.

A slow timer (m13 to m15 with c5) then raises boost. The transmission gate m29 and m30 connects bottom to vin, m28 opens and the whole floating well rises to the input, with the gate at vin plus the capacitor voltage. The well rises with a time constant of a few nanoseconds, set by the long transmission gate and the 100 fF anchor c3, so that the keepers m35 and m36 can carry the latch node control along. From here to the end of tracking the switch is a constant-Vgs switch with no body effect, because its well is at vin.

When sample falls, hold rises and m39 joins middle to the well, both still at the input. The rising edge on c2 then flips the latch while bottom is still tied to vin. m34 returns the gate to bottom, which opens both halves with the same gate swing at every input level. The transmission gate opens, m31 returns bottom, and with it the gate and middle, to vss, and m37 recharges the capacitor. In hold m38 sees only the top plate against ground, and whatever m32 passes from the input ends in the well.

The latch node control is moved only through c2 and m41. Any device from control, gate or top to a node of the vss domain would see vin + vdd across it. For the same reason the well moves slowly in both directions, and c4 from delay1 cancels the common-mode part of the turn-on kick, which otherwise pulls bottom below ground.

m41 is an NMOS diode from kick to control (gate, drain and bulk on kick) in its own isolbox, whose p-well and n-ring are both on kick. In hold kick is at vdd and control at top, so m41 is off. Should the latch stand set in hold, with control at bottom, m41 lifts control past the latch's threshold against the keeper m36 and clears it. This gives the latch a state in hold that does not depend on how fast the supply came up. While tracking, kick is at ground and control at the input, so m41 is reversed, and when sample falls control rises above kick with the latch. With sample high during power-up kick stays low, the latch may come up either way, and the first falling edge of sample clears it as in any other sample.

Sizing
------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - m32, m38, switch halves
     - 6 um / 0.13 um each
     - 435 ohm in series on the schematic at the slow corner with 1.0 V input, under the 500 ohm target, which the drawn switch misses there. m38's drain gives 6 to 9 fF at vout when off
   * - m39, middle to the well
     - 0.3 um / 0.13 um
     - holds middle at the well against the input's leakage through m32, leaving 0.056 mV/us of input-dependent droop for inputs of 0.05 and 0.95 V
   * - c1, boot capacitor
     - 10 x 10 um
     - 150 fF against about 30 fF of gate load, so the gate gets about 0.82 vdd
   * - m28, unboosted start
     - 1 um / 0.13 um PMOS
     - brings high inputs onto vout before the boost
   * - m29, m30
     - 0.15 um / 1 um
     - the well moves in a few nanoseconds, slow enough for the keepers
   * - m31
     - 0.3 um / 1 um
     - ties the well to vss in hold, twice the width of m29 and still slow enough for the keepers
   * - c2, kick capacitor
     - 6.5 x 8.5 um
     - 83 fF against about 20 fF on control, 12 fF of it wiring, so the kick still flips the latch on the extracted layout
   * - m34
     - 2 um / 0.13 um
     - pulls the gate to the well fast enough that the flip outruns the keeper under mismatch
   * - m35, m36, keepers
     - 0.3 um / 0.5 um, 0.3 um / 1 um
     - hold the latch through well motion, weak enough for the kick; m36 is the one the kick must beat
   * - m41, latch clear in hold
     - 0.3 um / 0.5 um
     - beats m36 in hold at every ramp, and no stronger, because its current flows into the well when it acts
   * - c3, anchor
     - 8 x 8 um
     - holds bottom while the latch is set
   * - c4, kick cancel
     - 4.2 x 4.2 um
     - keeps bottom above -0.03 V at the turn-on kick with both switch halves on the gate
   * - m13, timer
     - 0.15 um / 4 um, with c5 of 5 x 5 um
     - 15 to 30 ns of unboosted start over the corners
   * - c6 to c16
     - 1.8 x 1.8 um
     - limit the overshoot of the small logic nodes, which reached vdd + 0.13 V at the slow corner
   * - d1, isolbox of m32, m34, m36, m38, m39
     - 11.89 x 10.77 um
     - outer edge of the drawn n-ring, as the kit defines the device
   * - d2, isolbox of m41
     - 4.48 x 5.07 um
     - the same, with its n-ring on kick

The n-ring of d1 is tied to vdd. The n-ring of d2 is on kick with its p-well, so its inner junction never carries a voltage. With that ring on vdd, dc_linearity at the fast corner stopped with "Timestep too small" at that junction (``signoff sim signoff/ikabin.toml dc_linearity --corner fast`` on commit 7b40ae1), as the isolated well of the switch has done at random in earlier runs. The PMOS devices m33, m35 and m37 have their n-well at top, which reaches vin + vdd against the substrate. That well-to-substrate junction is not a terminal of the kit's MOS model, so the stress check does not see it. The capacitors with one plate on vss (c3, c5 to c16) have vss as their first, top plate, because the layout shares one TopMetal1 plane among them.

Results
-------

The figures come from the schematic netlist of commit 07f2ee1. The fast rows and the power-up come from ``make stress``, the typical and slow rows from ``python3 -m benches.stress --corner typical --corner slow --startup none`` (runs in build/stress/CORNER). Ron is taken with 20 uA through the switch 190 to 250 ns into tracking. The off-state capacitance at vout is taken from the current of a 5 mV/ns ramp on vout during hold, with vin at 0.5 V, and at vout = 0 it is lowered by the switch's own leakage at 85 C. The supply power is the vdd charge of one full sample at 1 MS/s with vin at 0.5 V. The held step is the change of the top plate from 1 ns before the falling edge of sample to 20 ns after it. The Ron column is the schematic's. The drawn switch has a higher Ron, and misses 500 ohm at the slow corner and at ff, 85 C, 1.08 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ron at vin 0, 0.5, 1.0 V (ohm)
     - Off capacitance at vout 0, 0.5, 1.0 V (fF)
     - Supply power (uW)
     - Held step at 0.05 and 0.95 V (mV)
   * - typical (tt, 27 C, 1.2 V)
     - 283, 297, 310
     - 6.64, 6.20, 5.90
     - 0.35
     - -3.59, -4.61
   * - slow (ss, -40 C, 1.08 V)
     - 380, 407, 435
     - 6.71, 6.27, 5.96
     - 0.25
     - -3.07, -3.75
   * - fast (ff, 85 C, 1.32 V)
     - 249, 282, 291
     - 6.55, 7.95, 8.71
     - 0.69
     - -4.35, -5.75
   * - fast at low supply (ff, 85 C, 1.08 V)
     - 338, 385, 406
     - 6.55, 7.99, 8.83
     - 0.37
     - -3.49, -5.13

The tracking error 1 ns before sample falls is under 1 uV at every corner for the 0.05 and 0.95 V steps.

The held step grows with the input, by 1.0 to 1.6 mV over 0.9 V. Most of it is the charge of the two halves and the drain junction of m38, whose well falls from vin to vss after the switch has opened. Differentially it is a sampling gain about 0.15% low. The model's gain comes from DAC steps, so this error is not in it unless it is added.

Hold droop
----------

The droop deck samples the plate level (0.04 or 0.5 V) on a switch loaded by a DAC half with its bottom plates at vref and 30 fF of comparator load. 100 ns after sample falls the input moves in 20 ns to 0.05 or 0.95 V, and the droop is the plate's slope from 200 ns to 2.2 us after sample falls. The input-dependent part is the droop with vin at 0.95 V less that with vin at 0.05 V at the same plate level, and ``make stress`` fails when it exceeds 0.1 mV/us in magnitude at either plate level. The first row is the switch before it was split (the netlist of commit 23521cf through the same deck at the fast corner). The others are from the runs of the results above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Plate 0.04 V, vin 0.05 and 0.95 V (mV/us)
     - Input-dependent part (mV/us)
     - Plate 0.5 V, vin 0.05 and 0.95 V (mV/us)
     - Input-dependent part (mV/us)
   * - fast, single 3 um switch
     - 0.080, 0.853
     - 0.773
     - -0.399, 0.003
     - 0.401
   * - typical
     - -0.018, -0.018
     - 0.000
     - -0.060, -0.060
     - 0.000
   * - slow
     - 0.000, 0.000
     - 0.000
     - -0.001, -0.001
     - 0.000
   * - fast
     - -1.162, -1.157
     - 0.005
     - -3.986, -3.982
     - 0.004
   * - fast at low supply
     - -1.189, -1.133
     - 0.056
     - -3.992, -3.952
     - 0.040

The plate itself now falls at 85 C, by 1.2 mV/us at 0.04 V and 4.0 mV/us at 0.5 V. That is m38's subthreshold current from the plate into middle at ground. It follows the plate, which the DAC sets, and not the input. Both plates end a conversion within a few millivolts of each other, where their droops match. Early in a conversion the higher plate loses more, which changes the effective weight of the first capacitors in proportion to their size, the kind of error that the start-up calibration measures. With m39 taken out of the same netlist (middle left floating in hold) the input-dependent part at the fast corner was 0.448 and 0.292 mV/us, so the series pair alone does not cure the leak. The input-dependent part that remains at 1.08 V comes from m28, the PMOS from vin to vout, whose gate in hold stands only vdd - vin above its source. With m28 taken out of the netlist the figures at ff, 85 C, 1.08 V fell from 0.056 and 0.040 to 0.006 and 0.005 mV/us (droop deck run by hand on the netlist of 07f2ee1). With the input at 1.0 V at a 1.08 V supply the input-dependent droop exceeds 0.1 mV/us.

middle returns from the input to ground with the well in hold and couples into the top plate. At the fast corner the held step 20 ns after sample falls, with the input at the plate level, is -5.09 mV at 0.04 V and -5.59 mV at 0.5 V, against -4.85 and -5.65 mV with m39 taken out, so the return of middle moves the plate by -0.23 and +0.06 mV. Between 20 and 100 ns the plate moves by 0.11 and 0.34 mV, which is the droop itself.

Converter on the extracted front end
------------------------------------

dc_linearity was run on the extracted front end with the split switch (``signoff sim signoff/ikabin.toml dc_linearity --corner CORNER`` on commit 07f2ee1, six conversions, codes from the design weights). The earlier figures are those of the single-device switch in the sign-off run of commit 0e114d8.

.. list-table::
   :header-rows: 1

   * - Corner
     - Endpoint error, split switch (LSB)
     - Full scale, split switch (Vpp)
     - Endpoint error, earlier (LSB)
     - Full scale, earlier (Vpp)
   * - typical
     - 0.4
     - 1.9671
     - 0.6
     - 1.9671
   * - slow
     - 1.4
     - 1.9629
     - 0.8
     - 1.9692
   * - fast
     - 0.4
     - 1.9671
     - 0.4
     - 1.9671

The limits are 2 LSB and 1.9 to 2.05 Vpp. At the slow corner the codes of five inputs equal those at the typical corner, and the -0.9 V input, the first conversion of the deck, gives 41 instead of 43. That conversion samples during the first tracking period after the 20 ns power-up, with sample high from the start, so the boot capacitor has not yet been charged in hold and kick has not fallen to set the latch. In a hand run of the same deck the n top plate stood at 0.9537 V at the end of that tracking period against 0.9500 V at vinn, while the p plate had settled. The single-device switch showed the same in a hand run of the deck of commit 23521cf, with the n plate at 0.9514 V, and gave codes 43, 231, 418, 605, 792 and 979 against 41, 230, 418, 605, 793 and 980 now.

Terminal stress
---------------

The rule is that every device of the cell stays within vdd + 0.1 V between any two of its terminals (gate, drain, source, bulk, both plates of a capacitor, the three nodes of the isolbox) as a transient maximum. ``make stress`` runs benches/stress.py, which checks it at the fast corner and at the fast corner with a 1.08 V supply, the two corners where the boosted gate stands highest above a top plate that lags, and runs power-up decks at the slow and fast corners. Every corner can be run with ``--corner`` and ``--startup`` (``--startup none`` leaves the power-up decks out), and ``--worst N`` lists the N highest pairs.

For each corner the script writes three plain ngspice decks from benches/stress.sp under build/stress/CORNER, and three more at the power-up corners, and runs them with the corner header of ``make corners``, two decks at a time. The stress deck holds two converter halves of switch, cdac, dacdriver and 30 fF of comparator load. One half pair is driven with an alternation of 0.95 and 0.05 V (the other side with its complement), the other with a 468.75 kHz sine of 0.445 V amplitude around 0.5 V, both from 50 ohm and both for four samples at 1 MS/s. The driver inputs are switched in the order that a monotonic conversion of the same input gives, so each conversion leaves the top plates between 0 and 5 mV. For the alternation the bottom plates return to vref half a cycle after sample rises, so tracking starts from the low top plate. For the sine they return with the rising edge of sample, as in the sequencer. The supply ramps up from zero with sample low, so the latches start as they do at power-up. Each terminal pair of every device of the four switches is taken as the maximum of its absolute difference over the whole transient.

The second deck measures Ron, off-state capacitance and supply charge, and the third the hold droop. The power-up decks ramp the supply from zero to vdd in 1 us, 10 us and 1 ms and hold four switches, each with its kit buffer and a cdac with its bottom plates at vref. Two see sample high through the ramp, falling 200 ns after it, and two see sample low, rising 200 ns after it for one tracking period. Each pair then takes one more ordinary sample. The inputs step to 0.05 V on one switch and 0.95 V on the other as the ramp ends. Through a ramp longer than 1 us the maximum time step is a thousandth of the ramp, and from the end of the ramp a source of its own forces a time point every nanosecond, so the 1 ms deck costs about as much as the 10 us one. Every terminal pair of the four switches is held to the same rule over the whole transient, and the tracking error at the end of the ordinary sample to 0.5 mV. The script exits non-zero when a pair exceeds vdd + 0.1 V, Ron exceeds 500 ohm, a tracking error exceeds 0.5 mV, the input-dependent droop exceeds 0.1 mV/us, the netlist holds a device model that it cannot name terminals for, ngspice fails or aborts its transient, a measurement fails, or any expected value is missing.

``make stress`` now runs twelve decks, two at a time, in 1 minute 55 seconds of wall time, against six decks in 50 seconds before the droop deck and the 10 us and 1 ms ramps were added (both ``make stress`` on the shared 8-core machine with other simulations running, the first on commit 23521cf, the second on 07f2ee1).

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst pair of the cell (V)
     - Limit (V)
   * - typical
     - 1.239, m39 drain-gate
     - 1.30
   * - slow
     - 1.134, m1 gate-source
     - 1.18
   * - fast
     - 1.347, m13 drain-gate
     - 1.42
   * - fast at low supply
     - 1.104, m13 drain-gate
     - 1.18
   * - power-up in 1 us, 10 us, 1 ms, slow
     - 1.150, 1.143, 1.141 (m39 drain-gate, m39 drain-gate, m2 gate-source)
     - 1.18
   * - power-up in 1 us, 10 us, 1 ms, fast
     - 1.347 at every ramp, m13 drain-gate
     - 1.42

The worst pairs of the cell are overshoots of small logic nodes (hold, the timer's supply-side node charge), the undershoot of the kit buffer that drives sample, and m39 between hold and middle when middle is kicked below the well as the gate falls. Every first sample after power-up tracks to within 1 uV. With m41 taken out of the same netlist the 1 ms ramp at the fast corner reaches 2.03 V, while the 10 us ramp there and both ramps at the slow corner pass.

Layout
------

layout/bootswitch.tcl draws the cell bootswitch (proc draw_bootswitch) with the kit's Magic generators for the transistors and hand-drawn boxes for everything else. It is 65.0 um wide and 29.3 um high. The transistors stand in two rows, NMOS below and PMOS above, in columns that follow the signal path from sample at the left to the switch at the right. Metal1 tracks run in three channels: below the NMOS row for their sources and drains, between the rows for the gates, and above the PMOS row for their sources and drains. Metal2 runs vertically from each terminal to its track, and nets that use more than one channel are joined by metal2 in the gaps between columns. The long nets of the core (hold, kick, vss, vin, bottom, vout, control and gate) keep fixed gaps, against which the capacitors above are placed. vss and vdd are metal2 rails along the bottom and top edges. The tap strips under the NMOS row and over the PMOS row are tied where source drops cross them.

Each isolbox is drawn as the kit's own isolbox is built: an n-ring of NWell 1.05 um wide with an n+ ring and contacts, nBuLay 0.4 um inside the ring's outer edge, and the diode recognition layer over the ring. The hole of d1 holds m36, m34, m32, m39 and m38 over a p+ tap strip on bottom, 0.6 um from the ring, and its ring goes to the vdd rail on metal2 up its right side. m35, m33 and m37 stand in a separate n-well on top above it, with their own tap strip. d2 stands at the right edge with m41 over a tap strip on kick, and metal1 joins its ring to that strip.

The capacitors sit on Metal5 and TopMetal1 above the devices. The eleven 1.8 um capacitors stand in two rows over the NMOS row and c5 above the PMOS row, each with its bottom plate on the net below it, and one TopMetal1 plane over them and c3 is vss. A small capacitor that would come within 0.3 um of its neighbour moves right as far as its via stack allows. c3 and c1 share their bottom plate, bottom, at the lower right, with c1 beside c3 under the riser of its top plate. c2 and c4 stand above the PMOS row. c2 fills the width between c4's TopMetal1 and the landing of control at m35's drain, and the height from the vss plane's TopMetal1 spacing to the top edge, with the via stack of kick below its lower edge. Each connection from metal2 to Metal5 is a via stack with 0.6 um landings on Metal3 and Metal4, and the rest of Metal3 and Metal4 is free, so routes of the level above must keep clear of those landings.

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

The front end that holds the two mirrored switches, with their top-plate routes unchanged, was checked on commit 07f2ee1:

.. list-table::
   :header-rows: 1

   * - Check
     - Command
     - Result
   * - drc
     - ``signoff run signoff/frontend.toml --only drc``
     - passes, no error in the kit's KLayout deck
   * - pex
     - ``signoff run signoff/frontend.toml --only pex``
     - passes with the own netlist, which matches the schematic and holds 720.9 fF of wiring in the front end
   * - lvs
     - ``make lvs``
     - the kit's KLayout deck reports a match with 139 devices and 61 nets on each side
   * - comparator noise
     - ``signoff sim signoff/frontend.toml comparator_noise --corner fast``
     - 216.7 uV at worst, at 0 V common mode, against 400 uV
   * - planted layout fault
     - ``patch -p1 --dry-run < tests/faults/layout_input_via.patch``
     - still applies to layout/comparator.tcl, 23 lines lower

The sign-off command's own LVS still fails while reading the schematic, because it has no device kind for the isolbox. The note on the extraction and LVS of the isolated well gives the evidence and the commands for the own netlist.

Extracted front end
-------------------

On the extracted front end (``make layout`` and ``make build/layout/frontend_extracted.spice``, simulated by every converter bench) the control node carries about 12 fF of wiring that the schematic lacks. With c2 at 5 x 5 um the latch then failed to flip when sample fell and the switch stayed on through hold. The note on the kick margin gives the runs.

The table below comes from the single-device switch and was not repeated after the switch was split. The dc_linearity runs of the converter on the extracted front end (see the front-end and converter results) convert at the typical, slow and fast corners, which they cannot do unless the latch flips on every sample.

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

The operating point of the converter with every source at its level failed at the slow corner with "Timestep too small" at the isolbox junction (dinner), so the converter benches power the circuit up from zero (see the note on the operating point of the converter benches). Under mismatch the latch flip of c2 alone was not enough, and m34 and m36 were changed (see the note on the kick margin). The stress check and the droop deck cover the schematic without mismatch, not the extracted layout. They do not cover the n-well of top against the substrate. The droop is held at the two plate levels and two input levels named above, over 2 us, and not over a whole conversion. Power-up is covered for supply ramps of 1 us, 10 us and 1 ms, linear from zero.
