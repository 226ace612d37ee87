Operating point of the comparator testbench
===========================================

With the redesigned sampling switch, comparator_offset at the typical corner and 0 V common mode gave no value in mismatch sample 1 (``signoff sim signoff/ikabin.toml comparator_offset --corner typical --samples 2`` on the extracted front end, commits f47a11e and 4d047d4). The first operating point of the run converged, but after the next ``alterparam`` and ``reset`` ngspice reported a singular matrix at the node control of the positive switch's floating latch (``xfrontend.a_n9004_4054#`` in the extraction), dynamic and true gmin stepping and source stepping failed, the transient operating point stopped with "Timestep too small" at the isolbox, and every measurement of that run failed.

Cause
-----

control is joined only to gates, to the keepers m35 and m36, to the kick diode m41 and to capacitors. In hold the keeper m35 holds it at top, but on the way to the solution the solver passes through states where every one of those devices is off and control has no DC path. The testbench relied on an operating point, with 1 G from each input to its top plate, so the run depended on the solver finding it.

Fix
---

The testbench now starts every run from the unpowered circuit with ``uic``, as the converter testbenches do. The supply, the reference and the inputs come up from zero in 20 ns, sample stays low for one more cycle so that the boot capacitors charge in hold, and every later edge and measurement is 62.5 ns later than before. The 1 G resistors are gone. With these changes the same sample gives -2.03 mV and sample 2 gives +0.78 mV, each with a memory of 0 (the same command on commit 64152a4), and comparator_delay at the slow corner decides in 3.99, 4.59 and 8.44 ns at 0, 0.25 and 0.5 V with a memory of 0 at each (``signoff sim signoff/ikabin.toml comparator_delay --corner slow``, commit 64152a4), all on the extracted front end.
