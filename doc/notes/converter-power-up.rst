Operating point of the converter benches at the slow corner
===========================================================

With the drawn switches and their isolboxes at the size of the n-ring, dc_linearity and supply_ripple at the slow corner stopped before their first time step: dynamic and true gmin stepping and source stepping failed, and ngspice gave up with "Transient op failed, timestep too small" at the inner junction (dinner) of the isolbox. Without the two isolboxes the same netlist reached an operating point only through ngspice's transient fallback, so the operating point with every source at its level is poorly conditioned with or without them. The floating latch of each switch has two stable states and its boosted nodes reach the rest of the circuit only through capacitors and off transistors, which carry far less than a picoampere at -40 C.

Ramping only the supply and the reference did not help. The benches now power the whole converter up from zero, as a chip does: benches/converter.spice brings the supply, the reference and both inputs (through a behavioural multiplier on each input source) from 0 to their levels in 20 ns, 20 ns before reset is released. The operating point is then that of an unpowered circuit and converges at every corner, and the first conversion starts from a switch that has powered up with sample high, a case that ``make stress`` also checks. The conversion and ripple benches discard their first conversion, and their power figure starts at 1 us, so the ramp is in no figure.

With this change dc_linearity at the slow corner ran to its end on the extracted front end (``signoff sim signoff/ikabin.toml dc_linearity --corner slow``).

The unpowered operating point failed again once the switch-word buffers became inverters. In the ``.ci/run`` of 7a6a192 both rippled runs of supply_ripple at the slow corner (``ripple0``, ``ripple3``) stopped before their first time step, with gmin and source stepping failed and "Transient op failed" at ``dinner`` of the positive switch's isolbox. The quiet runs of the same corner, which differ only in the ripple's amplitude (whose DC value is zero in both), converged. By hand the same rippled deck cut to 60 ns also failed with the switch lines held at zero until the supply rose, and converged with the buffers of the commit before. The operating point of the unpowered circuit is therefore still poorly conditioned at -40 C, and which deck fails depends on small changes.

Every converter deck now starts its transient with ``uic``, so ngspice skips the operating point and starts from every node at zero, which is the state of the unpowered circuit that the operating point was meant to find. The failed rippled deck then ran through its first 60 ns, as did its quiet twin.
