# Ikabin

Ikabin is a self-calibrating 10-bit, 1 MS/s successive-approximation ADC in IHP SG13G2 for the readout channel of a sensor chip. It runs from the 1.2 V digital supply (1.08 to 1.32 V, -40 to 85 C), takes a 1.0 V reference and converts a 2.0 Vpp differential input. A sub-radix-2 capacitor DAC (radix 1.86, eleven capacitors and twelve decisions a side) with monotonic switching gives every decision redundancy, and a blind partial-histogram calibration at start-up finds the DAC weights from whatever input arrives. This release holds the whole converter on transistors with its sequencer, the front end (comparator and both sampling switches) drawn in Magic, extracted and simulated in every converter bench, the start-up calibration engine with its numpy reference, the logic top ikabin_logic, and a real-number model whose parameters come from block decks at each corner. The logic is routed by the kit's OpenROAD flow outside CI, and the calibration misses its limit at the slow and fast corners (see Status).

```
 vinp ─[bootswitch]─┬─ topp ─[cdac p]─ botp[10:0] ─[dacdriver p]─ swp_b[10:0]┐
                    │                                                        │
                    └──────────────┐                                    ┌────┴──────────┐
                              [comparator]─ outp, outn ─[NOR latch]─────▶│ sar_sequencer │─ decision[11:0]
                    ┌──────────────┘   ▲ compclk        compp, compn     │               │
 vinn ─[bootswitch]─┴─ topn ─[cdac n]─ botn[10:0] ─[dacdriver n]─ swn_b[10:0]┴───────────┘
        ▲ sample                       drivers swing vref to vss         clk 16 MHz
```

One conversion takes 16 cycles of the 16 MHz clock. The top plates track the input from the start of cycle 0 with every bottom plate at vref, and the switches open on the falling edge of cycle 3, half a cycle before the first evaluation, so the held step has settled when d11 is taken. The comparator evaluates while the clock is high in cycles 4 to 15. On the falling edge the sequencer registers the decision dk and, for k = 11 down to 1, switches capacitor ck on the higher side from vref to ground. The top-plate common mode therefore falls from 0.5 V toward ground, and the comparator has a PMOS input pair. Because the comparator resets on the edge that registers its decision, a latch of two kit NOR2 gates holds the decision until the next evaluation. A comparator that does not resolve leaves the latch in its last state, so an unresolved decision repeats the previous one, which the redundancy of the next capacitors absorbs.

## Results

Corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs). Every figure in this table comes from the `.ci/run` of commit 0e114d8 on a clean clone, started 2026-12-21 13:49 UTC. calibration_sets counts the other half's drift in the true weights from commit c9f7596 on. The transistor rows are simulated on the extracted front end (the project's own extraction of the drawn front end, with the DAC, drivers and logic boundary from their schematics), with codes reconstructed from the design weights, before calibration. The model rows come from the real-number model, whose parameters the same command measures on that extracted front end at the same corner. The logic rows come from RTL simulation.

| Row | Figure | Limit | typical | slow | fast |
|---|---|---|---|---|---|
| dc_linearity | endpoint error of the inner four of six DC inputs at +-90% | 2 LSB | 0.6 | 0.8 | 0.4 |
| full_scale | differential full scale from the outer two inputs | 1.9 to 2.05 Vpp | 1.9671 | 1.9692 | 1.9671 |
| supply_ripple | shift of the mean of six unrounded codes under 30 mVpp, 5.3 MHz on the supply | 1.5 LSB | 0.000 | 0.000 | 0.000 |
| conversion | SINAD, 32 samples of a -1 dBFS sine at 13/32 fs | 57 dB min | 62.18 | | |
| analog_power | analog blocks, drivers and reference at 1 MS/s | 60 uW | 17.50 | | |
| comparator_noise | input-referred noise, estimate from .noise, worst of vcm 0, 0.25, 0.5 V | 400 uV | 168.6 | 136.2 | 216.7 |
| comparator_delay | decision at 1 mV overdrive after an opposite decision, worst of vcm 0, 0.25, 0.5 V | 10 ns | | 8.63 | |
| comparator_offset | mean +-3 sigma of 16 mismatch samples, worst of vcm 0, 0.25, 0.5 V | +-20 mV | -5.99 to 4.20 | | |
| model_agreement | largest difference of the model's and the transistors' unrounded codes, six DC inputs | 1 LSB | 0.478 | 0.000 | 0.478 |
| model_sndr | model, -1 dBFS sine of 4096 samples after one start-up calibration | 57 dB min | 59.68 | 59.53 | 57.82 |
| model_sndr_stretch | the same | 58 dB min, stretch | 59.68 | 59.53 | 57.82 (unmet) |
| calibration_sets | model, worst of 20 sets at 5% unit sigma: true-weight less calibrated ENOB | 0.25 bits | 0.159 | 0.333 (unmet) | 0.606 (unmet) |
| uncalibrated_enob | model, worst uncalibrated ENOB of the same sets | printed | 8.543 | 8.547 | 8.537 |
| engine_failures, engine_streams | engine against its numpy reference, bit for bit | 0, 20 min | 0 of 22 | | |
| reset_unknown, reset_checked | unknown output bits of ikabin_logic after reset | 0, 1 min | 0 of 37 | | |
| flow_setup_slack | routed logic, worst setup slack, by hand (b) | 0 ns min | | 0.238 | 1.265 |
| flow_hold_slack | routed logic, worst hold slack, by hand (b) | 0 ns min | | 0.295 | 0.079 |
| flow_violations | routed logic, detailed-routing and antenna violations, by hand (b) | 0 | 0 | | |

