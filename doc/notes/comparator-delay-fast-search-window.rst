Threshold search of the decision-time testbench at the fast corner
==================================================================

comparator_delay at the fast corner gave no value at 0 and 0.25 V common mode. The decisions at 1 mV were right there (2.23 and 2.35 ns), but the deck stopped with "threshold after a positive decision outside the search range". This comes from ``signoff sim signoff/ikabin.toml comparator_delay --corner fast`` on the extracted front end, at commit a87935b and again at commit f47a11e, so it does not come from the change of the comparator between them.

Cause
-----

After a negative decision the deck bisects between -1 and +1 mV in three steps. At both common modes it finds the threshold between -0.5 and -0.25 mV. The search after a positive decision then takes two steps over the window from -1 to 0 mV, and every step there decides negative, so its upper bound stays at 0 mV. The threshold after a positive decision therefore lies between -0.25 and 0 mV, in the top cell of the window, but the deck takes an upper bound that never moved as a threshold beyond the window. With 0.25 mV cells, a memory of one cell cannot be told from a threshold outside the window.

The same limit cost comparator_offset a run. At the typical corner and 0.5 V, mismatch sample 2 found the threshold after a positive decision in the top cell of its second window and stopped with "threshold outside the search range" (``signoff sim signoff/ikabin.toml comparator_offset --corner typical --samples 2 --at vcm=0.5``, extracted front end, commit 1d32d5d).

Fix
---

Every threshold search (comparator_delay, comparator_offset and the model's threshold deck) now keeps track of which bounds a level has tested. The bisection runs as before, and when it has narrowed the window to one cell, a bound that no level has tested is tried once. If the threshold lies beyond it, the window moves past that bound at twice its width and the bisection goes on, so the grid and the resolution stay. A threshold in an edge cell therefore costs one level more, and one outside the window is still found. The run fails after five moves, or at a level with no single decision. The window sizes and the step counts of the common case are unchanged:

.. list-table::
   :header-rows: 1

   * - Deck
     - After a 0
     - After a 1
   * - comparator_delay
     - 3 steps over plus and minus 1 mV, to 0.25 mV
     - 2 steps over four cells, from two below the first threshold's cell to one above it
   * - comparator_offset
     - 7 steps over plus and minus 20 mV, to 0.31 mV
     - 2 steps over four cells, as in comparator_delay
   * - model threshold deck
     - 7 steps over plus and minus 2.5 mV, to 39 uV
     - 5 steps over plus and minus 0.5 mV around the first threshold, to 31 uV

tests/test_threshold_search.py runs the three searches with ngspice on a stand-in whose thresholds are known, inside the window, in both edge cells and beyond, in both orders, and with no decision at all.

Results after the fix
---------------------

``signoff sim signoff/ikabin.toml comparator_delay --corner fast`` at commit 644073d on the extracted front end gives 2.23, 2.35 and 2.76 ns at 0, 0.25 and 0.5 V, and a memory of -0.25 mV at each, and the same command at commit 1b48498 gives the same figures. In all three runs the search after a positive decision took the extra level at the upper edge of its window, so the threshold after a 1 lies one cell above the threshold after a 0. A difference of one cell on a 0.25 mV grid can stand for any memory under 0.5 mV. The model's threshold deck at the fast corner, to 31 uV (``signoff sim signoff/ikabin.toml model --corner fast``, same commit and front end), finds a memory of -0.016 mV at 0.03 V and -0.047 mV at 0.5 V, where the thresholds (-0.254 mV after a 0 and -0.207 mV after a 1) lie either side of the cell edge at -0.25 mV.
