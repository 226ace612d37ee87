Operating point of an offset level at 0 V common mode
=====================================================

comparator_offset at the typical corner gives no value for mismatch sample 1 at 0 V common mode on the extracted front end. The first level of its search (0 V) decides, and the second (+10 mV, so vinn at -5 mV) stops before its transient, because the operating point does not converge. ngspice reports a singular matrix at a_n9004_4054#, a node of the extracted switch that carries a cap_cmim, and dynamic gmin, true gmin and source stepping all fail. This was found with ``signoff sim signoff/ikabin.toml comparator_offset --corner typical --samples 3`` at commit 4d047d4 and again at 0 V alone with ``--samples 2 --at vcm=0.0`` at commit 2f2ebbc. The deck of commit 1d32d5d, which tracked for 60 ns, stops at the same level of the same sample (the same command with ``--at vcm=0.0``), so the longer tracking is not the cause. The operating point is solved before any edge of the testbench.

Trials
------

The operating point of that level alone, run by hand with ngspice on the netlist of the sign-off run of commit 4d047d4, did not converge with any of these:

.. list-table::
   :header-rows: 1

   * - Setting
     - Result
   * - none
     - gmin and source stepping fail
   * - itl1=1000, gminsteps=50, srcsteps=50
     - gmin and source stepping fail
   * - gmin=1e-11
     - gmin and source stepping fail
   * - rshunt=1e15
     - gmin and source stepping fail

Cause
-----

control is joined only to gates, to the keepers m35 and m36, to the kick diode m41 and to capacitors. In hold the keeper m35 holds it at top, but on the way to the solution the solver passes through states where every one of those devices is off and control has no DC path. The testbench relied on an operating point, with 1 G from each input to its top plate, so the run depended on the solver finding it.

Fix
---

The testbench now starts every run from the unpowered circuit with ``uic``, as the converter testbenches do. The supply, the reference and the inputs come up from zero in 20 ns, sample stays low for one more cycle so that the boot capacitors charge in hold, and every later edge and measurement is 62.5 ns later than before. The 1 G resistors are gone. With these changes the same sample gives -2.03 mV and sample 2 gives +0.78 mV, each with a memory of 0 (the same command on commit 64152a4), and comparator_delay at the slow corner decides in 3.99, 4.59 and 8.44 ns at 0, 0.25 and 0.5 V with a memory of 0 at each (``signoff sim signoff/ikabin.toml comparator_delay --corner slow``, commit 64152a4), all on the extracted front end.
