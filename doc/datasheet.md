# Ikabin datasheet

Ikabin is a 10-bit, 1 MS/s differential SAR ADC in IHP SG13G2 with a sub-radix-2 capacitor DAC, monotonic switching and a blind start-up calibration of its weights. This sheet describes the converter core on transistors, its logic (sequencer, calibration engine and reconstruction) and the real-number model that carries the converter through the calibration. The front end (comparator and both sampling switches) is drawn, and every transistor figure below but the rows marked (b) comes from the extracted front end with the DAC, drivers and logic boundary from their schematics, in the `.ci/run` of commit a4eb468 on a clean clone (started 2026-12-22 00:07 UTC), and so do the model rows, the routed logic and the plots. The rows marked (b) come from the schematic of the sampling switch. Model figures come from the real-number model with its parameters measured by block decks on that extracted front end at the same corner, logic figures from RTL simulation, and timing figures from the routed logic.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply (vdda, vddd) | 1.08 to 1.32 V, one 1.2 V supply with separate branches |
| Temperature | -40 to 85 C |
| Reference | 1.0 V from the bench, 20 pF decoupled on chip |
| Clock | 16 MHz, 16 cycles a conversion, 1 MS/s |
| Input | 2.0 Vpp differential nominal, common mode 0.5 V, each input 0 to 1.0 V |

## Ports of ikabin_core

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | input | differential input |
| vref | supply | reference, feeds the DAC drivers |
| clk, rst_n | input | clock and reset from the pads |
| clk_logic, rst_logic_n | output | buffered clock and reset to the logic |
| sample, compclk | input | tracking and comparator clock from the sequencer |
| swpb10 to swpb0, swnb10 to swnb0 | input | switch words, active low, 0 takes the capacitor's bottom plate to ground through a kit inverter and the driver |
| compp, compn | output | decision held by the NOR latch, compp high when topp was above topn |
| vdda, vddd, vss | supply | analog blocks, logic boundary cells, ground |

## Ports of ikabin_logic

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | input | 16 MHz clock, reset active low, released through two registers |
| compp, compn | input | decision from the NOR latch of ikabin_core |
| sample, compclk, swp_b[10:0], swn_b[10:0] | output | to ikabin_core, as the sequencer's cycle table gives them, switch words active low |
| code[9:0], code_valid | output | output code of the last conversion, valid for the cycle in which it is first presented |
| cal_done, cal_error | output | calibration finished, and finished without weights |

## Power-up

The sampling switches hold a defined state in hold for any supply ramp (1 us, 10 us and 1 ms were simulated at the slow and fast corners). A conversion that starts with the supply ramp, while sample is high, is taken before the boot capacitors have charged: at the slow corner the first of the dc_linearity inputs came out 2 codes low when it was the first conversion after power-up (`signoff sim signoff/ikabin.toml dc_linearity --corner slow` on commit 07f2ee1, extracted front end). The start-up calibration begins with that conversion and runs for 196,608 more, so no weight depends on it.

## Calibration

After reset the engine watches three phases of 65536 conversions and then solves for the twelve weights, 3,148,852 clock cycles in all (197 ms at 16 MHz). Until cal_done, and for good after cal_error, the codes use the design weights. The engine is measured on band-limited Gaussian noise of 0.3 V sigma differential, the calibration input of the model and calibration_sets benches. On a four-level input with noise, a heavy-tailed input and two tones it misses 0.25 bit at some corners (design review, H7), and an input that visits only a few tens of levels, such as a sine locked to a short sub-multiple of the clock, raises cal_error and keeps the design weights. The output code is min(1023, (sum of dk weight_k + 32) >> 6), with weights in unsigned Q10.6 that sum to 1023 x 64. The engine's rules and fixed-point widths are in the engine description (doc/engine.rst).

## Performance

