Isolated-well timestep stop: trials on one failing deck
======================================================

A deck that stops the same way every time was kept from the sorted-extraction trial (see the note on the order of the extracted capacitors): dc_linearity at the fast corner on the extracted front end, which stops at 1.69026 us with "Timestep too small" and the trouble element ``dinner`` in the isolbox of the positive switch (``xiso0``). Each trial below ran that deck's first 2.3 us by hand, sixteen times, each time with the extracted coupling capacitors of the front end in another seeded order (Python's random.shuffle with seeds 0 to 15), one ngspice a run, eight at a time.

.. list-table::
   :header-rows: 1

   * - Circuit or solver
     - Runs that stopped
     - Where
   * - as drawn, default solver (SPARSE 1.3)
     - 3 of 16 (seeds 6, 8, 10)
     - all at 1.69026 us, trouble element dinner or dinrevl of xiso0
   * - as drawn, ``.option klu`` (a trial only)
     - 1 of 16 (seed 13)
     - 1.56526 us, dinneredge of xiso0
   * - both isolboxes left out
     - 0 of 16
     -
   * - the isolbox's p-well to n-well diodes left out (a local copy of the kit's subcircuit)
     - 0 of 16
     -
   * - the isolbox's n-well to substrate diodes left out (the same copy)
     - 0 of 16
     -

What the trials show:

- The stop belongs to the trajectory, not to the order: every stop in these trials fell 2.76 ns after a rising clock edge (1.6875 and 1.5625 us are clock edges), when the comparator's latch has begun to regenerate and the positive switch is in hold, its well held at 0.4 mV by m31. Nothing in the switch is near a knee at that time: its well is 1.32 V below the n-ring, the gate sits at the well and the boot capacitor's top at vdd.
- All 66 stops in the simulation logs kept from this and earlier work name a diode of the positive switch's isolbox, never the negative one's. ngspice names the last element whose junction limiting acted in the failed iteration, and the order in which it loads the two switches' diodes was not looked at, so this does not show that the runaway is local to one switch.
- The other solver does not cure it.
- Any change to the circuit moves the trajectory, and with it the moment that is fragile: the three changes that left parts out each gave 0 of 16, so these trials cannot tell a cure from a perturbation. A change is judged only by a rate over many decks, and the decks of one `.ci/run` take about 25 minutes of eight cores.

Further trials on the decks that stop every time (seeds 6, 8 and 10 at 1.69026 us, and the dc_linearity deck of the ``.ci/run`` of commit b5e2850, which stopped at 1.56526 us), each a run by hand to 2.3 us:

.. list-table::
   :header-rows: 1

   * - Change
     - Why it tells something
     - Result
   * - ``.option itl4=40`` (40 Newton iterations a time point instead of 10)
     - leaves every converged time point as it was, so the run is the same up to the stop
     - all four stop at the same time
   * - a local copy of the isolbox without the breakdown parameters of its p-well diodes (bv, ibv, nbv, tcv of dinner and dinneredge)
     - the breakdown branch acts only below -9.67 V across those diodes, 8 V beyond any bias the circuit reaches, so the run is the same up to the first Newton iterate that goes there; the same copy with them kept stops like the kit's
     - seed 10 and the CI deck run through; seeds 6 and 8 still stop at 1.69026 us, with dinner as the trouble element
   * - a zero-volt source with breakpoints every 20 ps for 2 ns before the stop (a trial only)
     - forces steps of a few picoseconds into the latch's regeneration
     - all four run through

What this shows, and what is inferred: at the onset of the comparator's regeneration a time step of about 0.17 ns lets ngspice's Newton iterates run away. Where the run goes through without the breakdown parameters, an iterate must have taken the p-well diode of the isolbox past -9.67 V. There the kit's breakdown model (nbv = 0.1, a slope of 3 mV) leaves a window of about 1 V in which ngspice's junction limiting does not act (read in the ngspice diode source: the breakdown limiting uses the forward critical voltage of the diode with the breakdown slope), so one iterate's breakdown current can reach exp(1 V / 3 mV), and the earlier stops showed every node as "not a number". In the ngspice source read for this note, a step that fails is retried from the last iterate rather than from the last accepted point, which would explain why the stop holds down to the smallest step. In the two runs that stop without the breakdown parameters, the runaway still ends at the same diode's limiting, so the breakdown window is one way in, not the only one. Whether the compiled PSP transistors limit their own iterates was not looked at.

No circuit change came out of these trials. The switch's well has a defined conductance in hold (m31) and in tracking (the transmission gate m29 and m30), and every stop here fell in hold, so the cause is not a floating well. What would cure it lies in the simulator (limiting of the breakdown branch and of the compiled transistors, or a restart from the last accepted point) or in smaller steps at every regeneration, which the bench cost cannot carry (a 20 ps grid over the 2 to 10 ns that a decision takes would multiply the time points of a conversion several times). The stop remains the open part of the isolated well's timestep problem, and any whole-converter bench can stop at it in some runs: the ``.ci/run`` of b5e2850 lost dc_linearity at the fast corner to it.

``make stop-rate`` now counts the stop over sixteen seeded orders of the whole deck. The note on the rate over seeded capacitor orders describes it and keeps its count before and after a change to the switch.
