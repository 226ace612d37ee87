Latch trip level and the input pair at low common mode
======================================================

The first comparator mirrored the classic double tail: the first-stage outputs, reset to ground, drove PMOS devices that held the latch nodes at vdd. The latch therefore took over only when the first-stage outputs had risen to about vdd less a PMOS threshold, 0.6 V to 0.73 V across the corners. At 0 V common mode the sources of the PMOS input pair sit only one threshold above the inputs, so the pair was out of saturation well before the latch tripped. The held operating point of the noise deck then showed a first-stage gain of 0.0 to 0.2 at 0 V, and the estimate was void.

The second stage is now a latch of the StrongARM type whose NMOS inputs are driven by the first-stage outputs. These inputs have a 1 um channel, where the reverse short-channel effect lowers the threshold to about 0.3 V, and the input pair keeps a 0.2 um channel, where the PMOS threshold is highest. The latch now trips at 0.31 V to 0.44 V on the first-stage outputs, with the pair still saturated, and the first-stage gain at the held point is 3.7 or more at every corner and common mode.
