Order of the extracted capacitors
=================================

Two ``.ci/run`` runs of the same sources on clean clones gave different results. The first met every transistor row. In the second, supply_ripple at the fast corner stopped in staircase7 with "Timestep too small" at the inner junction of the isolbox (dinner of xiso0) at 2.63 us. The decks of the two runs were the same but for their paths. The extracted front end was not: Magic lists and numbers its coupling capacitors in a different order in every run, and ngspice's matrix order and step control follow the element order, so the same circuit took a different numerical path.

A version of layout/extract.py that sorted the capacitors made every build repeat byte for byte, but in that order supply_ripple at the slow corner (ripple0, ripple3) and dc_linearity at the fast corner stopped at the same junction, so it was withdrawn. The order does not cause the failure. It only decides where the junction model's sensitivity shows, and that sensitivity remains the open part of the isolated well's timestep problem. Until a drawable conductance on the well cures it, any converter bench can stop at the isolbox in some runs.
