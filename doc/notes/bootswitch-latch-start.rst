Latch state from an operating point
===================================

The floating latch has two stable states in hold, and the operating point that ngspice found at the start of the first bench put it in the set state. In a hand run at the typical corner the first turn-on kick then drove control to -0.77 V, 0.68 V below the well and 1.73 V from top, although the switch itself was working.

The stress bench now starts from a supply ramp with sample low instead of an operating point with the supply up. The kick node rises with vdd and lifts control, so the latch comes up clear, as it will when the chip is powered in hold. A power-up with sample high is not covered and is listed in the block's documentation.
