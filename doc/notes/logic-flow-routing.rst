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

A hold margin of 0.1 ns instead of 0.15 ns removed almost every hold buffer, and a lower utilisation did not change the router's start. The logic flow is therefore not run in CI, and its three rows stand in ``signoff/pending`` without figures. A smaller engine (the window counters shared over fewer registers, or fewer of them) and a look at the Metal2 violations on the kit's cells are the next steps. Neither was tried.
