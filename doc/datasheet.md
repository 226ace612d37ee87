# Ikabin datasheet

Ikabin is a 10-bit, 1 MS/s differential SAR ADC in IHP SG13G2 with a sub-radix-2 capacitor DAC and monotonic switching. This sheet describes the converter core on transistors with its sequencer. Every figure comes from the schematic netlists (no layout is drawn yet) and is reconstructed with the design weights, before calibration. The `signoff run` figures are those of one `make test` on a clean clone of the committed sources.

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
| DC endpoint error, inner four of six inputs | +-90% of full scale, every corner | | 0.4 | 0.4 | 2 LSB | dc_linearity, `signoff run` |
| Differential full scale | every corner | 1.976 | 1.976 | 1.976 | 1.9 to 2.05 Vpp | dc_linearity, `signoff run` |
| SINAD | -1 dBFS, 13/32 fs, 32 samples, typical | | 62.5 | | 57 dB min | conversion, `signoff run` |
| Power of analog blocks, drivers and reference | 1 MS/s, typical | | 11.0 | | 60 uW | conversion, `signoff run` |
| Code shift under supply ripple | 30 mVpp, 5.3 MHz square, typical and fast (slow not measured) | | 0 | 0 | 1.5 LSB | supply_ripple, `signoff run` |
| Comparator noise, estimate from .noise | vcm 0 to 0.5 V, every corner | 142 | 205 | 249 | 400 uV | comparator_noise, `signoff run` |
| Comparator decision time at 1 mV | slow corner, vcm 0 to 0.5 V | 2.55 | 3.03 | 6.05 | 10 ns | comparator_delay, `signoff run` |
| Comparator offset, mean +-3 sigma | 16 mismatch samples, typical | -6.4 | | 7.1 | +-20 mV | comparator_offset, `signoff run` |
| Sampling switch Ron | vin 0 to 1.0 V, every corner and ff, 85 C, 1.08 V | 243 | 253 | 333 | 500 ohm | `python3 -m benches.stress --corner ...` |

The typical column of the comparator rows gives the typical corner at 0 V common mode (noise) and the middle of the three common modes (delay).

## Curves

![DC transfer of six inputs and their distance from the endpoint line at the three corners](dc_transfer.png)

![32 conversions of a -1 dBFS sine at the typical corner, with the fitted sine and the residual](conversion.png)

Both plots are written by `doc/plots.py` (`make plots`) from the logs of the sign-off runs named in the table.
