Logic
=====

ikabin_logic is the digital part of the converter. It holds the sequencer, the start-up calibration engine and the reconstruction of the 10-bit output code, and it is the unit that the kit's stock OpenROAD flow places and routes. The sequencer description and the engine description cover the two blocks inside.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 16 MHz clock
   * - rst_n
     - input
     - reset, active low, asynchronous in both directions
   * - compp, compn
     - input
     - decision from the NOR latch of ikabin_core
   * - sample, compclk, swp_b[10:0], swn_b[10:0]
     - output
     - to the front end and the DAC drivers, as in the sequencer description
   * - code[9:0]
     - output
     - output code of the last conversion
   * - code_valid
     - output
     - high for the one cycle in which a new code is first presented
   * - cal_done
     - output
     - the engine has finished, with weights or with cal_error
   * - cal_error
     - output
     - the engine found no weights and keeps the design weights

Reset
-----

rst_n clears every register at once. Its release is retimed by two registers (reset_sync), and the sequencer and the engine leave reset together on the second rising edge after rst_n rises. rst_n therefore needs no timing relation to clk. The two registers are clocked by the engine's clock, whose tree is the later one (see Engine clock), so the release reaches every register after that register's own clock edge and no removal check is close. rst_n also clears cal_done through the engine's reset, which opens the engine's clock gate again.

Reconstruction
--------------

Each decision word is weighted with the engine's twelve weights, which are unsigned 16-bit words with 6 fractional bits:

.. math::

   \mathrm{code} = \min\left(1023,\ \left(\sum_{k=0}^{11} d_k w_k + 32\right) \gg 6\right)

This is the rounding of the numpy reference. The sum is formed from the sequencer's decision register, which is loaded on the falling edge of cycle 15, so the adder has half a cycle. The code register takes the sum on the next rising edge and raises code_valid for that one cycle. A code therefore appears half a cycle after d0 is registered and stays until the next conversion's code.

Until cal_done the engine presents the design weights, so the codes from the first conversion on are those of the uncalibrated converter. After cal_error the design weights stay.

Engine clock
------------

The engine is clocked by clk through an AND gate whose enable is held by a latch that is open while clk is low. The enable falls when cal_done rises, so the engine's registers stop once calibration has ended and keep the weights. The engine ignores conversions after cal_done in any case.

The gate also gives the engine a clock tree of its own. The DAC switch outputs leave the sequencer's registers on the falling edge, and the clock latency of those registers is part of the 2 ns that the architecture allows from the falling edge to the driver output, so the sequencer must not wait for the engine's tree of about 2800 registers. The flow builds the two trees without balancing them against each other. In a trial of the flow by hand in which the tree builder balanced them with delay buffers, the sequencer's registers saw 2.05 ns of clock latency at the slow corner and the switch outputs missed their constraint by 0.95 ns after the repair that follows the tree.

Timing constraints
------------------

The SDC (``flow/ikabin_logic.sdc``) is read by the flow and, with the clock tree built, by the flow's last timing report. Its clocks are propagated. Every cell and net has a derate of 5% early and late, and the clock has an uncertainty of 0.2 ns for setup and 0.05 ns for hold. The inputs are driven by the boundary cells of ikabin_core (sg13g2_buf_2 on clk, sg13g2_buf_1 on rst_n and the latch's sg13g2_nor2_1 on compp and compn), and every output is loaded with 10 fF.

.. list-table::
   :header-rows: 1

   * - Path
     - Constraint
     - Origin
   * - clk
     - period 62.5 ns
     - 16 MHz clock
   * - compp, compn, from compclk
     - input delay of 0 to 12 ns from the rising edge of clk at the compclk port
     - 10 ns decision of the comparator (specification) and 2 ns for the clock edge to the comparator clock (architecture, Budgets)
   * - sample, swp_b, swn_b
     - output delay of 29 ns before the next rising edge
     - DAC settling (architecture, Budgets)
   * - code, code_valid, cal_done, cal_error
     - output delay of 12.5 ns before the next rising edge
     - a fifth of the cycle left to the chip's core
   * - rst_n
     - false path
     - retimed by reset_sync

