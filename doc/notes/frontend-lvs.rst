LVS of the front end with the kit's KLayout deck
================================================

The drawn front end (cell ``frontend`` with the switches xswitchp and xswitchn and the comparator) is compared with its schematic by ``make lvs``. The target runs layout/lvs.py, which hands build/layout/frontend.gds and spice/frontend.spice to the kit's KLayout LVS deck (run_lvs.py with sg13g2.lvs) and prints one line with the outcome and the device and net counts of both sides.

The sign-off LVS cannot check this cell. ``signoff run signoff/frontend.toml --only lvs`` stops while it reads the schematic, before any comparison:

    in the schematic, xswitchp/XD1 uses isolbox, which is neither a defined subcircuit nor a device of the kit

The same message follows for xswitchn/XD1. The tool's schematic reader has no device kind for the kit's isolbox, and the tool is not the project's to change, so the lvs row of the front end stays open for that reason and ``make lvs`` stands in for it. The kit's deck has its own isolbox device and reader (the custom isolbox extractor and custom reader of the deck).

Running the check
-----------------

layout/lvs.py takes the layout, the cell name, the schematic and an output folder under build/. It writes three files there before the deck runs.

- ``frontend.cdl`` is the schematic with its ``.include`` files read in. Kit devices, which xschem writes as subcircuit calls (``XM1 ... sg13_lv_nmos``), get the element letter of the deck's own table (``MXM1``, ``CXC1``, ``DXD1``), as the kit's xschem symbols do for LVS. The deck's reader otherwise takes every device for an unknown subcircuit and the schematic holds no device at all. An instance whose model is neither a subcircuit of the netlist nor a kit device stops the check.
- ``frontend.gds`` is a copy of the layout with the isolbox recognition added and the labels of the subcells removed (see below).
- ``run_lvs.log`` is the deck's output.

The outcome is read twice, from the deck's log and from the cross reference in ``frontend.lvsdb``, and the two must agree. On a mismatch the script lists first the device kinds and sizes whose numbers differ between the two sides, which usually point at the cause, and then the unmatched devices, nets and pins.

.. list-table::
   :header-rows: 1

   * - Exit status
     - Meaning
   * - 0
     - the deck and the cross reference report a match
   * - 1
     - mismatch
   * - 2
     - the check could not run (a missing file, a schematic model that is not known, a crash, a time-out of 30 minutes, a report without a comparison, or a deck and report that disagree)

Departures from the deck's plain use
------------------------------------

.. list-table::
   :header-rows: 1

   * - Item
     - What the check does
     - Reason
   * - isolbox recognition
     - adds the diode recognition layer (99/31) over the n-well ring of every nBuLay and the text ``isolbox`` on TEXT (63/0) on that ring, in the cell of the nBuLay
     - the deck finds an isolbox only by these two, as the kit's isolbox cell draws them, and Magic writes neither layer (layout/bootswitch.tcl paints ``diodeid``, which Magic rejects with "Unrecognized layer: diodeid" in build/layout/frontend.log)
   * - run mode
     - flat
     - in deep mode the deck extracts every isolbox in the top cell, because its substrate terminal is derived from the extent of the whole chip, so the bootswitch cell of the layout never holds its isolbox
   * - labels
     - only the top cell keeps its labels
     - a flat extraction names a net after every label on it (``S,vdd``), and the deck's port check then fails on names
   * - isolbox I terminal
     - each isolbox's I terminal is put on a net of its own in the schematic copy
     - the deck never connects nBuLay to the n-well, so the I terminal is always extracted as a net of its own

The last item means that the connection of each n-ring to vdd is not checked by ``make lvs``. A ring that lost its tie to vdd would go unnoticed here. Every other terminal of the isolbox (the isolated p-well and the substrate) is compared, and so are its area and perimeter.

Result
------

The run of ``make lvs`` on build/layout/frontend.gds, as built by ``make layout`` from the present layout scripts, does not match. The comparison is of the extracted layout against the schematic netlists of ``make netlists``.

.. list-table::
   :header-rows: 1

   * - Side
     - Devices
     - Nets
   * - layout
     - 131
     - 57
   * - schematic
     - 130
     - 57

Two differences remain, and both are on the schematic side.

- The isolbox of each switch is ``isolbox l=7.57u w=6.97u`` in xschem/bootswitch.sch, which is the extent of the nBuLay. The kit's l and w are the outer edge of the n-well ring (its model takes the inner p-well as (l − 2.1 um)(w − 2.1 um) for the 1.05 um ring), and the drawn ring is 8.37 by 7.77 um with the nBuLay 0.4 um inside it, as in the kit's own isolbox. The deck measures a = 65.03 um² and p = 32.28 um against 52.76 um² and 29.08 um from the schematic. The schematic instance should read ``l=8.37u w=7.77u``.
- The input-pair row of the comparator ends in two dummy fingers (4 um by 0.2 um each) with gate, source and drain on tail and the body on vdd. The deck extracts them as one sg13_lv_pmos of W = 8 um and L = 0.2 um, which xschem/comparator.sch does not have. They load tail, so they belong in the schematic as a device ``tail tail tail vdd sg13_lv_pmos w=8u l=0.2u ng=2``.

In a scratch copy of the project whose netlists carry both corrections by hand, the same layout matches with 131 devices and 57 nets on each side. In that copy, with the line ``comparator_via via1 -7.2 $inp_bar`` removed from layout/comparator.tcl (the via that joins the route of the positive input to the gates of M6), the layout is rebuilt and ``make lvs`` fails:

.. code-block:: text

   lvs frontend: MISMATCH, layout 131 devices 58 nets, schematic 131 devices 57 nets, ...
     Net $15 is not matching any net from reference netlist
     Net topp is not matching any net from reference netlist
     ...
     net $15 / TOPP

The gates of M6 form a net of their own ($15), and topp no longer reaches the comparator.

Commands
--------

.. code-block:: sh

   make lvs
   $PYTHON_EXE layout/lvs.py --kit /opt/pdk/ihp-sg13g2 build/layout/frontend.gds frontend spice/frontend.spice build/lvs/frontend

The check takes about 10 s, and 13 s when ``make layout`` has to rebuild the GDS first. The outputs under build/lvs/ are never committed.
