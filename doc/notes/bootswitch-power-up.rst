Latch state at power-up
=======================

The floating latch (m33 to m36) has no state of its own in hold. A fast supply ramp with sample low lifts control through the kick capacitor and clears it, but nothing does so in a slow ramp or at an operating point. The stress bench's power-up deck (a 1 us ramp) passes with sample high and with sample low at the slow and fast corners. Hand runs of the same deck with other ramps gave:

.. list-table::
   :header-rows: 1

   * - Ramp
     - slow corner
     - fast corner
   * - 20 ns
     - passes
     - passes
   * - 10 us
     - passes
     - sample low fails, 26 pairs over, worst m33 drain to gate 1.89 V against 1.42 V

With the 10 us ramp at the fast corner both cases came up set, with the gate at top. Sample high then gives the right state, while sample low leaves the switch conducting through hold, and the first rising edge of sample drives control below bottom by most of vdd. Subthreshold leakage at 85 C outweighs what the kick node couples into control while the supply rises that slowly.

Three cures were tried and none is in the circuit:

- A dpantenna from kick to control. Its forward drop leaves control too low to flip the latch, and the 10 us case still reached 1.75 V.
- m38, an NMOS diode from kick to control (drain, gate and bulk at kick) in its own isolbox, 0.5 um by 0.13 um. In hold it pulls control up against the keeper m36. It was too strong: at the slow corner the first falling edge after power-up pushed its current through m36 into the well, bottom rose to 0.34 V with control, the latch stayed set through hold and m32's gate reached 1.31 V above its drain against 1.18 V.
- The same device at the keeper's size, 0.3 um by 0.5 um. The power-up deck then passed at both corners with the 20 ns, 1 us and 10 us ramps, and so did the rest of the stress bench. But the operating point of the dc_linearity deck at the typical corner no longer converged (all nodes not a number, "trouble with" the isolbox junction dinner of the switch), for every size and hookup of the device that was tried, while the same deck without it converged. m38 was removed again.

The power-up with sample low and a supply ramp slower than a few microseconds at the fast corner therefore remains open. It needs a state in hold that does not upset the operating point of the converter decks.

The converter decks have since started every transient with uic from the unpowered circuit, and the keeper-sized diode is back in the circuit as m41, in an isolbox whose ring is also on kick (the note on the latch state in hold).
