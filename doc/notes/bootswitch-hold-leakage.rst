Hold leakage from the input onto the top plate
==============================================

At ff, 85 C and 1.32 V the single switch device m32 (3 um by 0.13 um) let the input leak onto the held top plate. In the hold droop deck of ``make stress`` (one switch on a DAC half, the plate held at 0.04 V while the input moves to its level, run on the netlist of commit 23521cf) the plate rose 0.853 mV/us with vin at 0.95 V and 0.080 mV/us with vin at 0.05 V, and at a plate of 0.5 V it moved +0.003 mV/us with vin at 0.95 V and -0.399 mV/us with vin at 0.05 V. Over the 750 ns of decisions that is up to 0.3 LSB, and because it follows the input rather than the DAC steps, calibration cannot take it out.

The cause is m32's subthreshold conduction with its gate and well at ground and the input at its source. The lv NMOS at minimum length carries about 0.65 nA/um with 0.9 V across it at this corner, and a longer device leaks more in this kit, so lengthening m32 is no cure.

The switch is now two 6 um halves in series in the isolated well: m32 from vin to middle and m38 from middle to vout. m39 (0.3 um by 0.13 um, in the same well) joins middle to the well while hold is high. In hold the input's leakage through m32 ends in the well and flows to vss through m31, and m38 sees only the top plate against ground, whatever the input. m39 turns on with hold, before the kick flips the latch, when middle and the well are both at the input, and it turns off with hold two inverter delays before the gate rises.

Two earlier forms failed in the stress bench (worktree before commit f2da029):

- middle to vss through two series NMOS gated by hold and discharge. discharge rises about 1 ns after sample falls, while the gate and the well are still at the input, so with vin at 0.95 V m38 conducted from the top plate into the grounded middle. The held step was -69 mV at ff, 85 C, 1.08 V.
- the same pair with its foot on the well instead of vss. middle then floats while both halves turn off, and the falling gate pushes it below ground. In the 10 us power-up at the slow corner m39 reached 1.29 V from drain to gate against 1.18 V.

A series pair with middle left floating in hold is no cure either: with m39 taken out of the final netlist the input-dependent part at the fast corner was 0.448 and 0.292 mV/us at plates of 0.04 and 0.5 V.

The single m39 on hold passes. With it, ``make stress`` on commit 07f2ee1 gives an input-dependent part of 0.005 and 0.004 mV/us at the fast corner and 0.056 and 0.040 mV/us at ff, 85 C, 1.08 V, at plates of 0.04 and 0.5 V. The plate now droops toward ground by 1.16 mV/us at 0.04 V and 3.99 mV/us at 0.5 V for either input. That is m38's own subthreshold current into the grounded middle. It follows the plate, which the DAC sets, and not the input. Most of the input-dependent part left at 1.08 V is m28, the PMOS from vin to vout for the unboosted start, whose gate in hold is only vdd - vin above the input. Without m28 the same deck gives 0.006 and 0.005 mV/us. m28 must stay on vout, because the unboosted start has to bring high inputs onto the plate before the boost.

The larger gate load changed three other sizes. The gate now carries about 30 fF, so the boosted gate is about 0.82 vdd, and Ron with 1.0 V input rose to 406 ohm at ff, 85 C, 1.08 V and 435 ohm at the slow corner (limit 500 ohm). The turn-on kick pulled the well to -0.069 V at ff, 85 C, 1.08 V (1.149 V on m30 from drain to gate against 1.18 V), so c4 grew from 3.2 to 4.2 um a side. m31 doubled to 0.3 um, which holds the well twice as firmly in hold, and the stress bench still passes.
