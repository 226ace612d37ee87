Front end
=========

The front end holds the two bootstrapped top-plate switches and the comparator. Each switch (bootswitch) connects its input to one top plate while sample is high. The comparator compares the two top plates while compclk is high and holds both outputs low while it is low. It is a PMOS-input double-tail latched comparator with no bias network. spice/frontend.spice instantiates the three leaves with no wire loads of its own, because every bench simulates the extracted layout (see Layout).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vinp, vinn
     - input
     - converter inputs, 0 to 1.0 V each
   * - topp, topn
     - inout
     - top plates of the two DAC halves
   * - sample
     - input
     - tracking while high, from a kit buffer on vddd
   * - compclk
     - input
     - comparator evaluates while high, from a kit buffer on vddd
   * - compp, compn
     - output
     - decision, compp high when topp is above topn, both low in reset
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, ground

Comparator
----------

The first stage is a PMOS pair (M6, M7, 16 x 0.2 um in four fingers) under a PMOS tail (M5, 2 x 1 um). While compclk is low, the NMOS reset devices M8 and M9 hold the pair's drains (first_p, first_n) at ground. While it is high, the tail conducts and the drains charge toward vdd, the drain of the pair device with the lower gate voltage faster. The two 3.5 x 3.5 um cap_cmim integration capacitors C1 and C2 set the integration time and with it the noise. The long tail limits the current at 0 V common mode, where the pair would otherwise draw the most current and integrate for the shortest time. M22 is the pair of end dummies of the input-pair row, tied off on the tail.

The second stage is a latch of the StrongARM type. Its NMOS inputs M10 and M11 (16 x 1 um) are driven by the first-stage outputs, and the PMOS devices M16 and M17 hold both latch nodes at vdd in reset. The inputs have a 1 um channel, where the reverse short-channel effect lowers the threshold to about 0.25 V at the typical corner, so the latch trips while the input pair is still saturated at 0 V common mode. The cross-coupled pair M12 to M15 is 2 um wide because each latch node carries about 31 fF of wiring in the layout. The inverters M18 to M21 give outputs that are low in reset and drive the NOR2 latch that holds the decision.

The sources of the cross-coupled NMOS pair (source_p under M12, source_n under M13) are joined in reset through M23 and M24, two 0.5 x 0.13 um PMOS devices in series with their gates on the clock. Without them, a decision on a large residue leaves the losing side's source undischarged, and at the slow corner the other one does not climb back to the same level within the reset, which moves the next threshold by about 3 mV with the sign of the previous decision. Both sources end the reset near 0.65 V at the slow corner, where a PMOS still conducts well. The note on the comparator's memory after a decision on a large residue gives the trials and figures.

The tail and the reset devices are driven by two inverters of opposite skew. The tail inverter (M1, M2) switches at a lower clock level than the reset inverter (M3, M4), so the tail turns on before the reset lets go on a rising edge. This overlap lasts for one clock edge. It also gives the noise testbench a held clock level at which the tail is fully on while the reset conducts, as described below.

Testbenches
-----------

Each testbench instantiates the front end, a 1 ohm supply, kit buffers on sample and compclk, and a NOR2 latch on the outputs. Every figure is printed as ``name = number`` for the sign-off command.

The decision-time and offset decks and the model's threshold deck share benches/comparator_bench.spice, which loads each top plate with a cdac half behind a dacdriver, as in the converter, and drives them on the timing of a conversion:

.. list-table::
   :header-rows: 1

   * - Event
     - Time
     - As in a conversion
   * - supply, reference and inputs from zero, sample low
     - 0 to 20 ns, then hold to 64 ns
     - a power-up, with one cycle of hold for the boot capacitors
   * - sample high
     - 64 to 282.75 ns
     - start of cycle 0 to the falling edge of cycle 3 (218.75 ns)
   * - residue capacitor of the side that must win the first evaluation, vss to vref
     - 345.25 ns
     - the first switching, 62.5 ns after sample falls
   * - first evaluation, on the residue
     - 376.5 to 407.75 ns
     - cycle 5
   * - residue capacitor back to vss
     - 407.75 ns
     - the higher side switches on the falling edge
   * - measured evaluation
     - 439 to 470.25 ns
     - cycle 6

The switches need the whole tracking time, because the extracted switch's timer starts the boost only after about 52 ns at the slow corner. Every transient starts from the unpowered circuit with ``uic``, because the floating latch of a switch left the operating point unsolved in one mismatch sample (the note on the operating point of an offset level at 0 V common mode). The residue is the step that a conversion leaves before a decision near zero at that common mode: c4 (6 units, about 5.5 mV) below 0.14 V, c11 (496 units, about 455 mV) from 0.14 to 0.39 V, where d10 follows d11, and c8 (77 units, about 70 mV) above, where no decision comes before d11. Every top plate therefore stays at or above the common mode, and the measured evaluation follows one of the opposite sign with its kickback still on the floating plates. ngspice's maximum step is 2 ns in every transient, so the quiet part of the tracking costs little, and the clock's breakpoints and the truncation error keep the steps short through each evaluation.

