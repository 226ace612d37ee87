Planted comparator fault and the narrow tail device
===================================================

The planted fault types the comparator's tail M5 as 0.2 um wide instead of 2 um, in the schematic and in the layout script. It was not caught: comparator_delay gave no value at all three common modes, because the extracted front end no longer matched the schematic (in the kit's KLayout LVS of a patched copy, M5's source and drain were on nets of their own and the input pair's n-well was off vdd).

Cause: the layout script placed its routes at offsets worked out for devices at least 0.3 um wide, and let them end exactly on the edges of the generated contacts and of M5's guard ring. Under 0.3 um the kit's generator widens the active to 0.3 um at the contacts, moves the contacts 0.03 um further from the gate and draws a shorter cell. The source and drain stubs then stopped 5 nm short of their contact strips, and the metal1 strap from the input pair's well to M5's guard ring, drawn to a fixed height, ended below the narrower ring.

Fix: `comparator_mos` in layout/comparator.tcl now takes the narrow case into account, keeps the height of each guard ring's lower side from the generated cell, and every stub laps 0.05 um onto the strip or contact that it joins instead of ending on its edge. The nominal layout changes only by these laps. With it a patched copy extracts as its schematic (KLayout LVS: match, 131 devices, 57 nets), and `signoff sim signoff/ikabin.toml comparator_delay --corner slow` on that copy gave 17.2 ns at 0 V common mode, and at 0.25 and 0.5 V no decision within the 26.6 ns window, against the limit of 10 ns.

The same copy showed a second gap, in the bench. At 0.25 and 0.5 V the starved comparator did not reach the right decision within the evaluation, so the deck's measurement of the winner's rise failed and the run gave no value instead of a miss. comparator_delay now measures the peak of each output first, and a side that has not won by the end of the record (160 ns) counts the whole window, printed with a line that says so; a wrong decision is reported the same way instead of as a bench error. The checks that the first decision had the intended sign stay errors, since they mean that the bench did not set up its case.
