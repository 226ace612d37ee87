Slow-corner ripple runs and the isolated well
=============================================

The supply_ripple bench at the slow corner still stops with "Timestep too small" in the isolbox model of the switch, and the deck that stops moves with every change of the circuit. Each row below is one run of ``signoff sim signoff/ikabin.toml supply_ripple --corner slow`` or a hand run of one of its decks to the time shown.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Result
   * - first cut
     - staircase decks finish; both ripple decks fail their operating point at xd1 (dinner)
   * - with a kick-to-control diode m38 (0.5 um by 0.13 um)
     - operating points pass; ripple3 stops at 1.69 us at xd1 (dinrevl)
   * - with m38 at 0.3 um by 0.5 um, isolbox as drawn
     - ripple3 runs to its end; quiet0 stops at 1.94 us at xd1 (dinrevl); the operating point of dc_linearity at the typical corner fails at xd1 (dinner)
   * - without m38, isolbox as drawn (7.57 by 6.97 um instead of 5 by 6 um)
     - supply_ripple: the operating points of staircase4 and staircase10 fail at xd1 (dinner). dc_linearity at the typical corner stops at 5.75 us of 5.99 us at xd1 (dinner); with the isolbox set back to 5 by 6 um in a hand run of the same deck it runs to its end. dc_linearity passes at the slow and fast corners
   * - the same switch in the drawn front end, from its own extracted netlist
     - supply_ripple runs to its end (16.6 minutes on a shared machine)
   * - c2 at 6.5 x 8.5 um, isolbox at the outer edge of the n-ring (8.37 by 7.77 um), extracted front end
     - dc_linearity at the slow corner fails its operating point at xd1 of xswitchp (dinner). With the isolbox of the same netlist set back to 7.57 by 6.97 um the operating point converges

When a run fails, every node of the converter is "not a number" at the failing point. dinner carries a breakdown of 9.7 V with an emission coefficient of 0.1, so a Newton step that takes the well several volts away from its n-ring makes its current overflow. The well itself is held by m31 or by the transmission gate in every phase. The boosted gate and top are not: while the switch is boosted they are joined through m33 and reach every other node only through off transistors and capacitors, which carry far less than a picoampere at -40 C.

In hand runs of quiet0 (with m38) a 1 GOhm ideal resistor from top or from gate to bottom let the deck pass 1.94 us, while the same resistor from bottom to vss did not, and one from bottom to vin passed at 1 GOhm and failed at 2 GOhm. In the dc_linearity deck at the typical corner with m38, an ideal 1 or 10 MOhm from bottom to vss let the operating point converge, while 1 MOhm to vin, 1 GOhm from gate to bottom and a 0.15 um by 36 um NMOS from bottom to vss did not. These results do not point at one node, and an ideal resistor cannot be drawn, so no circuit change has been made for the timestep. The options tried earlier on the decks are listed in the note on the isolated well's timestep.

The schematic keeps the isolbox at its drawn size, so until a cure is found the slow-corner supply_ripple figure and the typical-corner dc_linearity figure are not measured.