Each threshold search bisects a window and then tries once any bound of the last cell that no level has tested. A threshold beyond that bound moves the window past it at twice its width, and the bisection goes on, so a threshold in an edge cell costs one level more and one outside the window is still found. A search fails after five moves or at a level with no single decision. The thresholds are taken after a first decision of each sign, and their difference is printed as ``memory_mv`` (after a negative decision less after a positive one).

comparator_delay
    The switches sample the common mode plus and minus 0.5 mV, and the residue makes the first decision the opposite one. The decision time runs from compclk crossing vdd/2 at the front end to the winning output crossing vdd/2 in the measured evaluation. Both polarities are run and the larger time is printed as ``decision_ns``. A side that has not won by the end of the record counts the whole window, so a wrong decision shows as a time over the limit. The run fails if the first decision does not have the sign of its residue. When both decisions at 1 mV are right, the threshold is searched after each sign, 3 steps over plus and minus 1 mV and then 2 steps over the four cells from two below the first threshold's to one above it, both to 0.25 mV.

comparator_noise
    The figure is an estimate from .noise, because the devices are silent in a transient. A short transient with 1 mV at the input gives the integration time, from the clock edge to the first latch node falling through vdd/2, and the first-stage output level at that moment (the trip level). A bisection on the DC level of compclk, driven from the 50 ohm clock source without the kit buffer, then holds the first stage at that trip level with tail and reset both conducting. At that point an AC run gives the first-stage gain, and .noise integrates the input-referred density of the first-stage output from 1 kHz to 1/(2 T_int). The bench resistors are noiseless, because the sampled kT/C of the top plates is budgeted apart from the comparator. The run fails if the held point misses the trip level by more than 50 mV or if the first-stage gain is below 2. The converter configuration loads the top plates with the two cdac halves (benches/comparator_noise.sp). The front-end configuration loads each with one cap_cmim of a cdac half's total area, 39.25 x 39.25 um with its bottom plate at vref (benches/frontend_noise.sp). Both share benches/comparator_noise_bench.spice.

comparator_offset
    The threshold is searched twice at each common mode, after a first decision of each sign: 7 steps over plus and minus 20 mV after a negative one, then 2 steps over the four cells from two below that threshold's cell to one above it, both to 0.31 mV, so both thresholds lie on one grid. Each level samples the difference, takes the opposite decision on the residue and reads the outputs at 456.5 ns, 17.5 ns into the measured evaluation. The threshold that lies further from zero is printed as ``offset_mv``, so any memory of the last decision is in the figure. The run fails if a level that bounds a threshold did not follow a first decision of the opposite sign, or if a search fails as above. The sign-off command runs it on 16 mismatch samples at the typical corner. The model's threshold deck (benches/model.py) searches the same way without mismatch, in 7 steps over plus and minus 2.5 mV and 5 over plus and minus 0.5 mV, to 39 and 31 uV.

Layout
------

The front end is drawn by layout/frontend.tcl, which sources layout/comparator.tcl and layout/bootswitch.tcl, and is built by ``make layout`` into build/layout/frontend.gds. Every device comes from the kit's Magic generators, and the wiring is drawn as boxes by the scripts. The cell is 179.9 x 52.4 um (9426 um2 as the bounding box). The comparator (44.0 x 32.6 um) sits on the axis, switch xswitchp (65.0 x 29.3 um) to its left and xswitchn, its mirror image, to its right, each with its vout at the height of the comparator's input, so the two top-plate routes are mirror images of equal length. The ports are labelled on Metal3: vinp and vinn at the outer edges, topp and topn at the top edge above the two junctions, where the DAC halves attach, sample, compclk, compp and compn at the bottom edge, and vdd and vss as straps along the top and bottom.

.. image:: frontend_layout.png

The comparator has three rows, NMOS at the bottom, the input pair in the middle and PMOS on top, each device in its own guard ring. The input pair is one row of ten 4 um fingers in one diffusion: a dummy, M6, M6, M7, M7, M7, M7, M6, M6 and a dummy, so both centroids lie on the axis. The dummies have gate, source and drain on the tail (M22 in the schematic). M8/M9, M10/M11, M12/M13, M14/M15, M16/M17, M18 to M21, M23/M24 and C1/C2 are mirror images about the axis with their gates in the same direction. M23 and M24 sit in the PMOS row between M2 or M4 and M14 or M15, in one well with their neighbours. Each latch source rises to its own half on Metal3, and the two halves meet on Metal3 across the axis above the input pair. Each differential pair of tracks runs between vdd and vss shield tracks, so both halves see the same neighbours. The clock inverters and the tail M5 sit on the axis.

