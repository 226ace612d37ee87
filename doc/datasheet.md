# Ikabin datasheet

Ikabin is a 10-bit, 1 MS/s differential SAR ADC in IHP SG13G2 with a sub-radix-2 capacitor DAC and monotonic switching. This sheet describes the converter core on transistors with its sequencer. The front end (comparator and both sampling switches) is drawn, and every `signoff run` figure below comes from the extracted front end with the DAC, drivers and logic boundary from their schematics, in the `.ci/run` of commit 2b64122 on a clean clone, started 2026-12-21 02:42 UTC. Codes are reconstructed with the design weights, before calibration.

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
| DC endpoint error, inner four of six inputs | +-90% of full scale, every corner | 0.4 | 0.6 | 0.8 | 2 LSB | dc_linearity, extracted |
| Differential full scale | every corner | 1.9671 | 1.9671 | 1.9692 | 1.9 to 2.05 Vpp | dc_linearity, extracted |
| 62.18 | -1 dBFS, 13/32 fs, 32 samples, typical | | 62.18 | | 57 dB min | conversion, extracted |
| Power of analog blocks, drivers and reference | 1 MS/s, typical | | 17.50 | | 60 uW | conversion, extracted |
| Code shift under supply ripple | 30 mVpp, 5.3 MHz square, every corner | 0.000 | 0.000 | 0.000 | 1.5 LSB | supply_ripple, extracted (b) |
| Comparator noise, estimate from .noise | vcm 0 to 0.5 V, every corner | 123.3 | 169 | 216.7 | 400 uV | comparator_noise, extracted |
| Comparator decision time at 1 mV | slow corner, vcm 0 to 0.5 V, after an opposite decision | 3.97 | | 8.63 | 10 ns | comparator_delay, extracted |
| Comparator offset, mean +-3 sigma | 16 mismatch samples, typical, vcm 0 to 0.5 V | -6.01 | | 4.20 | +-20 mV | comparator_offset, extracted (b) |
| Sampling switch Ron | vin 0 to 1.0 V, ff, 85 C at 1.32 V and at 1.08 V | 248 | | 343 | 500 ohm | `make stress`, schematic (b) |
| Front-end area and wiring | drawn front end | | 7537 um2, 606.9 fF | | | `signoff run signoff/frontend.toml`, extracted |

The typical column of the comparator noise gives the typical corner at 0 V common mode. Rows marked (b) come from the `.ci/run` of commit c88aa57 (started 2026-12-21 06:02 UTC), whose ripple staircase takes seven levels 0.5 LSB apart and whose offset search takes nine steps; in the run of 2b64122 the ripple shift was 0.000 to 0.159 LSB and the offset -5.77 to 4.08 mV. In the run of c88aa57 every other row repeated the figure above; the switch's Ron comes from its `make stress`, which holds only the two fast corners.

## Curves

![DC transfer of six inputs and their distance from the endpoint line at the three corners](dc_transfer.png)

![32 conversions of a -1 dBFS sine at the typical corner, with the fitted sine and the residual](conversion.png)

![The drawn front end: switch xswitchp, the comparator on the axis and switch xswitchn, mirrored](frontend_layout.png)

The first two plots are written by `doc/plots.py` from the logs of the sign-off run named above, and the layout by `doc/layout_plot.py` from build/layout/frontend.gds, both by `make plots`.