Empty cells are corners that the specification does not ask for. The front end alone (`signoff/frontend.toml`) gives 216.7 uV of comparator noise at worst, 7537 um2 of area and 606.9 fF of wiring capacitance. The figures on the schematic front end beside these, and the run that made each, are in the front-end description (doc/frontend.rst). The rows marked (b) come from `make logic-flow` on commit 665d81d, run by hand (started 2026-12-21 14:58 UTC), whose flow times the routed logic at the kit's slow and fast Liberty corners. They are not in the sign-off run (see Status).

## Set-up

Two commands do all the set-up on a fresh machine of the project's kind:

```
make sim     # converts six DC inputs at the typical corner on the extracted front end and prints their codes
make test    # what CI runs: the build, then pytest, the switch stress bench, the front-end LVS and signoff run on every configuration, side by side
```

The project needs the tools of the chip image: ngspice 45 with XSPICE and the ivlng co-simulation library, Icarus Verilog built with libvvp, Verilator, xschem, Magic, Netgen, KLayout with its Python module, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (for `make logic-flow`), GNU make, Python 3 with numpy and pytest, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. `.ci/run` installs the Debian and Python packages that are missing and then runs `make test`.

## Sign-off

`signoff/ikabin.toml` includes `signoff/ikabin.limits.toml`, a copy of the locked limits that is never edited, and lists the leaf cells (frontend, cdac, dacdriver) and the benches. The front end has its `layout` and `extracted` keys there, so every bench simulates the extracted front end. The SPICE above the leaves (`spice/ikabin_core.spice`) is included by the decks. `signoff/frontend.toml` includes `signoff/frontend.limits.toml` and signs off the drawn front end alone: DRC in the kit's KLayout deck, LVS, the extraction check and the comparator noise with each top plate loaded by one cap_cmim of a DAC half's area. One bench is run at one corner while designing:

```
signoff sim signoff/ikabin.toml dc_linearity --corner typical
```

The front end holds the kit's isolbox in each switch, for which Magic has no extraction rule and the sign-off command's LVS reader has no device. Its extracted netlist is the project's own (`layout/extract.py`: Magic's capacitance extraction with each drawn isolbox added as the kit's subcircuit), which the sign-off command matches against the schematic in its extraction check. Its LVS stands open in `signoff/pending` with a reason that starts with 'tool:', and `make lvs` stands in for it: the kit's KLayout LVS deck on the same GDS, through `layout/lvs.py`.

