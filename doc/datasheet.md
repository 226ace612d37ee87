# Ikabin datasheet

Ikabin is a 10-bit, 1 MS/s differential SAR ADC in IHP SG13G2 with a sub-radix-2 capacitor DAC and monotonic switching. This sheet describes the converter core on transistors with its sequencer. The front end (comparator and both sampling switches) is drawn, and every `signoff run` figure below comes from the extracted front end with the DAC, drivers and logic boundary from their schematics, in RUNREF. Codes are reconstructed with the design weights, before calibration.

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
| swp10 to swp0, swn10 to swn0 | input | switch words, 1 takes the capacitor's bottom plate to ground |
| compp, compn | output | decision held by the NOR latch, compp high when topp was above topn |
| vdda, vddd, vss | supply | analog blocks, logic boundary cells, ground |

## Performance

| Figure | Condition | Min | Typ | Max | Limit | Run |
|---|---|---|---|---|---|---|
| DC endpoint error, inner four of six inputs | +-90% of full scale, every corner | DCL_MIN | DCL_T | DCL_MAX | 2 LSB | dc_linearity, extracted |
| Differential full scale | every corner | FS_MIN | FS_T | FS_MAX | 1.9 to 2.05 Vpp | dc_linearity, extracted |
| SINAD | -1 dBFS, 13/32 fs, 32 samples, typical | | SINAD | | 57 dB min | conversion, extracted |
| Power of analog blocks, drivers and reference | 1 MS/s, typical | | POWER | | 60 uW | conversion, extracted |
| Code shift under supply ripple | 30 mVpp, 5.3 MHz square, every corner | RIP_MIN | RIP_T | RIP_MAX | 1.5 LSB | supply_ripple, extracted |
| Comparator noise, estimate from .noise | vcm 0 to 0.5 V, every corner | NZ_MIN | NZ_TT | NZ_MAX | 400 uV | comparator_noise, extracted |
| Comparator decision time at 1 mV | slow corner, vcm 0 to 0.5 V, after an opposite decision | DLY_MIN | | DLY_S | 10 ns | comparator_delay, extracted |
| Comparator offset, mean +-3 sigma | 16 mismatch samples, typical, vcm 0 to 0.5 V | OFS_MIN | | OFS_MAX | +-20 mV | comparator_offset, extracted |
| Sampling switch Ron | vin 0 to 1.0 V, every corner and ff, 85 C, 1.08 V | 243 | 253 | 333 | 500 ohm | `python3 -m benches.stress`, schematic |
| Front-end area and wiring | drawn front end | | FE_AREA um2, FE_WIRING fF | | | `signoff run signoff/frontend.toml`, extracted |

The typical column of the comparator noise gives the typical corner at 0 V common mode.

## Curves

![DC transfer of six inputs and their distance from the endpoint line at the three corners](dc_transfer.png)

![32 conversions of a -1 dBFS sine at the typical corner, with the fitted sine and the residual](conversion.png)

![The drawn front end: switch xswitchp, the comparator on the axis and switch xswitchn, mirrored](frontend_layout.png)

The first two plots are written by `doc/plots.py` from the logs of the sign-off run named above, and the layout by `doc/layout_plot.py` from build/layout/frontend.gds, both by `make plots`.