| Figure | Condition | Min | Typ | Max | Limit | Run |
|---|---|---|---|---|---|---|
| DC endpoint error, inner four of six inputs | +-90% of full scale, every corner, design weights | 0.4 | 0.4 | 0.4 | 2 LSB | dc_linearity, extracted |
| Differential full scale | every corner | 1.9671 | 1.9671 | 1.9671 | 1.9 to 2.05 Vpp | dc_linearity, extracted |
| SINAD, design weights | -1 dBFS, 13/32 fs, 32 samples, typical | | 62.07 | | 57 dB min | conversion, extracted |
| Power of analog blocks, drivers and reference | 1 MS/s, typical | | 17.89 | | 60 uW | conversion, extracted |
| Code shift under supply ripple | 30 mVpp, 5.3 MHz square, every corner | 0.000 | 0.000 | 0.000 | 1.5 LSB | supply_ripple, extracted |
| Comparator noise, estimate from .noise | vcm 0 to 0.5 V, every corner | 123.3 | 168.9 | 217.1 | 400 uV | comparator_noise, extracted |
| Comparator decision time at 1 mV | slow corner, vcm 0 to 0.5 V, after an opposite decision on a conversion's residue | 4.02 | | 8.45 | 10 ns | comparator_delay, extracted |
| Comparator memory, threshold after a 0 less after a 1 | vcm 0 to 0.5 V | -0.31 | | 0 | printed | comparator_delay and comparator_offset, extracted |
| Comparator offset, mean +-3 sigma | 16 mismatch samples, typical, vcm 0 to 0.5 V | -7.78 | | 5.98 | +-20 mV | comparator_offset, extracted |
| Model against transistors, six DC inputs off the DAC levels | every corner, unrounded codes | 0.000 | 0.000 | 0.000 | 1 LSB | model, model and extracted |
| SNDR after one calibration | -1 dBFS, 4096 samples, every corner | 59.06 | 59.36 | 59.36 | 57 dB min (58 dB stretch) | model, model |
| ENOB gap, worst of 20 capacitor sets at 5% | true-weight less calibrated ENOB, every corner | 0.162 | 0.162 | 0.229 | 0.25 bits | calibration_sets, model |
| Uncalibrated ENOB, worst of the same sets | every corner | 8.478 | 8.523 | 8.523 | printed | calibration_sets, model |
| Engine against its numpy reference | 22 model decision streams | | 0 failures | | 0 | engine_bench, RTL |
| Unknown outputs after reset | ikabin_logic in Icarus, 37 output bits | | 0 | | 0 | engine_reset, RTL |
| Worst setup and hold slack of the routed logic | slow and fast Liberty corners, 5% derate | 0.087 | | | 0 ns min | logic_flow, routed |
| Routing and antenna violations | routed logic | | 0 | | 0 | logic_flow, routed |
| Sampling switch Ron | vin 0 to 1.0 V, ff, 85 C at 1.32 V and at 1.08 V, schematic. The drawn switch has a higher Ron and misses 500 ohm at the slow corner and at ff, 85 C, 1.08 V | 249 | | 406 | 500 ohm | `make stress`, schematic (b) |
| Input-dependent hold droop | ff, 85 C, 1.32 V and 1.08 V, top plate at 0.04 and 0.5 V, vin 0.05 and 0.95 V. With the input at 1.0 V at a 1.08 V supply it exceeds 0.1 mV/us | | | 0.056 | 0.1 mV/us | `make stress`, schematic (b) |
| Front-end area and wiring | drawn front end | | 9426 um2, 728.6 fF | | | `signoff run signoff/frontend.toml`, extracted |

The typical column gives the typical corner (for the comparator noise at 0 V common mode). The model's SNDR is 59.36 dB at typical, 59.18 dB at slow and 59.06 dB at fast, and calibration_sets gives 0.162, 0.219 and 0.229 bit there. The rows marked (b) come from `make stress` in the same `.ci/run`, which holds Ron and the hold droop at ff, 85 C, at 1.32 V and at 1.08 V. The logic was routed by the logic_flow bench of the same run in 18.5 minutes: 15,947 cells, worst setup slack 0.279 ns (slow) and hold slack 0.087 ns (fast), and no routing, antenna, slew, capacitance or fanout violation (doc/logic.rst).

## Curves

![DC transfer of six inputs and their distance from the endpoint line at the three corners](dc_transfer.png)

![32 conversions of a -1 dBFS sine at the typical corner, with the fitted sine and the residual](conversion.png)

![Spectrum of the model's -1 dBFS sine after one start-up calibration at the corner with the lowest model SNDR](model_spectrum.png)

![ENOB of the 20 capacitor sets with their true weights, after calibration and with the design weights, at the three corners](calibration_sets.png)

![Comparator noise against common mode at the three corners](comparator_noise.png)

![The drawn front end: switch xswitchp, the comparator on the axis and switch xswitchn, mirrored](frontend_layout.png)

The plots are written by `doc/plots.py` from the logs of the sign-off run named above, and the layout by `doc/layout_plot.py` from build/layout/frontend.gds, both by `make plots`.
