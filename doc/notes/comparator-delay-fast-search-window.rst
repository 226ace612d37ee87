Threshold search of the decision-time testbench at the fast corner
==================================================================

comparator_delay at the fast corner gives no value at 0 and 0.25 V common mode. The decisions at 1 mV are right there (2.23 and 2.35 ns), but the deck stops with "threshold after a positive decision outside the search range". This comes from ``signoff sim signoff/ikabin.toml comparator_delay --corner fast`` on the extracted front end, at commit a87935b and again at commit f47a11e, so it does not come from the change of the comparator between them.

Cause
-----

After a negative decision the deck bisects between -1 and +1 mV in three steps. At both common modes it finds the threshold between -0.5 and -0.25 mV. The search after a positive decision then takes two steps over the window from -1 to 0 mV, and every step there decides negative, so its upper bound stays at 0 mV. The threshold after a positive decision therefore lies between -0.25 and 0 mV, in the top cell of the window, but the deck takes an upper bound that never moved as a threshold beyond the window. With 0.25 mV cells, a memory of one cell cannot be told from a threshold outside the window.

Status
------

Open. The testbench was not changed here. A window that reaches two cells above the first threshold, or one more step, would tell the two cases apart.