The switch is one row of NMOS and one row of PMOS in columns, with the two halves m32 and m38, m34, m36 and m39 in the isolated p-well of an isolbox of 11.89 x 10.77 um (outer edge of its n-ring), the kick diode m41 in an isolbox of its own (4.48 x 5.07 um, its n-ring on kick), and m33, m35 and m37 in the n-well of top above them. Its capacitors lie on Metal5 and TopMetal1 over the devices.

The drawn front end is checked by ``signoff run signoff/frontend.toml``: DRC in the kit's KLayout deck, and the extraction check, which matches the project's own extracted netlist (layout/extract.py) against spice/frontend.spice and requires at least half of Magic's capacitance. Its LVS stands open, because the sign-off command's schematic reader has no device kind for the isolbox, and ``make lvs`` (layout/lvs.py, the kit's KLayout LVS deck on the same GDS) stands in. The notes on the isolbox extraction and the front-end LVS give the details.

Results
-------

The extracted figures come from the ``.ci/run`` of commit 2b64122 on a clean clone (``signoff run`` of both configurations), on the project's own extraction of the drawn front end with the DAC, drivers and logic boundary from their schematics. The schematic figures come from ``signoff sim signoff/ikabin.toml BENCH --corner CORNER --schematic`` on the same sources, run by hand on 2026-12-21 between 02:19 and 03:18 UTC. Where no schematic figure is given, that run was not made or was stopped to free the machine. The decision_ns and offset_mv rows were taken with the testbench's earlier 60 ns of tracking.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic, vcm 0 / 0.25 / 0.5 V
     - Extracted, vcm 0 / 0.25 / 0.5 V
     - Limit
   * - noise_uv (converter configuration)
     - typical
     - 203.1 / 192.8 / 192.4
     - 168.6 / 166.2 / 157.8
     - 400
   * - noise_uv (converter configuration)
     - slow
     - 154.9 / 143.3 / 142.1
     - 136.2 / 124.9 / 123.3
     - 400
   * - noise_uv (converter configuration)
     - fast
     - 242.6 / 240.5 / 225.9
     - 216.7 / 193.7 / 193.3
     - 400
   * - noise_uv (front end alone)
     - worst of the three corners
     - not run
     - 216.7 at fast, 0 V
     - 400
   * - decision_ns
     - slow
     - 2.46 / 2.92 / 5.74
     - 3.97 / 4.60 / 8.63
     - 10
   * - offset_mv, mean +-3 sigma of 16 samples
     - typical
     - not run
     - -5.77 to 4.08 (worst at 0 V)
     - +-20

The extracted noise is lower than the schematic's because the drawn latch nodes carry about 31 fF each, so the latch trips later and the first stage integrates longer. The same load makes the decision slower, most at 0.5 V common mode. The converter figures on the extracted front end are in the README's results table (dc_linearity 0.4 to 0.8 LSB, full scale 1.9671 to 1.9692 Vpp, SINAD 62.18 dB, 17.50 uW, ripple shift at most 0.159 LSB). On the schematic front end, dc_linearity at the slow corner stopped with "Timestep too small" in its transient, and the other converter benches were not rerun on the schematic after the last change of the switch. The front end covers 9426 um2 as its bounding box (build/layout/frontend.gds of commit f47a11e, the same as before M23 and M24) and carries 728.6 fF of wiring capacitance in the sign-off command's figure (``signoff run signoff/frontend.toml --only pex``, commit f47a11e), against 720.9 fF on the same sources without M23 and M24.

The runs below were made on the extracted front end of commit f47a11e, which added M23 and M24, with ``signoff sim signoff/ikabin.toml BENCH --corner CORNER`` (comparator_offset with ``--samples 2``) and ``signoff sim signoff/frontend.toml comparator_noise --corner fast``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Extracted, vcm 0 / 0.25 / 0.5 V
     - Limit
   * - decision_ns
     - slow
     - 3.99 / 4.58 / 29.86 (wrong decision)
     - 10
   * - decision_ns
     - typical
     - 2.80 / 3.06 / 4.00
     - 10
   * - decision_ns
     - fast
     - 2.23 / 2.35 / 2.76, no row value at 0 and 0.25 V
     - 10
   * - noise_uv (front end alone)
     - fast
     - 217.2 / 193.7 / 193.3
     - 400
   * - offset_mv of two mismatch samples
     - typical
     - -2.03 and no value / -2.03 and 0.78 / 0.78 and no value
     - +-20

These runs were made with the testbench that tracked for 59 ns. The wrong decision at 0.5 V at the slow corner came from top plates that the extracted switches had not yet sampled when the tracking ended, which left them 1.43 mV apart from the sampled difference (the note on the held offset at 0.5 V in the comparator decision-time testbench). At the fast corner comparator_delay decided right at all three common modes, but its threshold search stopped at 0 and 0.25 V where the threshold lay in an edge cell of its window (the note on the threshold search of the decision-time testbench at the fast corner). Of the two offset samples, one at 0 V stopped with "Timestep too small" at the isolbox of a switch, and one at 0.5 V stopped where its second search found the threshold one cell above the first, the same limit of the search window. The same offset run on the front end without M23 and M24 also gave no value for two of its six runs, both at 0.25 V.

The testbench now tracks for 218.75 ns and its searches decide a threshold in an edge cell. The runs below were made on the extracted front end with ``signoff sim signoff/ikabin.toml comparator_delay --corner CORNER`` at commit 644073d and ``signoff sim signoff/ikabin.toml comparator_offset --corner typical --samples 3`` at commit 4d047d4.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Extracted, vcm 0 / 0.25 / 0.5 V
     - Limit
   * - decision_ns
     - slow
     - 4.00 / 4.59 / 8.47
     - 10
   * - decision_ns
     - typical
     - 2.80 / 3.06 / 4.00
     - 10
   * - decision_ns
     - fast
     - 2.23 / 2.35 / 2.76
     - 10
   * - memory_mv, to 0.25 mV
     - slow, typical, fast
     - 0 / 0 / 0, 0 / 0 / 0, -0.25 / -0.25 / -0.25
     - printed
   * - offset_mv, mean +-3 sigma of three mismatch samples
     - typical
     - no value / -5.97 to 3.78 / -5.22 to 3.44
     - +-20

Every decision is right, and every threshold search gave a value. At the fast corner each search after a positive decision took the extra level at the edge of its window, and the one-cell memory there stands for thresholds either side of a cell edge (the note on the threshold search of the decision-time testbench at the fast corner). The offset samples give -2.03, -2.03 (0 V), 0.78, -2.03, -2.03 (0.25 V) and 0.78, -1.72, -1.72 mV (0.5 V), each with a memory of 0. The run of sample 1 at 0 V gave no value, because the operating point of its second level (+10 mV, so vinn at -5 mV) does not converge, with gmin and source stepping both failing and ngspice naming a node of the extracted switch that carries a cap_cmim (a_n9004_4054#). The deck of commit 1d32d5d, with 60 ns of tracking, stops at the same level of the same sample (``signoff sim signoff/ikabin.toml comparator_offset --corner typical --samples 2 --at vcm=0.0``), since the operating point comes before any of the testbench's edges. Raising the operating point's iteration and stepping counts, a smaller gmin or a 1e15 ohm shunt on every node did not make it converge in runs by hand of that operating point alone on the same netlist (the note on the operating point of an offset level at 0 V common mode).

Planted faults
--------------

tests/faults/comparator_tail_width.patch narrows the tail M5 from 2 um to 0.2 um in the schematic and in the layout script, a tenfold slip in the width. Applied to a copy of the project by ``signoff run signoff/ikabin.toml``, it must make comparator_delay fail at the slow corner. Since the front end is simulated from its extraction, the slip is drawn as well. The layout script places its routes from the generated device's own geometry and laps each one onto what it joins, so the narrow device keeps its connections and the patched copy extracts as its schematic; the starved comparator then takes 17.35 ns at 0 V and 19.69 ns at 0.25 V common mode and does not decide within the window at 0.5 V (``signoff sim signoff/ikabin.toml comparator_delay --corner slow`` on a patched copy of commit f47a11e, extracted front end). With the testbench's 218.75 ns of tracking the same run on a patched copy of commit 4d047d4 gives 17.33 ns at 0 V and 19.66 ns at 0.25 V, and again no decision within the window at 0.5 V. The note "Planted comparator fault and the narrow tail device" tells how the first version of the script lost the narrow device's connections.

tests/faults/layout_input_via.patch leaves out the via1 that joins the metal2 route of the comparator's positive input to the metal1 riser of the gates of M6, so those gates float. Applied to a copy of the project by ``signoff run signoff/frontend.toml``, the layout is rebuilt and ``make lvs`` must report a mismatch. The sign-off command's own LVS cannot serve here (see Layout), and its extraction check stops on the mismatch as a check that cannot run rather than failing, so the fault is caught by the stand-in. On a patched copy of commit f47a11e, ``make layout`` and ``make lvs`` report a mismatch, with 63 nets in the layout against 62 in the schematic.
