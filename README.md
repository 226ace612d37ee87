# Ikabin

Ikabin is a self-calibrating 10-bit, 1 MS/s successive-approximation ADC in IHP SG13G2 for the readout channel of a sensor chip. It runs from the 1.2 V digital supply (1.08 to 1.32 V, -40 to 85 C), takes a 1.0 V reference and converts a 2.0 Vpp differential input. A sub-radix-2 capacitor DAC (radix 1.86, eleven capacitors and twelve decisions a side) with monotonic switching gives every decision redundancy, and a blind partial-histogram calibration at start-up is to find the DAC weights from whatever input arrives. This release holds the whole converter on transistors with its sequencer. The calibration engine, the real-number model and the layout are not built yet (see Status).

```
 vinp ─[bootswitch]─┬─ topp ─[cdac p]─ botp[10:0] ─[dacdriver p]─ swp[10:0] ─┐
                    │                                                        │
                    └──────────────┐                                    ┌────┴──────────┐
                              [comparator]─ outp, outn ─[NOR latch]─────▶│ sar_sequencer │─ decision[11:0]
                    ┌──────────────┘   ▲ compclk        compp, compn     │               │
 vinn ─[bootswitch]─┴─ topn ─[cdac n]─ botn[10:0] ─[dacdriver n]─ swn[10:0]┴───────────────┘
        ▲ sample                       drivers swing vref to vss         clk 16 MHz
```

One conversion takes 16 cycles of the 16 MHz clock. The top plates track the input from the start of cycle 0 with every bottom plate at vref, and the switches open on the falling edge of cycle 3, half a cycle before the first evaluation, so the held step has settled when d11 is taken. The comparator evaluates while the clock is high in cycles 4 to 15. On the falling edge the sequencer registers the decision dk and, for k = 11 down to 1, switches capacitor ck on the higher side from vref to ground. The top-plate common mode therefore falls from 0.5 V toward ground, and the comparator has a PMOS input pair. Because the comparator resets on the edge that registers its decision, a latch of two kit NOR2 gates holds the decision until the next evaluation. A comparator that does not resolve leaves the latch in its last state, so an unresolved decision repeats the previous one, which the redundancy of the next capacitors absorbs.

## Results

No layout is drawn yet, so every figure below comes from the schematic netlists. Corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs). Codes are reconstructed with the design weights, before calibration.

| Row | Figure | Limit | typical | slow | fast |
|---|---|---|---|---|---|
| dc_linearity | endpoint error of the inner four of six DC inputs at +-90% | 2 LSB | 0.4 | 0.4 | 0.4 |
| full_scale | differential full scale from the outer two inputs | 1.9 to 2.05 Vpp | 1.976 | 1.976 | 1.976 |
| supply_ripple | code shift under 30 mVpp, 5.3 MHz on the supply | 1.5 LSB | 0 | not measured | 0 |
| conversion | SINAD, 32 samples of a -1 dBFS sine at 13/32 fs | 57 dB min | 62.5 | | |
| analog_power | analog blocks, drivers and reference at 1 MS/s | 60 uW | 11.0 | | |
| comparator_noise | input-referred noise, estimate from .noise, worst of vcm 0, 0.25, 0.5 V | 400 uV | 205 | 156 | 249 |
| comparator_delay | decision at 1 mV overdrive, worst of vcm 0, 0.25, 0.5 V | 10 ns | | 6.05 | |
| comparator_offset | mean +-3 sigma of 16 mismatch samples | +-20 mV | -6.4 to 7.1 | | |

All figures come from one `signoff run signoff/ikabin.toml` of the committed sources (`make test` on a clean clone), on the schematic netlists. Empty cells are corners that the specification does not ask for. The slow-corner ripple run stops with "Timestep too small" at the isolated p-well diode of the bootswitch, so that row stands open in `signoff/pending` (see the design note on the isolated well).

The rows of the model, the calibration and the logic flow are open (see Status).

## Set-up

Two commands do all the set-up on a fresh machine of the project's kind:

```
make sim     # converts six DC inputs at the typical corner and prints their codes
make test    # what CI runs: pytest, the switch stress bench, and signoff run on every configuration
```

