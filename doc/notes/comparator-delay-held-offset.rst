Held offset of the top plates at 0.5 V in the decision-time testbench
=====================================================================

comparator_delay at the slow corner decides wrong at 0.5 V common mode with a negative overdrive on the extracted front end, counted as the whole window of 29.86 ns against the limit of 10 ns. The positive overdrive decides in 8.18 ns. This was found with ``signoff sim signoff/ikabin.toml comparator_delay --corner slow`` at commit a87935b, and it stays after the latch sources were joined in reset (8.23 ns and 29.86 ns at commit f47a11e). The schematic front end decides right at 0.5 V, in 5.67 ns at both polarities (the same command with ``--schematic``, commit a87935b).

Cause
-----

The wrong decision is not a memory of the previous decision. The top plates of the extracted front end are never sampled in this run. In a run by hand of the same deck at the slow corner and 0.5 V (extracted front end, commit a87935b), the gates of the NMOS halves of both switches reach only 0.84 V while sample is high, below vdd and far below the input plus vdd that the bootstrap should give. The middles of the halves stay at 0.43 to 0.45 V, so the halves stay off. The top plates keep the levels of the deck's operating point, where the 1 G resistors meet the leakage of the switches, 3.9 mV (topp) and 2.5 mV (topn) above their inputs, and no current flows in the 50 ohm source resistors. The held difference is therefore 1.43 mV above the sampled one at both polarities, and still 1.26 to 1.29 mV above it just before the measured evaluation at 217 ns. A sampled -1 mV then reaches the comparator as about +0.3 mV. The schematic front end tracks within 0.12 mV on each plate in the same run.

The fault lies in the extracted sampling switches and not in the comparator. The deck starts from its operating point with sample low for the first nanosecond, and why the bootstrap does not lift the gates from there was not traced here.

Status
------

Open. The comparator was not changed for it, and comparator_delay at the slow corner still misses at 0.5 V on the extracted front end.