The decision path runs from compclk through the comparator and the NOR latch back to the sequencer's falling-edge registers (design review C1). The comparator resets on the falling edge that registers its decision, and the latch holds the decision through that reset, so compp and compn change only after compclk rises. Their input delay is therefore counted from the rising edge of the generated clock compclk at its port, so the clock tree and the gate up to the port are inside it. A ``-reference_pin`` at the compclk port, which the constraints used before, left these paths untimed in the flow's OpenSTA (``report_checks -from`` the two ports found no path). The 12 ns maximum leaves the 19 ns margin of the Budgets section before the falling edge, and it also covers the boundary buffer in front of the comparator and the latch behind it, which have no budget of their own. The minimum is zero because no decision can start before its clock.

The switch outputs must reach the driver within 2.25 ns of the falling edge, so that the DAC keeps its 29 ns of settling before the next rising edge. The constraint holds the logic's share of that time, from the edge at the clk port to the output port. The buffers and drivers outside come on top of it.

Flow
----

``flow/run.sh WORK`` takes ikabin_logic through the kit's stock OpenROAD flow (``$FLOW_HOME``, platform ihp-sg13g2) with its work folders under WORK, and then times the routed block with ``flow/report.tcl``. ``make logic-flow`` runs it into ``build/flow``. The flow runs on every core of the machine, synthesises with the slang reader and times both of the kit's Liberty corners in one session (slow: 1.08 V, 125 C and fast: 1.32 V, -40 C). The settings that depart from the platform's defaults are these:

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - CORNERS
     - slow fast
     - repair at both corners, not one
   * - ABC_AREA
     - 1
     - the 16 MHz clock leaves room, and every cell costs routing time
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 45%, 0.6
     - a trial by hand at 55% and 0.7 had not finished the first pass of detailed routing after 9 minutes
   * - MAKE_TRACKS
     - pitches of 0.48 um in x and 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the cells' grid, as ``signoff help closing`` notes for this kit
   * - FASTROUTE_TCL, ROUTING_LAYER_ADJUSTMENT
     - empty, 0.6
     - the floorplan step then sets the routing layers and the adjustment itself, and detailed routing starts from about 3,500 violations instead of 5,000 (see the note on detailed routing)
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the Liberty fanout limit of 8 binds the clock tree too
   * - CTS_ARGS
     - as the flow's own, with ``-no_insertion_delay``
     - no delay buffers between the sequencer's tree and the engine's (see Engine clock)
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, ``flow/post_cts.tcl``
     - the SDC is read again once the tree is built, and timing is repaired after that
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - the session with both corners mixes the latency of the gated clock, and a margin of 0.15 ns brought in about 2,600 hold buffers
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - no decap cells, because the fillers go in after detailed routing

The flow's make lvs fails as installed and is not run. ``flow/report.tcl`` reads the final database and the flow's SPEF (OpenRCX with the platform's rules, one set of parasitics for both corners), reads the SDC with the tree built and reports each corner in a session of its own, so that no latency mixes two corners. It prints the worst setup and hold slack (recovery and removal included) and the slew, capacitance and fanout violations of each corner, and the antenna violations of the routed nets.

The bench ``logic_flow`` runs the script in its own folder and prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - cells
     - cells of the synthesised netlist
   * - setup_slack_ns, hold_slack_ns
     - worst of the slow and fast corners
   * - violations
     - the detailed router's last count of violations plus the antenna violations
   * - route_drc, antenna_violations
     - the two parts of violations
   * - setup_slack_CORNER_ns, hold_slack_CORNER_ns, slew_violations_CORNER, capacitance_violations_CORNER, fanout_violations_CORNER
     - each corner alone
   * - flow_minutes
     - wall time of the flow and the report

The bench fails when the flow fails or when a figure is missing or not a number. A slack of about 1e30, which OpenSTA gives where nothing is timed, counts as missing.

Reset test
----------

``rtl/tb/logic_reset_tb.sv`` runs ikabin_logic with the real engine in Icarus. The clock runs from the start, rst_n is asserted 10 ns in and held for four cycles, and 64 conversions follow. A comparator model gives a new seeded decision 5 ns after each rising edge of compclk and holds it, as the NOR latch does. From 1 ns after rst_n falls, every one of the 37 output bits is read 1 ns after each clock edge, and any bit that is ever x or z is listed. ``make logic`` compiles the testbench into ``build/rtl/logic_reset_tb.vvp``, and the bench ``engine_reset`` runs it and prints unknown_outputs (output bits that were ever unknown) and outputs_checked (output bits read). The bench fails when vvp fails, when either figure is missing, or when fewer than 32 codes come out of the 64 conversions, since such a run says nothing about the outputs after reset.

The 64 conversions end long before cal_done, which comes after about 197 ms. A run by hand with the engine's CONVERSIONS parameter at 1024 (``defparam``) reached cal_done (with cal_error, since the seeded decisions are no converter's histogram) and gave no unknown output bit over 3500 conversions, with the engine's clock stopped after cal_done and codes still coming.

