Kick margin of the floating latch on the extracted layout
=========================================================

With c2 at 5 x 5 um the switch of the extracted front end did not open in hold. The dc_linearity bench at the typical corner gave the codes 0, 0, 0, 1023, 1023, 1023, an endpoint error of 409 LSB. In its waveform the gate of the n-side switch stayed at top (1.05 V above the well) after sample fell, with the well at vss, so topn crept from 0.54 V toward vinn. The same cause explains the comparator_offset deck of the extracted front end, whose first decision did not have the sign of the step because the top plate stayed tied to the input, and probably the 153 LSB of supply_ripple there.

Cause
-----

When kick rises at the falling edge of sample, control must rise far enough above bottom for m34 to discharge the gate before the keeper m36, whose gate is still high, pulls control back. The extracted control node carries about 11 fF of wiring (3.6 fF to gate, 2.6 fF to the well, 2.2 fF to top) on top of its device load, which the schematic does not have. On the extracted netlist with every parasitic capacitor removed the latch flipped as on the schematic, and removing parasitics one group at a time showed that the flip failed after even one small change, so the latch sat on its margin.

The lift of control is limited by the gate itself. As soon as m34 conducts, the falling gate couples back into control through m33 and m34, so the peak lift grows slowly with c2. The runs below are hand runs of the lead deck of the dc_linearity bench on the extracted front end, cut at 300 ns, with only the size of c2 (and its wiring, where named) changed. The lift is the highest value of control above bottom within 1.5 ns of the kick edge.

.. list-table::
   :header-rows: 1

   * - c2
     - Netlist
     - Corner
     - Lift (V)
     - Gate to bottom
   * - 5 x 5 um
     - 5 x 5 um extraction
     - typical
     - 0.52
     - never, gate 1.05 V above bottom at 295 ns
   * - 6 x 6 um
     - 5 x 5 um extraction
     - typical
     - 0.61
     - never
   * - 6.5 x 6.5 um
     - 5 x 5 um extraction
     - typical
     - 0.65
     - after 2.8 ns
   * - 6.5 x 6.5 um
     - 5 x 5 um extraction
     - slow
     - 0.64
     - never, gate 0.85 V above bottom at 295 ns
   * - 7 x 7 um
     - 5 x 5 um extraction
     - typical
     - 0.71
     - after 1.0 ns
   * - 6.5 x 8.5 um
     - 5 x 5 um extraction
     - slow
     - 0.70
     - after 1.7 ns
   * - 6.5 x 8.5 um
     - its own extraction
     - typical
     - 0.77
     - after 0.7 ns

The latch flips above a lift of about 0.65 V and fails below it, at both corners, so a square c2 of 7 x 7 um would have left about 0.05 V at the slow corner.

Fix
---

c2 is 6.5 x 8.5 um (83 fF), the largest that fits between c4's TopMetal1 and the landing of control without moving either. The keepers are unchanged, because a longer m36 would widen the isolbox. A narrower m36 (0.15 um) was tried at the slow corner together with the larger c2, but that run stopped in its operating point at the isolbox junction (dinner) and gave no answer.

The stress bench (``make stress``) passes with the larger c2, and its figures at the fast corners are within 0.03 mV and 0.2 ohm of those with 5 x 5 um. The drawn cell passes drc and pex in ``signoff run signoff/frontend.toml --only drc,pex``.

Mismatch
--------

With c2 at 6.5 x 8.5 um, the comparator_offset bench on the extracted front end (``signoff sim signoff/ikabin.toml comparator_offset --corner typical --samples 16 --at vcm=0.0``) still failed in mismatch sample 10: the first decision at +10 mV did not have the sign of the step. The waveform of that sample showed the gate of the p-side switch at about 1.0 V above its well after sample fell, so that switch stayed closed while the n-side switch opened. dc_linearity at the slow corner gave codes 294 and 939 for -0.54 and +0.9 V where 231 and 979 belong, an endpoint error of 71.8 LSB, which points at the same failure in single conversions.

On that sample, a hand run of one step with m34 at 2 um instead of 1 um, one with m36 at 1 um long instead of 0.5 um, and one with both, each opened the switch (gate within 12 mV of the well 30 ns after sample fell). Both changes are kept. m34 pulls the gate to the well twice as hard once control rises, and the longer m36 holds control back half as hard, so the flip no longer depends on a few tens of millivolts of lift. The isolbox grows to 8.87 x 7.77 um. With both changes all 16 mismatch samples of that run give a threshold, dc_linearity at the slow corner gives 0.8 LSB and 1.9692 Vpp, ``make stress`` passes, and ``make lvs`` matches.
