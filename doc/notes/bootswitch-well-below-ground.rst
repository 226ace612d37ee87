Well pulled below ground by the kick
====================================

The turn-on kick moves control by about 0.8 vdd, and part of that couples through the gates of the latch into the whole floating well. At the fast corner it pulled the well to -0.14 V, so the well to n-ring junction of the isolbox and the drain of the transmission-gate PMOS reached 1.46 V against a 1.42 V limit.

A 16 fF cap_cmim from delay1, which moves opposite to the kick node, to the well cancels most of it. In the stress bench the well now stays above -0.03 V at both fast corners.
