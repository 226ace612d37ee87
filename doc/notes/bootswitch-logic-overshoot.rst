Overshoot of small logic nodes
==============================

At the slow corner the small inverters of the sample logic overshot their supply when their inputs switched fast. The edge of the kit buffer couples through the gate-drain overlap into an output that carries only a few femtofarads, and the outputs rose to 1.21 V on a 1.08 V supply, against a 1.18 V limit. The gate edge of the timer's long PMOS also coupled into the timer node, which went 0.06 V below ground at the fast corner, and a first fix with the long device next to the timer node pushed the node between the two PMOS 0.2 V above vdd.

Every internal logic node and the sample input now carry a 1.8 by 1.8 um cap_cmim to vss, the first inverter is smaller, the NAND takes a buffered copy of sample, and the long PMOS of the timer sits on the supply side with its gate at vss. The worst logic pair at the slow corner is now 1.13 V.
