Isolated-well timestep stop: forced time points in the project's own benches
============================================================================

Each of the last three ``.ci/run`` runs lost a fast-corner run of the model bench to the stop described in the note on the isolated-well timestep trials: ``model_dc0`` or ``model_dc3`` stopped at 1.69026 us with "Timestep too small" in ``dinner`` of the positive switch's isolbox, 2.76 ns after a rising clock edge. With no figure at the fast corner, model_agreement and model_sndr failed, and so did the oversized-capacitor fault, whose row then failed without the fault too.

Cause
-----

At the onset of the comparator's regeneration a time step of about 0.17 ns lets ngspice's Newton iterates run away, and the stop holds down to the smallest step because each retry starts from the last iterate. Which run stops depends on the order of the extracted capacitors, which Magic changes in every build, so the failure comes and goes between runs of the same sources.

Fix
---

A run of the project's command benches (conversion, supply_ripple, model, calibration_sets) that stops with "Timestep too small" is run again with a voltage source on a node of its own whose corners fall every 20 ps from 2.5 ns before the stop to 0.5 ns after it. The corners are breakpoints, so ngspice takes short steps into the regeneration, which the trials had shown to carry the runs through. A run that stops again gets a window at each stop, up to three, and then fails. Any other failure fails at once. The log of each stopped run stays beside the deck as ``NAME.stopN.log``, and the bench prints a line for every repeat.

The fast-corner ``model_dc3`` deck of the ``.ci/run`` of 6bf822e, run by hand through the same function, stopped at 1690.270 ns, ran again with the forced points and converted all four of its levels. The source draws no current from the circuit and changes only where the time points fall, so a repeated run simulates the same circuit.

The signoff command runs the deck benches (dc_linearity and the comparator decks) itself, so these cannot repeat a stopped run and can still fail at the isolbox.
