Stress bench run time and aborted runs
======================================

The first stress deck used a transient step of 0.05 ns. ngspice takes the step as the largest time step, and the corner did not finish within the 900 s time-out. With a 1 ns step the two corners take about 2.3 CPU minutes. In a hand deck the gate maximum moved by 4 mV between the two steps.

A 2 ns step let the transient at the fast corner stop with "Timestep too small" in an isolbox diode. ngspice still exited with 0 and printed "tran simulation(s) aborted", so the script now treats that text, "Timestep too small" and any failed measurement as a failed run, besides the exit code and any missing value. The bench runs at 1 ns.
