Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the locked limits and the plan, and a second reading of the plan added three cases (C1 to C3). C1 to C3 were worked through by hand against the plan and the cycle table. C2 and C3 are now run in the engine bench and the engine's tests, and C1 has its constraint in the flow, which times it on the routed logic. Each row gives the failing case, its severity, the fix, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - fatal
     - A 1.14 um unit at the fast corner (cap bcs scales the MIM area term but not its perimeter) with 115 fF of top-plate parasitic gives 1.895 Vpp, under the 1.9 Vpp floor.
     - Unit of 1.2 x 1.2 um (2.14 fF at bcs), top-plate parasitic kept under 90 fF a side.
     - ``dc_linearity.full_scale_vpp`` at every corner.
   * - R2
     - serious
     - A 1.14 um square is under MIM.f, and one 20 pF decoupling device is over MIM.g.
     - Unit of 1.2 um, decoupling as four devices of 57.7 x 57.7 um.
     - ``tests/test_mim_rules.py`` on the cdac and ikabin_core netlists.
   * - R3
     - fatal
     - At +-90% one LSB of model agreement is 0.21% of gain, about 5 fF of top plate, and the PSP junctions move with common mode.
     - The model takes each capacitor's step and time constant from a DAC deck at each corner and at the six input levels.
     - ``model.agreement_lsb`` at every corner, from the DAC deck of ``benches/model.py``.
   * - R4
     - fatal
     - Phase-one ties on a 70% sine leave an outer window empty, so p4 comes out near 4.1 and SNDR near 51.7 dB.
     - Keep the vector nearest mid-scale among equal low bits, and calibrate on band-limited Gaussian noise.
     - ``engine_bench`` (the sine streams, one starting on a turning point, and every Gaussian stream) and ``calibration_sets``.
   * - R5
     - serious
     - Gap vectors of different k share codes, and one read-modify-write a conversion loses a count.
     - Every window counts every code in its span with its own counters, and the peak level is the median over both windows.
     - ``engine_bench`` stream gauss_overlap, bit for bit against ``ikabin/calibration.py``.
   * - R6
     - serious
     - The kit SRAM flattens to 57,586 transistors, about 45 CPU minutes a corner.
     - No memory macro: counters in flip-flops.
     - ``logic_flow`` (no macro in the routed logic) and ``engine_reset``.
   * - R7
     - serious
     - Noise puts conversions inside the d11 gap, and the running maximum takes one.
     - Pick the gap ends again in phase three as the outermost bins above half the peak level.
     - ``engine_bench`` streams at 0 and 400 uV of decision noise, ``tests/test_calibration.py`` (a stray code inside a gap) and ``calibration_sets``.
   * - R8
     - serious
     - ``.noise`` on a clocked comparator has zero gain with the clock held high or low.
     - Hold the clock at the level where the first stage sits at its trip point, and integrate over 1/(2 T_int) with T_int from a transient. The deck prints the gain and fails below a floor.
     - ``comparator_noise`` at every corner and common mode.
   * - R9
     - serious
     - A classic bootstrap takes V_GD to 2.2 V at the fast corner when a +90% input meets a top plate left at 24 mV.
     - A switch topology that keeps every terminal pair within vdd + 0.1 V.
     - ``make stress`` at ff, 85 C and 1.32 V and at ff, 85 C and 1.08 V.
   * - R10
     - serious
     - The noise budget left out the DAC's own 0.48 LSB level and used a 1.95 mV LSB, so the stretch row was lost.
     - Restated budget, comparator aimed at 250 uV.
     - ``comparator_noise``, ``model.sndr_db`` with its stretch row, and ``calibration_sets``, which misses its limit at the fast corner (``signoff/pending``).
   * - R11
     - minor
     - Switching after d10 to d0 would leave c11 still and saturate the +-90% inputs.
     - After dk (k = 11 to 1) ck switches, and d0 switches nothing.
     - ``dc_linearity`` at +-90%.
   * - R12
     - serious
     - A mismatch-run offset used as the model's offset shifts every model code by about 8 LSB.
     - Threshold search on the front end without mismatch, at the common modes of the conversion.
     - ``model.agreement_lsb`` at every corner, from the threshold search without mismatch at 0.03 and 0.5 V in ``benches/model.py``.
   * - C1
     - serious
     - The comparator resets on the falling edge that registers its decision. Behind a clock tree of about 0.8 ns and a 0.5 ns reset at the fast corner, every 1 is read as 0, and RTL co-simulation has no tree to show it.
     - A NOR latch of kit cells in ikabin_core holds the decision through reset, so the register reads a level that stays until the next evaluation. The flow must still bound the compp and compn paths from compclk.
     - Every converter bench simulates the latch. ``flow/ikabin_logic.sdc`` bounds compp and compn at 0 to 12 ns from the generated clock compclk at its port. ``make logic-flow`` on 665d81d, by hand, timed the routed logic with it: 17.07 ns of setup slack at the slow corner and 18.23 ns at the fast one. The reference pin that the constraint used before had left these paths untimed.
   * - C2
     - serious
     - For k = 7 the nearest left and right gap vectors come from different upper bits (at -9 and +9 units), so the counts between them hold 18 extra units and w7 is off by about 8.6 LSB.
     - Both vectors of a gap must share the bits above k: choose one set of upper bits for which neither side is skipped, and search only those in phase two.
     - ``engine_bench`` (every stream) and ``tests/test_calibration.py`` (the right vector keeps the upper bits of the left one).
   * - C3
     - serious
     - A rest level near mid-scale puts some 1300 conversions in one or two codes, an 8-bit counter saturates, and the engine raises cal_error on an allowed input.
     - Raise cal_error for a saturated counter only where its count enters pk, and let other counters clip for the median. The engine bench gets an input with a rest level.
     - ``engine_bench`` stream rest_level and ``tests/test_calibration.py`` (a saturated count inside and outside a sum).

