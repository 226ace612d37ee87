Detailed routing of ikabin_logic
================================

ikabin_logic goes through the kit's stock OpenROAD flow by ``flow/run.sh`` (``make logic-flow``, or ``python3 -m benches.logic_flow`` in a sign-off folder). Synthesis gives about 15,900 cells, of which 2,859 are registers (the engine's 220 window counters and ten gap words are most of them), and the flow reaches global routing with +0.076 ns of setup slack on swp[9]. Detailed routing then starts with about 5,000 violations, mostly Metal2 spacing and shorts, and removes them too slowly to finish: each pass takes 8 to 14 minutes on two or three threads.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Settings
     - Hold buffers
     - Violations after passes 0, 1, 2, 3
     - End
   * - sign-off bench, two threads
     - 45% utilisation, placement density 0.6, hold margin 0.15 ns
     - 2,578
     - 5751, 2025, 1721, 1259 (halfway through pass 3)
     - stopped by the bench's limit of 55 minutes
   * - by hand, three threads
     - 45% utilisation, placement density 0.6, hold margin 0.1 ns
     - 34
     - 4682 halfway through pass 0
     - stopped by hand after 27 minutes
   * - by hand, three threads
     - 35% utilisation, placement density 0.5, hold margin 0.1 ns
     - 47
     - 4988, 1823
     - stopped by hand after 30 minutes, at the start of pass 2
   * - by hand, eight threads (``make logic-flow`` on 665d81d, and ``flow/run.sh`` on 0e114d8 with the same settings on its command line)
     - 45% utilisation, placement density 0.6, hold margin 0.1 ns
     - 30
     - 5145, 2014, 1757, 37, then 0 in pass 4
     - routed with no violation, the whole flow in 29.5 minutes
   * - sign-off bench, eight threads beside other work (``signoff sim`` on the working tree of 23521cf), and ``flow/run.sh`` by hand on four threads
     - as above, with ``FASTROUTE_TCL`` empty and a layer adjustment of 0.6
     - 36
     - 3513, 619, 525, 28, then 0 in pass 4
     - routed with no violation, the whole flow in 21.2 minutes (16.4 minutes by hand)

A hold margin of 0.1 ns instead of 0.15 ns removed almost every hold buffer. The router itself was not the obstacle: on eight threads each pass takes 1.4 to 3.8 minutes instead of 8 to 14, and the violations fall from 5145 to none in five passes. The earlier runs only ran out of time. The flow now runs on every core, and with a hold margin of 0.1 ns. The figures of the routed block are in the logic description, under Status. At 29.5 minutes the flow was still too long for the sign-off run.

The project's own global-routing script set a layer adjustment of 0.3 and put nearly all vertical wiring on Metal2, the layer that also carries every pin access, and most of the violations were Metal2 shorts. With that script left out (``FASTROUTE_TCL`` empty) the floorplan step sets the routing layers itself with an adjustment of 0.6, and detailed routing starts from 3513 violations and ends clean in five passes. Under the sign-off command the flow first ran on one thread, because the command sets ``OMP_NUM_THREADS=1`` for its simulators and ``nproc`` follows it. ``flow/run.sh`` now takes ``nproc --all``. With both changes logic_flow is a bench of the sign-off run.
