Latch state in hold from any supply ramp
========================================

The floating latch of the switch (m33 to m36) had no state of its own in hold. Only the rising edge of kick, coupled through c2, cleared it. A supply ramp in hold lifts kick with vdd, and a fast ramp clears the latch that way, but in a slow ramp at 85 C the leakage of the latch outweighs what c2 couples. A 10 us ramp with sample low at the fast corner came up with the latch set, the switch conducted through hold, and the first rising edge of sample took 26 terminal pairs over the limit (m33 from drain to gate 1.89 V against 1.42 V), as the note on the latch state at power-up records. The gate and the well were held in hold only through the latch and m31 (0.15 um by 1 um).

m41, an NMOS diode from kick to control (gate, drain and bulk on kick, 0.3 um by 0.5 um) in its own isolbox, now gives the latch a state in hold. The isolbox's n-ring is on kick too: with the ring on vdd, dc_linearity at the fast corner on the extracted front end stopped with "Timestep too small" at the inner junction of that isolbox (commit 7b40ae1), and with the ring on kick that junction never carries a voltage (commit 07f2ee1 converts there). With kick at vdd it pulls control up whenever control sits more than a threshold below kick, which happens only with the latch set, and it beats the keeper m36. With the latch clear control is at top, about vdd, and m41 is off. While tracking, kick is at ground and control at the input, so m41 is reversed, and when sample falls control rises above kick with the latch. Its well is at kick, because control rises up to vin + vdd, and a well on vss or on bottom would put that across the device or forward-bias its junctions. m31 is now 0.3 um wide, so in hold the well is held through 0.3 um by 1 um to vss and the gate through m34 (2 um) to the well.

The same diode was tried before and removed because the converter decks' operating point no longer converged with it. Every converter transient now starts with uic from the unpowered circuit, so that is no longer in the way.

The stress bench now ramps the supply in 1 us, 10 us and 1 ms, with sample high and with sample low, at the slow and fast corners. With m41 the worst pair over all three ramps is 1.347 V against 1.42 V at the fast corner and 1.150 V against 1.18 V at the slow corner (``make stress``, commit 07f2ee1). With m41 taken out of the same netlist the 1 ms ramp at the fast corner reached 2.03 V, while the 10 us ramp there and both ramps at the slow corner passed, so with the new middle tie and c4 only the longest ramp still shows the old failure.