Review of the first cut
-----------------------

The first cut on the schematic was read as a design review (the netlists, the SPICE above them, the sequencer, every bench and the logs of a whole sign-off run). Nothing fatal was found.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - The conversion bench took 14.5 to 27 minutes and set the length of the whole run, before the extracted front end made every converter run slower.
     - The 32 conversions run as four simulations side by side, each starting one conversion early on the same sine, and the ripple bench runs its simulations side by side too. To fit the whole run on eight cores, the ripple staircase takes seven levels 0.5 LSB apart in two runs, the offset search takes nine steps instead of eleven, and ``make test`` runs pytest, the stress bench, the LVS stand-in and both configurations side by side once everything is built.
     - The bench table of the README and the time of the CI run.
   * - F2
     - minor
     - The decision-time and offset decks repeated one polarity on a top plate held through 1 Meg, so the kickback of an opposite decision and any latch memory never showed.
     - After 60 ns of tracking, each measured decision follows one of the opposite sign at about 70 mV, set and removed through the 77-unit bottom plate of one DAC half. The offset deck searches the threshold after a negative and after a positive decision and keeps the one further from zero. The step's timing and size were changed again under H1.
     - ``comparator_delay`` at the slow corner and ``comparator_offset`` at three common modes.
   * - F3
     - serious
     - A power-up with sample high leaves the floating latch of the bootswitch unset, and its first falling edge lifts control above top by most of vdd.
     - The stress bench powers the switch up with sample high and with sample low, and every converter bench now powers the whole converter up from zero, so each run starts from a power-up with sample high. No circuit change was needed for a 1 us ramp. A 10 us ramp with sample low at the fast corner still took 26 terminal pairs over the limit (1.89 V against 1.42 V), which H3 mended.
     - ``make stress`` (power-up decks with ramps of 1 us, 10 us and 1 ms at the slow and fast corners) and every converter bench.
   * - F4
     - serious
     - The ripple staircase stopped at the slow corner with "timestep too small" at the isolbox junction, and Magic has no extraction rule for the isolbox.
     - The project's own extracted netlist (layout/extract.py, Magic's capacitance extraction with each drawn isolbox added), matched to the schematic by the extraction check. No device gives the well the defined conductance of 1 GOhm that helped in runs by hand, so every converter transient starts from the unpowered circuit instead (the converter benches power up from zero, and since the switch-word inverters they skip the operating point with ``uic``). Later trials on decks that stop every time put the stop at the onset of the comparator's regeneration, with the well held by m31, and found no circuit change that cures it (note on the isolated-well timestep stop). The sign-off LVS cannot read an isolbox, and the kit's KLayout deck (``make lvs``) stands in.
     - ``supply_ripple`` at the slow corner, ``signoff/frontend.toml``, ``make lvs``, and the tests of the repeated runs in tests/test_conversion.py. Not closed: the project's command benches run a stopped run again with time points forced around the stop (note on forced time points), but the deck benches that the sign-off command runs can still stop at the isolbox in some runs (note on the trials on one failing deck).
   * - F5
     - serious
     - The held step grows with the input and hold leakage at 85 C moves the outer codes, and a model built from DAC steps carries neither.
     - A sampling deck at each corner for the held value against the input.
     - ``model.agreement_lsb`` at every corner: the DAC deck of ``benches/model.py`` reads the held value at the six levels, and the agreement is judged between them (H4).
   * - F6
     - minor
     - sample fell on the edge that raised the first compclk, so the first evaluation kicked the top plates while the switch still conducted, and d11 was taken while the held step settled.
     - The switches open on the falling edge of the last tracking cycle, half a cycle before the first evaluation.
     - ``dc_linearity`` at every corner, the sequencer's cycle table in the sequencer description.
   * - F7
     - minor
     - The NOR latch keeps its state when the comparator does not resolve, while the sequencer's comment said such a decision reads as 0.
     - The comment, the README and the sequencer description state the hold rule.
     - ``rtl/ikabin_model.sv`` repeats the previous decision below 1 uV, and ``model.agreement_lsb`` compares it with the transistors at every corner.
   * - F8
     - minor
     - The ripple figure compared rounded codes, so shifts under 0.5 LSB printed 0 and shifts between 1 and 1.5 LSB were misjudged.
     - The shift of the mean of six unrounded reconstructed codes against a quiet run of the same six conversions.
     - ``supply_ripple`` at every corner.