The project needs the tools of the chip image: ngspice 45 with XSPICE and the ivlng co-simulation library, Icarus Verilog built with libvvp, xschem, GNU make, Python 3 with numpy and pytest, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. `.ci/run` installs the Debian and Python packages that are missing and then runs `make test`.

## Sign-off

`signoff/ikabin.toml` includes `signoff/ikabin.limits.toml`, a copy of the locked limits that is never edited, and lists the leaf cells (frontend, cdac, dacdriver) and the benches. The SPICE above the leaves (`spice/ikabin_core.spice`) is included by the decks. One bench is run at one corner while designing:

```
signoff sim signoff/ikabin.toml dc_linearity --corner typical
```

| Bench | Form | Rows | CPU per run |
|---|---|---|---|
| comparator_noise | deck: transient for the integration time, bisection on the held clock level, .ac and .noise | comparator_noise | 13 s |
| comparator_delay | deck: one sample, then two decisions at 1 mV, both polarities | comparator_delay | 13 s |
| comparator_offset | deck: 10-step bisection, one mismatch sample a run | comparator_offset | 29 s |
| dc_linearity | deck and post: six conversions through d_cosim | dc_linearity, full_scale | 4.6 min |
| supply_ripple | command: a 13-step staircase for two transitions, then six conversions under ripple | supply_ripple | 13 min |
| conversion | deck and post: 32 conversions through d_cosim | conversion, analog_power | 21 to 25 min |

Each time is the run's wall time during `make test` on the 8-core machine, one single-threaded ngspice a core, so it stands for its CPU time. The conversion bench took 21 and 25 CPU minutes in two such runs, over the 15 minutes it was aimed at. Its cost is in the PSP devices (the two switches, the 22 kit buffers of the switch words and the drivers) at every one of about 4,000 time points a microsecond. Loosening reltol to 1e-3 halved the time in a 2 us trial but stopped the run on a failed time step, and a looser truncation tolerance (xtrtol=20) gained a fifth in the same trial and was not adopted. A whole `make test` took 22.5 and 27 minutes (the second with one more simulation running beside it).

The whole-converter benches share `benches/converter.spice`: inputs from 50 ohm, the reference from an ideal 1.0 V behind 10 ohm into 20 pF of on-chip decoupling, the supply through 1 ohm with separate branches for the analog blocks (vdda) and the logic boundary cells (vddd), and a 16 MHz clock with 1 ns edges from 50 ohm into a kit buffer. The sequencer runs in Icarus through d_cosim, and each of its outputs reaches the analog side through an XSPICE bridge with 0.2 ns edges and then a kit standard cell. The co-simulation wrapper prints each decision word, which the post scripts read.

The project's own checks, run by `make test` beside `signoff run`:

| Check | What it holds |
|---|---|
| `make stress` | every terminal pair of every bootswitch device within vdd + 0.1 V as a transient maximum, at ff, 85 C, 1.32 V and at ff, 85 C, 1.08 V, over a +-90% alternation and a sine, with the top plate left low by a conversion; Ron at most 500 ohm |
| `tests/test_mim_rules.py` | every cap_cmim of the cdac and ikabin_core within MIM.a, MIM.f and MIM.g |
| `tests/test_measure.py`, `tests/test_supply_ripple.py` | reconstruction, endpoint line, sine-fit SINAD, power and the staircase search on signals with known answers |

The planted fault `tests/faults/comparator_tail_width.patch` narrows the comparator's tail device tenfold, and `signoff run` must see comparator_delay fail with it.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics: bootswitch, comparator, cdac, dacdriver |
| `spice/` | frontend and ikabin_core, hand-written SPICE above the leaves |
| `rtl/` | sar_sequencer and its d_cosim wrapper |
| `benches/` | sign-off decks, their post scripts, the ripple command, the stress bench and a DAC settling deck |
| `ikabin/` | measurement in Python |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | block descriptions, the design review table and notes on design failures |

## Status

Built: the four analog leaves, the front end, the converter core, the sequencer and the benches of every transistor row. Not built: the start-up calibration engine and its numpy reference, the real-number model and its block decks, ikabin_logic and its OpenROAD flow, the front-end layout, and three of the four planted faults. Each stands in `signoff/pending` with its reason, as does every row of the specification that is not met.
