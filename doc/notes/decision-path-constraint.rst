Decision path left untimed by a reference pin
=============================================

The constraint of the decision path (design review C1) set the input delay of compp and compn on clk with ``-reference_pin [get_ports compclk]`` once the clock tree was built, so that the 12 ns would count from the arrival of the comparator clock at its port. The first routed database (``flow/run.sh`` on 0e114d8 with NUM_CORES=8 and HOLD_SLACK_MARGIN=0.1 on its command line) showed that the flow's OpenSTA timed nothing from those ports: ``report_checks -from [get_ports {compp compn}]`` in ``flow/report.tcl`` printed "No paths found" at both corners, and the worst slacks of the run did not include the decision path. A second input delay set beside the first in a session by hand stopped OpenSTA with a segmentation fault in ``enqueueRefPinInputDelays``.

The constraints already hold a generated clock, compclk, on the compclk port (combinational through the gate from clk). The input delays are now set on that clock, so they count from its propagated arrival at the port, as intended. On the same routed database the decision path then had 17.07 ns of setup slack at the slow corner and 18.23 ns at the fast one, with compclk at the port 0.99 and 0.44 ns after the clk edge. The flow was run again with the new constraints on 665d81d and gave the same figures.