Review of the drawn front end, the model and the engine
-------------------------------------------------------

The release with the drawn front end, the model, the engine and the logic was read as a design review (netlists, the own extraction, the GDS, the comparator testbench, the model's decks and parameter files, and the logs of a whole ``.ci/run``). Each row names the run that now covers it. H7 and H8 concern the engine's estimates on other calibration inputs and are not yet covered.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - H1
     - serious
     - The comparator's memory was the testbench's. The threshold search stepped a 77-unit plate 1 to 2 ns after sample fell, while the switch was still turning off, and at the fast corner and 0.03 V the plate went to -47 mV and took charge from the input. The search read 0.42 mV (fast) and 0.20 mV (slow) between the thresholds after a 0 and after a 1, which the model carried into calibration_sets (0.606 and 0.333 bit).
     - The testbench tracks for 218.75 ns as a conversion does, and the opposite decision follows the residue that a conversion leaves at that common mode (c4 at 0 and 0.03 V, c11 at 0.25 V, c8 at 0.5 V), switched 62.5 ns after sample falls and returned on the falling clock edge. Every threshold search prints ``memory_mv``. The realistic residue at 0.25 V then showed a memory of the comparator itself after a 455 mV decision at the slow corner (3.25 mV, a latch source node left charged), mended by joining source_p and source_n in reset (M23, M24).
     - ``comparator_delay`` and ``comparator_offset`` (memory at each common mode), the model's threshold decks at every corner, and the notes on calibration and the comparator's memory and on the comparator's memory after a large residue.
   * - H2
     - serious
     - The switch leaked in hold from its input onto the top plate at 85 C, 0.88 mV/us with 0.95 V at the input against 0.014 mV/us with 0.05 V, and the fast parameter file's steps of c1 to c4 moved 5.5% over the six levels.
     - Two 6 um halves in series whose middle joins the well (ground) in hold through m39, so that the input's leakage ends in the well. The input-dependent droop at ff, 85 C, 1.32 V is 0.005 mV/us (plate at 0.04 V) and 0.004 mV/us (0.5 V) on the schematic, against 0.773 and 0.401 for the single switch in the same deck. The plate itself droops 1.2 to 4.0 mV/us at that corner, following the plate, not the input.
     - ``make stress`` (fails above 0.1 mV/us), the model's step spread (c1 at the fast corner 1.2% against 5.6%), and calibration_sets at the fast corner.
   * - H3
     - serious
     - A 10 us supply ramp with sample low at the fast corner left the floating latch set, and 26 terminal pairs exceeded vdd + 0.1 V (1.89 V against 1.42 V).
     - m41, an NMOS diode from kick to control in its own isolbox, clears the latch in hold whatever the ramp, and m31 holds the well at twice the width. Ramps of 1 us, 10 us and 1 ms with sample high and low pass at the slow and fast corners, worst 1.347 V against 1.42 V (fast).
     - ``make stress`` power-up decks.
   * - H4
     - serious
     - model_agreement was judged at the six levels that set the model's steps and held errors.
     - The six inputs are each level moved a third of an LSB toward mid-scale, where the model interpolates between two measured levels, and the model converts the transistor runs' lead-ins too.
     - ``model.agreement_lsb`` at every corner.
   * - H5
     - serious
     - The logic flow took 29.5 minutes by hand and stood outside CI.
     - The floorplan step sets the routing layers with an adjustment of 0.6 in place of the project's global-routing script, and the router runs on every core under the sign-off command. Detailed routing ends clean in five passes.
     - ``logic_flow`` in every sign-off run (flow_setup_slack, flow_hold_slack, flow_violations).
   * - H6
     - minor
     - Random stops at the isolbox in 3 of 16 seeded orders of the extracted capacitors.
     - ``make stop-rate`` counts the stops of the fast dc_linearity deck over 16 seeded orders: 1 of 16 before the switch was changed and 2 of 16 after it, so a firmly held well did not change the rate, and every stop falls at the onset of the comparator's regeneration. The converter and comparator testbenches now force time points every 100 ps through that onset, which carried a stopped offset run and a stopped dc_linearity order through.
     - The notes on the stop rate over seeded capacitor orders and on the forced points at regeneration.
   * - H7
     - serious
     - The calibration was developed on one input, and a four-level input with noise, a heavy-tailed input and two tones miss 0.25 bit at some corners.
     - Not yet built: the project's own set of calibration inputs and an engine whose peak level holds with few counts.
     - Not covered yet.
   * - H8
     - serious
     - On an ideal array at 8% unit sigma, 2 of 1000 calibrations leave a gap over 1 bit with no cal_error.
     - Not yet built: cal_error whenever the weights cannot be trusted.
     - Not covered yet.
   * - H9
     - minor
     - Documents claimed calibration on any input, the schematic Ron for the drawn switch, and a hold droop without its input levels.
     - Each statement names its input, netlist and levels.
     - The datasheet, and calibration_inputs in ``signoff/pending``.