Status
------

The logic_flow bench is part of the sign-off run, and in the ``.ci/run`` of commit a4eb468 (started 2026-12-22 00:07 UTC) it routed ikabin_logic in 18.5 minutes with the figures below. ``signoff sim signoff/ikabin.toml logic_flow`` on the working tree of commit 23521cf with the flow settings above (started 2026-12-21 21:02 UTC, eight router threads beside about ten single-threaded simulations of other work) routed ikabin_logic with no violation in 21.2 minutes of wall time. Its figures, from ``report_slow.log`` and ``report_fast.log`` of that run, are these:

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - worst setup slack
     - 0.279 ns
     - 1.286 ns
   * - worst hold slack
     - 0.280 ns
     - 0.087 ns
   * - setup slack of the decision path from compp and compn
     - 17.067 ns
     - 18.238 ns
   * - slew, capacitance and fanout violations
     - 0
     - 0
   * - detailed-routing and antenna violations
     - 0
     - 0

Synthesis gives 15,947 cells, and the routed block holds 308,374 um2 of cells and buffers at 53% of its core, with 36 hold buffers. Detailed routing took 10.2 minutes for five passes (3513, 619, 525, 28 and 0 violations). The same settings run by hand with ``flow/run.sh`` on four threads beside other work gave the same passes and figures in 16.4 minutes. The fanout violation of the earlier settings (a buffer of the placement's repair that drove 10 pins) does not occur with these settings.

Reset test
----------

``rtl/tb/logic_reset_tb.sv`` runs ikabin_logic with the real engine in Icarus. The clock runs from the start, rst_n is asserted 10 ns in and held for four cycles, and 64 conversions follow. A comparator model gives a new seeded decision 5 ns after each rising edge of compclk and holds it, as the NOR latch does. From 1 ns after rst_n falls, every one of the 37 output bits is read 1 ns after each clock edge, and any bit that is ever x or z is listed. ``make logic`` compiles the testbench into ``build/rtl/logic_reset_tb.vvp``, and the bench ``engine_reset`` runs it and prints unknown_outputs (output bits that were ever unknown) and outputs_checked (output bits read). The bench fails when vvp fails, when either figure is missing, or when fewer than 32 codes come out of the 64 conversions, since such a run says nothing about the outputs after reset.

The 64 conversions end long before cal_done, which comes after about 197 ms. A run by hand with the engine's CONVERSIONS parameter at 1024 (``defparam``) reached cal_done (with cal_error, since the seeded decisions are no converter's histogram) and gave no unknown output bit over 3500 conversions, with the engine's clock stopped after cal_done and codes still coming.

Status
------

``make logic-flow`` on commit 665d81d (started 2026-12-21 14:58 UTC, eight threads, with nothing else running) routed ikabin_logic with no violation in 29.5 minutes of wall time. The logic_flow bench is not part of the sign-off run, because the flow alone takes about as long as the whole ``.ci/run`` and would run behind every converter bench. Its figures, from ``build/flow/report_slow.log`` and ``report_fast.log`` of that run, are these:

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - worst setup slack
     - 0.238 ns (swp_b[5])
     - 1.265 ns
   * - worst hold slack
     - 0.295 ns
     - 0.079 ns
   * - setup slack of the decision path from compp and compn
     - 17.066 ns
     - 18.233 ns
   * - arrival of compclk at its port
     - 0.99 ns
     - 0.44 ns
   * - slew and capacitance violations
     - 0
     - 0
   * - fanout violations
     - 1 (place3620, a buffer of the placement's repair, drives 10 pins against the limit of 8)
     - 1 (the same)
   * - detailed-routing and antenna violations
     - 0
     - 0

Synthesis gives 15,947 cells, 262,644 um2 of cell area, and the routed block holds 307,759 um2 of cells and buffers at 53% of its core. Detailed routing took 10.6 minutes for its first five passes (5145, 2014, 1757, 37 and 0 violations), and the rest of its 17 minutes went to the antenna repair and its short reroutes. The earlier attempts, which ran on two or three threads and did not finish, are in the note on detailed routing of ikabin_logic.

The fanout violation is open. It sits on a net that the flow's own repair built. A trial by hand with ``repair_design`` added after the timing repair that follows the tree found no net to repair there, so the violation comes in at a later step, and the trial was stopped before routing.
