# Ikabin

Ikabin is a self-calibrating 10-bit, 1 MS/s successive-approximation ADC in IHP SG13G2 for the readout channel of a sensor chip. It runs from the 1.2 V digital supply (1.08 to 1.32 V, -40 to 85 C), takes a 1.0 V reference and converts a 2.0 Vpp differential input. A sub-radix-2 capacitor DAC (radix 1.86, eleven capacitors and twelve decisions a side) with monotonic switching gives every decision redundancy. A blind partial-histogram calibration finds the DAC weights at start-up from band-limited Gaussian noise, and misses on some other inputs (Status). This release holds the whole converter on transistors with its sequencer, the front end (comparator and both sampling switches) drawn in Magic, extracted and simulated in every converter bench, the start-up calibration engine with its numpy reference, the logic top ikabin_logic, and a real-number model whose parameters come from block decks at each corner. The logic is routed by the kit's OpenROAD flow in every sign-off run. In the last whole run every row of the sign-off configurations is met but the front end's LVS, which the sign-off command cannot read and for which `make lvs` stands in. Calibration on inputs other than the Gaussian is not met (Results and Status).

```
 vinp ─[bootswitch]─┬─ topp ─[cdac p]─ botp[10:0] ─[dacdriver p]─ swp_b[10:0]┐
                    │                                                        │
                    └──────────────┐                                    ┌────┴──────────┐
                              [comparator]─ outp, outn ─[NOR latch]─────▶│ sar_sequencer │─ decision[11:0]
                    ┌──────────────┘   ▲ compclk        compp, compn     │               │
 vinn ─[bootswitch]─┴─ topn ─[cdac n]─ botn[10:0] ─[dacdriver n]─ swn_b[10:0]┴───────────┘
        ▲ sample                       drivers swing vref to vss         clk 16 MHz
```

One conversion takes 16 cycles of the 16 MHz clock. The top plates track the input from the start of cycle 0 with every bottom plate at vref, and the switches open on the falling edge of cycle 3, half a cycle before the first evaluation, so the held step has settled when d11 is taken. Each switch is two NMOS halves in series in an isolated well, and in hold their middle is joined to the grounded well, so that the input's leakage at 85 C does not reach the held top plate. The comparator evaluates while the clock is high in cycles 4 to 15. On the falling edge the sequencer registers the decision dk and, for k = 11 down to 1, switches capacitor ck on the higher side from vref to ground. The top-plate common mode therefore falls from 0.5 V toward ground, and the comparator has a PMOS input pair. Because the comparator resets on the edge that registers its decision, a latch of two kit NOR2 gates holds the decision until the next evaluation. A comparator that does not resolve leaves the latch in its last state, so an unresolved decision repeats the previous one, which the redundancy of the next capacitors absorbs.

## Results

Corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs). Every figure in this table comes from the `.ci/run` of commit a4eb468 on a clean clone, started 2026-12-22 00:07 UTC. The transistor rows are simulated on the extracted front end (the project's own extraction of the drawn front end, with the DAC, drivers and logic boundary from their schematics), with codes reconstructed from the design weights, before calibration. The model rows come from the real-number model, whose parameters the same command measures on that extracted front end at the same corner. The engine and reset rows come from RTL simulation, and the flow rows from the routed logic of the same run.

| Row | Figure | Limit | typical | slow | fast |
|---|---|---|---|---|---|
| dc_linearity | endpoint error of the inner four of six DC inputs at +-90%, after one lead-in conversion | 2 LSB | 0.4 | 0.4 | 0.4 |
| full_scale | differential full scale from the outer two inputs | 1.9 to 2.05 Vpp | 1.9671 | 1.9671 | 1.9671 |
| supply_ripple | shift of the mean of six unrounded codes under 30 mVpp, 5.3 MHz on the supply | 1.5 LSB | 0.000 | 0.000 | 0.000 |
| conversion | SINAD, 32 samples of a -1 dBFS sine at 13/32 fs | 57 dB min | 62.07 | | |
| analog_power | analog blocks, drivers and reference at 1 MS/s | 60 uW | 17.89 | | |
| comparator_noise | input-referred noise, estimate from .noise, worst of vcm 0, 0.25, 0.5 V | 400 uV | 168.9 | 136.3 | 217.1 |
| comparator_delay | decision at 1 mV overdrive after an opposite decision on a conversion's residue, worst of vcm 0, 0.25, 0.5 V | 10 ns | | 8.45 | |
| comparator_offset | mean +-3 sigma of 16 mismatch samples, worst of vcm 0, 0.25, 0.5 V | +-20 mV | -7.78 to 5.98 | | |
| model_agreement | largest difference of the model's and the transistors' unrounded codes, six DC inputs a third of an LSB inside the DAC deck's levels | 1 LSB | 0.000 | 0.000 | 0.000 |
| model_sndr | model, -1 dBFS sine of 4096 samples after one start-up calibration | 57 dB min | 59.36 | 59.18 | 59.06 |
| model_sndr_stretch | the same | 58 dB min, stretch | 59.36 | 59.18 | 59.06 |
| calibration_sets | model, worst of 20 sets at 5% unit sigma: true-weight less calibrated ENOB | 0.25 bits | 0.162 | 0.219 | 0.229 |
| uncalibrated_enob | model, worst uncalibrated ENOB of the same sets | printed | 8.523 | 8.478 | 8.516 |
| engine_failures, engine_streams | engine against its numpy reference, bit for bit | 0, 20 min | 0 of 22 | | |
| reset_unknown, reset_checked | unknown output bits of ikabin_logic after reset | 0, 1 min | 0 of 37 | | |
| flow_setup_slack | routed logic, worst setup slack (slow and fast Liberty corners) | 0 ns min | 0.279 | | |
| flow_hold_slack | routed logic, worst hold slack (slow and fast Liberty corners) | 0 ns min | 0.087 | | |
| flow_violations | routed logic, detailed-routing and antenna violations | 0 | 0 | | |

Empty cells are corners that the specification does not ask for. The flow rows stand at the typical corner because the flow times the routed logic at the kit's slow and fast Liberty corners itself: 0.279 ns of setup slack at the slow corner and 1.286 ns at the fast one, 0.280 ns and 0.087 ns of hold slack, no slew, capacitance or fanout violation, 15,947 synthesised cells, and detailed routing from 3513 violations to none in five passes. The comparator rows also print the memory (threshold after a 0 less threshold after a 1) at each common mode, between -0.31 and 0 mV in every comparator_offset sample (one cell of its 0.31 mV grid) and 0 in comparator_delay at the slow corner, and the model's threshold decks give -0.016 to +0.016 mV at 0.03 and 0.5 V at every corner, within one step of their search. The front end alone (`signoff/frontend.toml`) gives 217.1 uV of comparator noise at worst, 9426 um2 of area and 728.6 fF of wiring capacitance. The figures on the schematic front end beside these, and the run that made each, are in the front-end description (doc/frontend.rst).

## Set-up

Two commands do all the set-up on a fresh machine of the project's kind:

```
make sim     # converts six DC inputs at the typical corner on the extracted front end and prints their codes
make test    # what CI runs: the build, then pytest, the switch stress bench, the front-end LVS and signoff run on every configuration, side by side
```

The project needs the tools of the chip image: ngspice 45 with XSPICE and the ivlng co-simulation library, Icarus Verilog built with libvvp, Verilator, xschem, Magic, Netgen, KLayout with its Python module, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (for the logic_flow bench and `make logic-flow`), GNU make, Python 3 with numpy and pytest, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. `.ci/run` installs the Debian and Python packages that are missing and then runs `make test`.

## Sign-off

`signoff/ikabin.toml` includes `signoff/ikabin.limits.toml`, a copy of the locked limits that is never edited, and lists the leaf cells (frontend, cdac, dacdriver) and the benches. The front end has its `layout` and `extracted` keys there, so every bench simulates the extracted front end. The SPICE above the leaves (`spice/ikabin_core.spice`) is included by the decks. `signoff/frontend.toml` includes `signoff/frontend.limits.toml` and signs off the drawn front end alone: DRC in the kit's KLayout deck, LVS, the extraction check and the comparator noise with each top plate loaded by one cap_cmim of a DAC half's area. One bench is run at one corner while designing:

```
signoff sim signoff/ikabin.toml dc_linearity --corner typical
```

The front end holds two of the kit's isolboxes in each switch (the switch's well and the kick diode's), for which Magic has no extraction rule and the sign-off command's LVS reader has no device. Its extracted netlist is the project's own (`layout/extract.py`: Magic's capacitance extraction with each drawn isolbox added as the kit's subcircuit), which the sign-off command matches against the schematic in its extraction check. Its LVS stands open in `signoff/pending` with a reason that starts with 'tool:', and `make lvs` stands in for it: the kit's KLayout LVS deck on the same GDS, through `layout/lvs.py`.

| Bench | Form | Rows | Wall time a run |
|---|---|---|---|
| supply_ripple | command: a staircase of seven levels 0.5 LSB apart as two runs side by side, then six quiet and six rippled conversions as four runs | supply_ripple | 23.2 to 24.1 min |
| conversion | command: 32 conversions as four runs of eight side by side, each led in by one conversion | conversion, analog_power | 23.1 min |
| model | command: the block decks (two DAC runs, threshold searches and noise at 0.03 and 0.5 V), six DC inputs a third of an LSB inside the DAC levels on transistors as two runs, the same runs through the model, one calibration and a 4096-sample sine | model_agreement, model_sndr | 8.6 to 8.9 min |
| calibration_sets | command: the same block decks, then 20 capacitor sets through the model, each calibrated once | calibration_sets, uncalibrated_enob | 6.6 to 8.3 min |
| dc_linearity | deck and post: a lead-in and six conversions through d_cosim | dc_linearity, full_scale | 16.7 to 17.6 min |
| comparator_offset | deck: two threshold searches (7 steps after a negative and 2 after a positive decision, to 0.31 mV, one more level for a threshold in an edge cell), one mismatch sample a run | comparator_offset | 2.0 to 5.5 min |
| comparator_noise | deck: transient for the integration time, bisection on the held clock level, .ac and .noise | comparator_noise | 0.6 to 1.2 min |
| comparator_delay | deck: power-up, 218.75 ns of tracking, an opposite decision on a conversion's residue, then the measured one, both polarities, and a threshold search after each sign | comparator_delay | 3.2 to 4.7 min |
| engine_bench | command: 22 model decision streams through the engine in Verilator and through the numpy reference | engine_failures, engine_streams | 2.5 min |
| engine_reset | command: an Icarus run of ikabin_logic from reset | reset_unknown, reset_checked | under 0.1 min |
| logic_flow | command: `flow/run.sh`, the kit's stock OpenROAD flow on every core, then a timing report at each Liberty corner | flow_setup_slack, flow_hold_slack, flow_violations | 18.5 min |

Each time is the wall time of one run during the `.ci/run` of commit a4eb468 on a clean clone, started 2026-12-22 00:07 UTC on the 8-core machine with nothing else of the project running. The command benches run up to four single-threaded ngspice side by side, the logic flow runs its router on every core, and `make test` runs pytest, the stress bench, the LVS stand-in and both configurations side by side, so the eight cores are shared by about twenty processes for most of the run. The sign-off command starts the benches in the order of the rows of the limits file, so the logic flow starts last. In that run the benches took 55.8 minutes and the faults 8.2 minutes, and the logic flow started 37 minutes in. The planted comparator fault was not caught there, because under it comparator_delay stopped at an isolbox junction (the note on the forced points at regeneration and power-up). With the forced points extended through the whole evaluation, the `.ci/run` of commit 12c6b1c on a clean clone (started 2026-12-22 20:20 UTC) caught it, with comparator_delay at 17.37 to 29.85 ns at the slow corner. That run met every row, with the figures of Results but for comparator_delay (8.49 ns) and calibration_sets at the slow corner (0.218 bit). Its benches ran two to three times faster than those in the table (conversion 9.2 minutes, supply_ripple 9.3, logic_flow 10.9, starting 16 minutes in), and the whole run took 31.1 minutes. The cause of that difference was not looked into.

The whole-converter benches share `benches/converter.spice`: inputs from 50 ohm, the reference from an ideal 1.0 V behind 10 ohm into 20 pF of on-chip decoupling, the supply through 1 ohm with separate branches for the analog blocks (vdda) and the logic boundary cells (vddd), and a 16 MHz clock with 1 ns edges from 50 ohm into a kit buffer. Supply, reference and inputs come up from zero in 20 ns before reset is released, and every transient starts with `uic` from the unpowered circuit, every node at zero. The sequencer runs in Icarus through d_cosim, and each of its outputs reaches the analog side through an XSPICE bridge with 0.2 ns edges and then a kit standard cell. The co-simulation wrapper prints each decision word, which the post scripts read.

The project's own checks, run by `make test` beside `signoff run`:

| Check | What it holds |
|---|---|
| `make stress` | on the schematic switch, every terminal pair of every bootswitch device within vdd + 0.1 V as a transient maximum, at ff, 85 C, 1.32 V and at ff, 85 C, 1.08 V, over a +-90% alternation and a sine, with the top plate left low by a conversion, and over supply ramps of 1 us, 10 us and 1 ms with sample high and with sample low at the slow and fast corners; Ron at most 500 ohm; the input-dependent hold droop at 85 C (vin 0.95 V less 0.05 V, top plate at 0.04 and 0.5 V) at most 0.1 mV/us |
| `make lvs` | the front end's GDS against its schematic in the kit's KLayout LVS deck |
| `tests/test_mim_rules.py` | every cap_cmim of the cdac and ikabin_core within MIM.a, MIM.f and MIM.g |
| `tests/test_measure.py`, `tests/test_supply_ripple.py`, `tests/test_conversion.py`, `tests/test_stress.py` | reconstruction, endpoint line, sine-fit 62.18, power, the ripple figure, the split runs and the stress parsers on inputs with known answers |
| `tests/test_model.py` | the model's codes of known DC inputs on an ideal array, its tables between and beyond the levels against its equations, its seeds, Icarus against Verilator, the agreement inputs and the step spread, and refused parameter files |
| `tests/test_threshold_search.py` | the threshold searches of the three comparator decks on a stand-in with known thresholds, inside the window, in either edge cell and beyond it, in both orders, and with no decision |
| `tests/test_dc_linearity.py`, `tests/test_stop_rate.py` | the lead-in of dc_linearity, and the seeded capacitor orders and the outcomes of the stop-rate runs |
| `tests/test_calibration.py` | the numpy reference of the engine on ideal streams with known weights, each rule of its gap vectors, windows, peaks and ends in both orders, cal_error, and refused streams |
| `tests/test_calibration_sets.py` | true weights, the logic's rounding and the ENOB of ideal quantizers, and refused records |

Four planted faults stand in the configurations. `tests/faults/layout_input_via.patch` leaves out the via that joins the comparator's positive input route to the gates of M6, and `make lvs` must report a mismatch with it. `tests/faults/comparator_tail_width.patch` narrows the comparator's tail device tenfold in the schematic and the layout script, and comparator_delay at the slow corner must miss its limit on the extracted front end: the layout script draws the narrow device with every route still joined, as the note "Planted comparator fault and the narrow tail device" in doc/notes describes. `tests/faults/cdac_msb_oversize.patch` types the largest DAC capacitor as 596 units instead of 496, which breaks the sub-radix-2 rule at the first decision, and model_sndr must miss its limit: the fault run of the `.ci/run` of a4eb468 gave 23.69 dB at the typical corner, 23.70 dB at the slow corner and 23.73 dB at the fast corner, with cal_error raised and the design weights kept. `tests/faults/engine_window_short.patch` makes the engine's left windows one code short in the RTL only, and engine_bench must count failures against the numpy reference.

`make logic-flow` runs the same flow as the logic_flow bench (`flow/run.sh`, with the constraints of `flow/ikabin_logic.sdc`) into build/flow by hand, as the logic description (doc/logic.rst) and the note on its detailed routing describe.

`make stop-rate` runs dc_linearity at the fast corner on the extracted front end with 16 seeded orders of the extracted capacitors and counts the runs that stop at an isolbox, outside CI (the note on the stop rate over seeded capacitor orders).

`make crossings` runs each block's shortest bench at the five corners that the specification's ranges allow beside its own three, outside CI (doc/crossings.rst). The recorded crossings predate the present sampling switch, the comparator's joined latch sources and the comparator testbench on a conversion's timing, and were not run again on them.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics: bootswitch, comparator, cdac, dacdriver |
| `spice/` | frontend and ikabin_core, hand-written SPICE above the leaves |
| `layout/` | the Magic scripts of the front end, its own extraction and the KLayout LVS stand-in |
| `rtl/` | sar_sequencer and its d_cosim wrapper, cal_engine, ikabin_logic, the real-number model ikabin_model, and the testbenches of the engine and of the logic's reset |
| `flow/` | the OpenROAD flow configuration, constraints and script of ikabin_logic |
| `benches/` | sign-off decks, their post scripts, the command benches, the stress bench, the DAC settling deck and the crossings |
| `ikabin/` | measurement, the model's parameters and runs, and the numpy reference of the engine, in Python |
| `signoff/` | sign-off configurations, locked limits, pending list |
| `doc/` | datasheet, block descriptions, the design review table, the crossings and notes on design failures |

## Status

Built: the four analog leaves, the front end drawn and extracted, the converter core, the sequencer, the start-up calibration engine and its numpy reference, ikabin_logic with its reset test and its routed layout, the real-number model with its block decks, the benches of every row, the crossings, and the four planted faults. `signoff/pending` holds what is not met, each with its figure and reason:

- The front end's LVS in the sign-off command, whose reader has no device for the kit's isolbox; `make lvs` stands in.
- Calibration on inputs other than the band-limited Gaussian misses 0.25 bit at some corners on a four-level input with noise, a heavy-tailed input and two tones (design review, H7). cal_error for weights that cannot be trusted is not built (H8).

Open problems that no row of `signoff/pending` can hold, because the rows they touch pass in some runs and not in others:

- Any bench that simulates the whole converter or the comparator could stop with "Timestep too small" at an isolbox junction of a sampling switch, at the onset of the comparator's regeneration or, with `uic`, early in the power-up ramp, where ngspice's Newton iterates run away. Which run stopped changed with the order of the extracted capacitors, which Magic writes differently each time. `make stop-rate` counted it on the fast dc_linearity deck: 1 of 16 seeded orders on the earlier switch and 2 of 16 on the present one (the note on the stop rate over seeded capacitor orders). The converter and comparator testbenches now force time points every 100 ps through every regeneration and every 0.5 ns through the power-up, which carried each stopped run that was repeated by hand through (the note on the forced points at regeneration and power-up). `make stop-rate` has not been run with them. The command benches still run a stopped run again with finer points around the stop (the note on forced time points), and the deck benches that the sign-off command runs itself cannot repeat a run.
- `.ci/run` took 64.6 minutes on eight cores for a4eb468 and 31.1 minutes for 12c6b1c, both over the aim of 30 minutes. It is CPU-bound, with about twenty single-threaded simulations and the router's threads on the eight cores for most of the run, so its length follows the simulated work that the specification asks for: 25 conversions a corner in supply_ripple, 32 in conversion, seven in dc_linearity and six in the model bench, the block decks in both the model bench and calibration_sets, 48 offset searches and the routed flow. The sign-off command starts the benches in the order of the rows of the limits file, so the flow, whose rows come last, starts after the offset searches.
