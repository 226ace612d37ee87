Switch state in the comparator benches
======================================

The first offset deck held sample low from the start of the run. The operating point then left the bootstrapped gate of each switch at about 1.07 V, so the switches were on, and the top plates followed the switch inputs rather than the test levels. The applied difference never reached the comparator, and on 5 of 16 mismatch samples the threshold search ran to its bound of 40 mV.

The delay and offset decks now sample the test levels once, with a 15 ns pulse on sample before the first clock edge, and the switch inputs carry the same levels as the 1 Meg top-plate drive. The switches are off after that pulse. The noise deck has no transient before its operating point, so there the switch inputs are tied to the top-plate drive through noiseless 50 ohm resistors, and the input referral holds whether the operating point leaves the switches on or off.

An offset run whose input lay within 0.5 mV of the threshold once stopped with "timestep too small" while the latch regenerated slowly. With the reltol of 1e-4 that the sign-off configuration sets, all 16 samples run.
