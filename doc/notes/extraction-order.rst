Order of the extracted capacitors
=================================

Two ``.ci/run`` runs of the same sources on clean clones gave different results: the first met every transistor row, and in the second supply_ripple at the fast corner stopped in staircase7 with "Timestep too small" at the inner junction of the isolbox (dinner of xiso0) at 2.63 us. The decks of the two runs were the same but for their paths. The extracted front end was not: Magic lists and numbers its coupling capacitors in a different order in every run, and ngspice's matrix order and step control follow the element order, so the same circuit took a different numerical path.

layout/extract.py now writes the devices in Magic's order, which repeats, and the coupling capacitors sorted by their nodes and value and numbered in that order, so two builds of the same layout give the same netlist byte for byte. This makes every run repeat. It does not cure the junction model's sensitivity, which remains the open part of the isolated well's timestep problem, and the first runs with the sorted netlist are the ones recorded in the closing figures.
