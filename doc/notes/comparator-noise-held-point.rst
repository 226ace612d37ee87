Held operating point of the noise estimate
==========================================

The noise deck first drove compclk through the kit buffer, as the other comparator benches do. From the buffer input to the first-stage outputs the gain was of the order of 1e5, so the operating point scattered by several hundred millivolts at the first-stage outputs within the simulator tolerance, and the bisection on the clock level did not settle. The noise deck now drives compclk from the 50 ohm clock source directly. The comparator's own clock inverters square the 1 ns edge, so the integration time is not changed by this.

With one clock inverter for both the tail and the reset devices, the held point left the tail only partly on. At the fast corner and 0 V the pair then carried about 8 uA per side at the held point, while the supply current during integration was near 100 uA, and the estimate read 370 uV to 430 uV over a range of sizes. The tail and the reset are now driven by two inverters of opposite skew. The tail inverter switches at a lower clock level than the reset inverter, so at the held point the tail is fully on and only the reset is partly on, as in integration apart from the reset itself. The design now gives 260 uV at the fast corner and 0 V. The skew makes the tail and the reset overlap for the duration of a clock edge.