| Bench | Form | Rows | Wall time a run |
|---|---|---|---|
| supply_ripple | command: a staircase of seven levels 0.5 LSB apart as two runs side by side, then six quiet and six rippled conversions as four runs | supply_ripple | 17.0 to 17.1 min |
| conversion | command: 32 conversions as four runs of eight side by side, each led in by one conversion | conversion, analog_power | 16.9 min |
| model | command: the block decks (two DAC runs, threshold searches and noise at 0.03 and 0.5 V), the six DC inputs on transistors as two runs, the same through the model, one calibration and a 4096-sample sine | model_agreement, model_sndr | 6.3 to 6.6 min |
| calibration_sets | command: the same block decks, then 20 capacitor sets through the model, each calibrated once | calibration_sets, uncalibrated_enob | 5.7 to 6.0 min |
| dc_linearity | deck and post: six conversions through d_cosim | dc_linearity, full_scale | 10.3 to 10.5 min |
| comparator_offset | deck: two threshold searches (6 steps after a negative and 3 after a positive decision, to 0.63 mV), one mismatch sample a run | comparator_offset | 0.8 to 3.8 min |
| comparator_noise | deck: transient for the integration time, bisection on the held clock level, .ac and .noise | comparator_noise | 0.4 to 1.0 min |
| comparator_delay | deck: 60 ns of tracking, an opposite decision through a DAC bottom plate, then the measured one, both polarities | comparator_delay | 0.8 to 0.9 min |
| engine_bench | command: 22 model decision streams through the engine in Verilator and through the numpy reference | engine_failures, engine_streams | 3.0 min |
| engine_reset | command: an Icarus run of ikabin_logic from reset | reset_unknown, reset_checked | under 0.1 min |

Each time is the wall time of one run during the `.ci/run` of commit 0e114d8 on a clean clone, started 2026-12-21 13:49 UTC on the 8-core machine with nothing else of the project running. The command benches run up to four single-threaded ngspice side by side, and `make test` runs pytest, the stress bench, the LVS stand-in and both configurations side by side, so up to about twenty ngspice share the eight cores. The sign-off command starts the benches in the order of the rows of the limits file, so model and calibration_sets start after the offset runs, about 24 minutes into the run. The faults follow every bench, and each fault reruns its row two corners at a time. The whole `.ci/run` took 36.5 minutes: 28.7 minutes of benches and 7.3 minutes of faults, in which the model bench under the oversized-capacitor fault stopped twice at the fast corner (`model_offset1` and `model_dc3`) and ran each again with forced time points (see Status).

The whole-converter benches share `benches/converter.spice`: inputs from 50 ohm, the reference from an ideal 1.0 V behind 10 ohm into 20 pF of on-chip decoupling, the supply through 1 ohm with separate branches for the analog blocks (vdda) and the logic boundary cells (vddd), and a 16 MHz clock with 1 ns edges from 50 ohm into a kit buffer. Supply, reference and inputs come up from zero in 20 ns before reset is released, and every transient starts with `uic` from the unpowered circuit, every node at zero. The sequencer runs in Icarus through d_cosim, and each of its outputs reaches the analog side through an XSPICE bridge with 0.2 ns edges and then a kit standard cell. The co-simulation wrapper prints each decision word, which the post scripts read.

The project's own checks, run by `make test` beside `signoff run`:

| Check | What it holds |
|---|---|
| `make stress` | every terminal pair of every bootswitch device within vdd + 0.1 V as a transient maximum, at ff, 85 C, 1.32 V and at ff, 85 C, 1.08 V, over a +-90% alternation and a sine, with the top plate left low by a conversion, and over a power-up with sample high and with sample low at the slow and fast corners; Ron at most 500 ohm |
| `make lvs` | the front end's GDS against its schematic in the kit's KLayout LVS deck |
| `tests/test_mim_rules.py` | every cap_cmim of the cdac and ikabin_core within MIM.a, MIM.f and MIM.g |
| `tests/test_measure.py`, `tests/test_supply_ripple.py`, `tests/test_conversion.py`, `tests/test_stress.py` | reconstruction, endpoint line, sine-fit 62.18, power, the ripple figure, the split runs and the stress parsers on inputs with known answers |
| `tests/test_model.py` | the model's codes of known DC inputs on an ideal array, its seeds, Icarus against Verilator, and refused parameter files |
| `tests/test_calibration.py` | the numpy reference of the engine on ideal streams with known weights, each rule of its gap vectors, windows, peaks and ends in both orders, cal_error, and refused streams |
| `tests/test_calibration_sets.py` | true weights, the logic's rounding and the ENOB of ideal quantizers, and refused records |

