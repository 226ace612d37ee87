Include paths in hand-run decks
===============================

A hand-run deck such as benches/dac_settling.sp takes its corner header as a second file on the ngspice command line, so that one deck serves every corner. ngspice then resolved a relative include such as ``../build/netlist/cdac.spice`` against the folder of the header, not of the deck, and stopped with "Could not find include file".

The deck now includes the netlists by their path from the repository root (``build/netlist/cdac.spice``). The start-up file that ``make corners`` writes adds the repository root to ngspice's source path, so the include is found whenever ngspice reads that start-up file (``SPICE_USERINIT_DIR=build/spice`` from the repository root).
