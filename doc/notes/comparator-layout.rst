Comparator layout: extraction of the kit's device cells and the balance of the latch
====================================================================================

The comparator is drawn in layout/comparator.tcl from the kit's Magic generators, one guard-ringed cell a transistor, with the routing painted in the comparator cell. Three faults were met on the way to a clean DRC and LVS, and one in the first extracted netlist.

Port labels of the generated cells
----------------------------------

The generators label every device terminal (D, S, G, B) by default. Sign-off extracts the flattened GDS, where these labels of 23 cells land in one cell with the same few names. The first LVS run never finished: Magic split the gates of M10 and M11 from the poly contacts above them, wrote infinite coupling capacitances between the two parts, and ext2spice, which sign-off runs with no capacitance threshold, did not return. A flattened copy extracted by hand joined every labelled node into one net. The device cells are now generated with ``doports 0``, so the only labels are the comparator's own ports, and the flattened cell extracts in seconds with every net as in the schematic.

Kit rules met in the first drawing
----------------------------------

- A via4 must stay 0.81 um from a MIM (MIM.i), and the bottom plate reaches only 0.6 um beyond it. The bottom plate is contacted on a metal5 tab below the capacitor.
- The two gate contacts of M10 and M11 each carry a small metal1 bulge in the GDS, which left a notch of 0.1 um beside a narrow via landing (M1.b). The landing is 0.8 um wide there.
- The first via4 landing of the bottom plate lay over the channel of M10; it was moved beside the guard ring while the extraction fault above was searched for, and stays there.

Balance of the differential nets
--------------------------------

The first extracted netlist had each latch node on a track beside a different neighbour: latch_p ran along the clock track above the PMOS row (4.6 fF to clk against 0.4 fF for latch_n) and along first_n below the input pair (3.1 fF against 0.1 fF for first_p to latch_n). Both couple the clock edge and the regeneration into one side only. Supply shields now bound each differential pair of tracks, so that each half has the other half on one side and a shield on the other. In the extraction of the comparator alone (``signoff extract`` on a scratch configuration) latch_p and latch_n carry 30.8 and 31.0 fF of wiring, first_p and first_n 16.8 and 16.5 fF, and each latch node 0.19 fF to clk.
