Extraction and LVS of the isolated well
=======================================

The bootswitch keeps its isolated p-well, and the drawn cell is signed off with the project's own extracted netlist. The decision rests on a test cell of one sg13_lv_nmos (1 um by 0.13 um) in a hand-drawn isolbox of 6 by 5 um, with a schematic of two lines (the MOS and ``isolbox l=6u w=5u``), checked with a scratch configuration by ``signoff run CONFIG --only drc,lvs,pex``.

.. list-table::
   :header-rows: 1

   * - Check
     - Without ``extracted``
     - With the netlist of layout/extract.py
   * - pex
     - stops with "Magic can't extract the isolbox"
     - passes
   * - lvs
     - fails in the schematic: "XD1 uses isolbox, which is neither a defined subcircuit nor a device of the kit"
     - the same

LVS stops while it reads the schematic, before either extractor runs, because the sign-off tool's schematic reader has no device kind for the isolbox. The pex check reads the same schematic through a different reader that knows the isolbox, and it matches the own netlist against the schematic device by device and net by net, so the own netlist is accepted there only when the drawing is right. No drawing can change the LVS result, and the project cannot change the tool, so the LVS of the drawn switch and of the front end stays failed for this reason until the tool reads the isolbox. The drawn bootswitch gives the same three results as the test cell: drc passes, pex passes with the own netlist, and lvs fails in the schematic for d1.

The kit's KLayout deck recognises an isolbox only where the ``isolbox`` text lies on the TEXT layer (63/0) beside the nBuLay and the diode recognition layer (99/31). Magic writes no shape or label on 63/0, so even a reader that knew the device would see none in a GDS that Magic writes, unless that label is added as a read-only cell.

A switch without an isolated well was not built. With the switch body at vss the boosted gate stands vin plus about 0.9 vdd above the bulk, 2.1 V at the fast corner against the 1.42 V stress limit, and only a gate that is not boosted keeps every pair within vdd + 0.1 V. That makes it a transmission gate of several times the present width, with a larger and input-dependent off capacitance at the top plate.

Own netlist
-----------

layout/extract.py flattens the cell with KLayout, keeps the top cell's own labels and lets Magic extract devices and wiring capacitance (no resistance). For each nBuLay shape it adds the kit's isolbox subcircuit as ``XISOn well ring substrate isolbox l=... w=...``. The three nodes are those of a contacted p+ tap inside the nBuLay, of the contacted n+ ring over it and of a contacted substrate tap outside every well, found by temporary labels that Magic reports as aliases. l and w are the outer edge of the n-well ring that encloses the nBuLay, which is how the kit defines the device and how its KLayout LVS deck measures it (the model takes the inner p-well as l and w less twice the 1.05 um ring). Magic writes no diode recognition layer, so the ring itself is measured. The ports follow the schematic's .subckt line.

The front end's netlist is made by ``make build/layout/frontend_extracted.spice`` after ``make layout``, and a single cell's by ``$PYTHON_EXE layout/extract.py CELL.gds CELL SCHEMATIC OUTPUT``. Both write under build/ and are never committed. A test pair of two switches, one mirrored, came out with one isolbox a switch, each on its own p-well, and passed the pex check against a schematic of the two switches.
