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

Status
------

Open. The offset search now stops at a level whose transient gives no decision, with "no single decision" in the log, rather than going on with the outputs of the level before. The other eight runs of the three-sample run give a value. A start from the unpowered circuit with ``uic``, as the converter benches do, would not need this operating point, and was not tried here.