Four planted faults stand in the configurations. `tests/faults/layout_input_via.patch` leaves out the via that joins the comparator's positive input route to the gates of M6, and `make lvs` must report a mismatch with it. `tests/faults/comparator_tail_width.patch` narrows the comparator's tail device tenfold in the schematic and the layout script, and comparator_delay at the slow corner must miss its limit on the extracted front end: the layout script draws the narrow device with every route still joined, as the note "Planted comparator fault and the narrow tail device" in doc/notes describes. `tests/faults/cdac_msb_oversize.patch` types the largest DAC capacitor as 596 units instead of 496, which breaks the sub-radix-2 rule at the first decision, and model_sndr must miss its limit: the fault run of the `.ci/run` of 0e114d8 gave 23.66 dB at the typical and slow corners and 23.71 dB at the fast corner, with cal_error raised and the design weights kept. `tests/faults/engine_window_short.patch` makes the engine's left windows one code short in the RTL only, and engine_bench must count failures against the numpy reference.

`make logic-flow` runs ikabin_logic through the kit's stock OpenROAD flow (`flow/run.sh`, with the constraints of `flow/ikabin_logic.sdc`) into build/flow, outside CI, as the logic description (doc/logic.rst) and the note on its detailed routing describe.

`make crossings` runs each block's shortest bench at the five corners that the specification's ranges allow beside its own three, outside CI (doc/crossings.rst).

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

Built: the four analog leaves, the front end drawn and extracted, the converter core, the sequencer, the start-up calibration engine and its numpy reference, ikabin_logic with its reset test, the real-number model with its block decks, the benches of every row, the crossings, and the four planted faults. `signoff/pending` holds what is not met, each with its figure and reason:

- calibration_sets misses its limit at the slow and fast corners (0.333 and 0.606 bits against 0.25, with the other half's drift counted in the true weights). The comparator's threshold there moves with the previous decision (0.20 and 0.42 mV at 0.03 V common mode), so the histogram's bins alternate wide and narrow and the engine's peak level reads high. Over twenty engine variants are recorded in the note on calibration and the comparator's memory in doc/notes. Two met 0.25 bit at all three corners in the numpy reference, with 0.001 and 0.013 bit to spare at the fast corner, which is no margin, so the engine was left as built. model_sndr itself is met at every corner, and its stretch row of 58 dB is missed at the fast corner (57.82 dB).
- The logic flow (`make logic-flow`) routes ikabin_logic with no routing or antenna violation and positive slack at both corners, but it takes 29.5 minutes on eight idle cores, as long as the whole sign-off run, so logic_flow is not a bench of it and its three rows stand in `signoff/pending` with the figures of the run by hand. That run also reports one fanout violation, a repair buffer of the flow that drives 10 pins against the Liberty limit of 8 (the logic description, doc/logic.rst).
- The front end's LVS in the sign-off command, whose reader has no device for the kit's isolbox; `make lvs` stands in.

Open problems that no row of `signoff/pending` can hold, because the rows they touch pass in some runs and not in others:

- Any bench that simulates the whole converter or the comparator can stop with "Timestep too small" at the isolbox of a sampling switch. The stop falls at the onset of the comparator's regeneration, where ngspice's Newton iterates run away and reach the isolbox's p-well diode, whose kit model has a 3 mV breakdown slope. It changes from run to run with the order of the extracted capacitors, which Magic writes differently each time. The trials and what they show are in the note on the isolated-well timestep stop in doc/notes. The project's command benches now run a stopped run again with time points forced every 20 ps over the 2.5 ns before the stop, up to three times (the note on forced time points). In the `.ci/run` of 96b7338 and in that of 0e114d8 it carried the fast corner of the model bench under the oversized-capacitor fault through two stops. The deck benches that the sign-off command runs itself (dc_linearity and the comparator decks) cannot repeat a run, and the `.ci/run` of b5e2850 lost dc_linearity at the fast corner to the stop.
- `.ci/run` took 36.3 minutes on eight cores for 3f9c814, of which 24.4 minutes of benches and 11.4 minutes of faults with three repeated runs of the model bench (36.5 minutes for 0e114d8, 43.6 for 96b7338, 35.6 for 6bf822e), over the aim of 30 minutes. It is CPU-bound, with about twenty single-threaded ngspice on the eight cores for most of the run, so its length follows the simulated work: 25 conversions a corner in supply_ripple, 32 in conversion, the six DC inputs in both dc_linearity and the model bench, the block decks in both the model bench and calibration_sets, and 48 offset samples. The kit inverters that replaced the switch-word buffers and the longer step of the model's DAC decks cut a two-conversion deck by 15% and a DAC deck by a third when run by hand (the note on converter simulation time). The faults rerun their rows two corners at a time, so the oversized-capacitor fault, which reruns the model bench, takes two waves of it.
