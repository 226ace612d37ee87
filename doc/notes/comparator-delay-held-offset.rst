Held offset of the top plates at 0.5 V in the decision-time testbench
=====================================================================

comparator_delay at the slow corner decides wrong at 0.5 V common mode with a negative overdrive on the extracted front end, counted as the whole window of 29.86 ns against the limit of 10 ns. The positive overdrive decides in 8.18 ns. This was found with ``signoff sim signoff/ikabin.toml comparator_delay --corner slow`` at commit a87935b, and it stays after the latch sources were joined in reset (8.23 ns and 29.86 ns at commit f47a11e). The schematic front end decides right at 0.5 V, in 5.67 ns at both polarities (the same command with ``--schematic``, commit a87935b).

Cause
-----

The wrong decision is not a memory of the previous decision. The top plates of the extracted front end do not track their inputs while sample is high. In a run by hand of the same deck at the slow corner and 0.5 V (extracted front end, commit a87935b), topp sits 3.9 mV and topn 2.5 mV above their inputs from 20 to 40 ns, while no current flows in the 50 ohm source resistors. The held difference is therefore 1.43 mV above the sampled one at both polarities, and still 1.26 to 1.29 mV above it just before the measured evaluation at 217 ns. A sampled -1 mV then reaches the comparator as about +0.3 mV. The schematic front end tracks within 0.12 mV on each plate in the same run.

The offset is present before the comparator's first clock edge, so it lies in the sampling switches or their extracted wiring and not in the comparator. It was not traced further here.

Status
------

Open. The comparator was not changed for it, and comparator_delay at the slow corner still misses at 0.5 V on the extracted front end.
