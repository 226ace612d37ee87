Real-number model
=================

The real-number model (rtl/ikabin_model.sv) converts a stream of differential input samples into the decision words that the transistor converter would give at one corner. It follows equations (1), (11) and (12) of "Blind SAR ADC Capacitor Mismatch Calibration" (Sections II and III). The input, with a kT/C draw, is held on two arrays of per-capacitor steps, each step settles with one time constant, and each decision adds the comparator's threshold at its common mode and a Gaussian draw of its noise. Every term is measured at the same corner by block decks that the model bench runs in the same command, so the model stands for the extracted front end with the schematic DAC and drivers. It is compiled by Verilator (``make model``) into build/rtl/ikabin_model, and ikabin/model.py writes its parameter file, runs it and reads its words.

Conversion
----------

For an input v, the top plates hold

.. math::

   v_p = v_{cm} + v/2 + h_p(v) + e/2, \qquad v_n = v_{cm} - v/2 + h_n(v) - e/2

where h_p and h_n are the held errors of the sampling transfer and e is a Gaussian draw of sigma sqrt(2kT/C), with C the capacitance of one top plate. Before decision n (n = 11 down to 0) each top plate has fallen by the steps switched on its side so far,

.. math::

   v_s(n) = v_s - \sum_{k>n} A_{s,k} \left(1 - e^{-(t_s + (k-n-1)T)/\tau_{s,k}}\right) + \sum_{k>n} D_{s,k}

where the first sum runs over the capacitors ck switched on side s, the second over the intervals in which side s did not switch, T is the bit period of 62.5 ns and t_s the time from a switch to the next decision. The decision is

.. math::

   r = v_p(n) - v_n(n) - \theta(c, d_{prev}) + \sigma(c)\,\eta, \qquad
   d_n = \begin{cases} 1 & r > u \\ 0 & r < -u \\ d_{prev} & |r| \le u \end{cases}

with c the common mode of the two top plates, d_prev the decision before (the last one of the previous conversion for d11) and eta a standard Gaussian draw. After dk, for k = 11 down to 1, ck switches on side p when dk = 1 and on side n otherwise. An input within u = 1 uV of the threshold is taken as unresolved and repeats the previous decision, as the NOR latch does. The comparator decides 1 mV in under 10 ns of the 31 ns it has, so its regeneration leaves a window far below 1 uV, and the rule changes a word only at an exact tie.

The tables over the input are interpolated linearly in v between the six levels and held beyond the outer two. The comparator tables are interpolated in the common mode in the same way. A test in tests/test_model.py converts 400 inputs between and beyond four uneven levels and compares the words with these equations written out in numpy.

Noise draws come from a xorshift64* generator started by splitmix64 from the seed, through the Box-Muller transform, in a fixed order: one kT/C draw a conversion, then one draw a decision. A seed therefore gives the same words on every machine. A sigma of zero makes no draw, so a model without noise gives the same words for every seed.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Source
   * - h_p, h_n
     - held top plate less vcm +- v/2 at the first decision, per level
     - DAC deck
   * - A_s,k
     - full step of ck on side s, per level
     - DAC deck, settled value at the next decision divided by its settled fraction
   * - tau_s,k
     - time constant of that step, per level
     - DAC deck, from the 50% and 10% points of the step (steps under 5 mV take the values of other levels or the median)
   * - D_s,k
     - change of the side that does not switch after dk, per level
     - DAC deck, coupling through the comparator and leakage through the off switch
   * - t_s
     - time from a switch to the next decision
     - DAC deck, median over the timed steps
   * - theta(c, d)
     - threshold after a decision of 0 and after one of 1, per common mode
     - threshold search
   * - sigma(c)
     - comparator noise, per common mode
     - comparator_noise method
   * - kT/C
     - sqrt(2kT/C) at the corner's temperature
     - C from the corner's cap_cmim unit (area density of cap typ, bcs or wcs and 0.04 fF/um of perimeter) and the array's share of the top plate from the DAC steps
   * - u
     - unresolved window
     - 1 uV, fixed

A level at which a side did not switch ck gives no step for it, and a side that switched gives no drift. These entries are interpolated from the levels that measured them.

``model.nominal_parameters`` gives an ideal converter from the capacitor sizes: steps of vref ck / (sum of the sizes) at vref = 1.0 V, with no top-plate parasitic, held error, settling error or drift, and the offset and noise given. Capacitor sets at 5% unit sigma (``model.set_scale``) scale the measured steps unit by unit (``model.scaled``). With a share a of the array in the top plate's capacitance, taken from the sum of the steps, each step of side s becomes A_s,k (c'_k / c_k) / (1 + a (C'_s - C_s) / C_s), where c'_k is the sum of the scaled units of ck and C'_s that of the whole half.

Files and plusargs
------------------

The model reads its parameter file, a file of inputs (one differential voltage a line) and a seed, and writes one decision word a line as three lower-case hex digits, bit k holding dk. A missing plusarg, a file that cannot be opened, a garbled or short parameter file and a garbled input each stop it with $fatal, and ``model.convert`` raises an error on any exit other than a clean one.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Contents
   * - +params=FILE
     - parameter file written by ``Parameters.text``
   * - +inputs=FILE
     - inputs in volts
   * - +words=FILE
     - decision words, written
   * - +seed=N
     - seed of the noise draws

The parameter file holds whitespace-separated tokens in a fixed order: ``ikabin_model 1``, then ``vref``, ``vcm``, ``period``, ``settle``, ``ktc`` and ``unresolved``, each followed by its value in volts or seconds, then ``levels`` and a count, then one ``level`` line per level (the input, h_p, h_n, and A, tau and D as 11 values of side p followed by 11 of side n each), then ``commons`` and a count, then one ``common`` line per common mode (common mode, threshold after 0, threshold after 1, noise sigma), and ``end``. ``model.read_parameters`` reads a file back.

Python interface
----------------

.. list-table::
   :header-rows: 1

   * - Function
     - Returns
   * - ``nominal_parameters(units, unit_scale, noise_v, offset_v)``
     - an ideal converter, optionally with a capacitor set
   * - ``set_scale(seed, sigma)``
     - per-unit factors of a seeded capacitor set, 2 x 1070
   * - ``scaled(parameters, unit_scale)``
     - measured parameters with their steps scaled unit by unit
   * - ``convert(parameters, inputs_v, seed, folder)``
     - decision words for the inputs, written and read in folder
   * - ``Parameters.quiet()``
     - the same parameters with no noise draws
   * - ``read_parameters(text)``, ``rows(words)``, ``read_words(text)``
     - a parameter file, 0/1 rows with column k for dk, a word file

benches/model.py gives ``measure_blocks(folder)``, which runs the block decks alone and returns their parameters, and ``calibration_input(seed, count)``.

Block decks
-----------

The block decks are functions of benches/model.py, so another command bench can run them alone (``measure_blocks``). Each deck includes the corner header and cells that the sign-off command gives, and runs on one thread.

.. list-table::
   :header-rows: 1

   * - Deck
     - Runs
     - What it measures
   * - model_dac
     - two, of three levels each
     - ikabin_core with the comparator clock held low and the switch lines driven as the sequencer drives them, for the decisions of an ideal array with 21 units (about 50 fF) of top-plate parasitic, close to what the decks measure, so the sequence follows the transistors' except in the last few decisions. Supplies, reference and inputs come up from zero as in the converter benches, and the levels follow each other as in the transistor runs, one conversion a microsecond after one lead-in conversion. Both top plates are read at the rising edge of every evaluation, which gives the held value (the sampling transfer), every step on the side that switched and the change of the other side.
   * - model_offset
     - two, at 0.03 and 0.5 V
     - benches/comparator_bench.spice without mismatch, on a conversion's timing and residue: 7 bisection steps over +-2.5 mV after a negative decision, then 5 over +-0.5 mV around that result after a positive one, to 39 and 31 uV, with one more level where a threshold lies in an edge cell. The run fails if a search finds no threshold after five moves of its window, a level gives no single decision, or a level next to a threshold did not follow a decision of the opposite sign. The deck prints the memory, the threshold after a 0 less that after a 1.
   * - model_noise
     - two, at the same common modes
     - benches/comparator_noise_bench.spice with both cdac halves, as the comparator_noise bench. The extracted front end is flat, so the deck's probes are renamed to its net names.

The two common modes are the ends of the top plates' common mode in a conversion. In earlier runs of the bench with a third search at 0.25 V, its thresholds lay within 0.14 mV of the line between the two ends at every corner, inside the search's window. With the residue that a conversion gives at 0.25 V (the step of c11) the slow corner showed a memory of 3.25 mV until the comparator's latch sources were joined in reset, and none since (the note on the comparator's memory after a decision on a large residue).

The held value at the end of a conversion's hold time against the input is the held value at the first decision less the steps and drifts that follow, so the DAC deck gives the sampling transfer of the six levels in the same run, including the leakage of the off switch through the whole hold.

Model bench
-----------

``signoff sim signoff/ikabin.toml model`` runs, four ngspice at a time, the block decks and six DC inputs on transistors as two runs of three conversions, each led in by one conversion at the input before the run (at the first input for the first run). The model then converts the same two runs, lead-in conversions included, without noise draws. The bench prints the parameters, both lists of unrounded codes (design weights) and ``agreement_lsb``, the largest difference between them. The specification's limit is 1 LSB at every corner. The environment variable ``MODEL_WORKERS`` sets fewer ngspice at a time on a machine shared with other work.

The six inputs are the levels of the DAC deck (-0.9, -0.54, -0.18, 0.18, 0.54 and 0.9 V), each moved toward mid-scale by a third of an LSB, which gives +-0.899348, +-0.539348 and +-0.179348 V. They are rounded to 2 uV, so that each side's source, written to 1 uV, holds exactly the input that the model converts. The agreement is not judged at the levels themselves, because the DAC deck sets the held error, the steps and the drift there, and a conversion at a level would check the model against its own measurement. A third of an LSB moves each residue to another place within its code, so the last decisions need not be those that the DAC deck drove, and the model reads its tables between two levels. The move is toward mid-scale so that the outer two inputs also lie inside the tables, where the model interpolates, and not beyond them, where it holds the end values.

For each capacitor and side, the bench prints the spread of its measured step over the levels at which the DAC deck switched it on that side (largest less smallest, as a fraction of their mean), and the largest spread as ``step_spread``. This is a figure for the record with no limit. A step that moves with the input points to leakage of the held charge or to a DAC that depends on its top-plate voltage, which the model's tables follow and a calibration with one weight a capacitor cannot. A capacitor that the planned decisions switch at fewer than two levels on a side has no spread on that side.

The bench also prints ``sndr_db``. The model with its noise draws converts three phases of 65536 samples of Gaussian noise of 0.3 V sigma, band-limited to a quarter of the Nyquist band and clipped to +-1 V (seed 2024). ikabin.calibration turns these words into weights, and the model then converts 4096 samples of a -1 dBFS sine with 1499 cycles (seed 7), whose codes through the calibrated weights give the SINAD of a sine fit. A calibration that raises cal_error fails the bench.

Results
-------

The figures below come from ``MODEL_WORKERS=3 signoff sim signoff/ikabin.toml model --corner NAME`` on 2026-12-21, at typical on commit 736cb99 (started 21:05 UTC), at fast on e6d81cf (21:25 UTC) and at slow on b86e9c3 (21:29 UTC), whose bench and model are the same. Each corner ran alone with three ngspice at a time, on the 8-core machine with other simulations beside it (load average 7 to 8). The model is built from the extracted front end with the schematic DAC and drivers, and the transistor codes come from the same netlists. CPU minutes are those of the bench's child processes.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - agreement_lsb (model against extracted front end, inputs a third of an LSB inside the levels)
     - 0.000
     - 0.478
     - 0.000
   * - step_spread (DAC deck on the extracted front end, c1 on side p at every corner)
     - 0.0069
     - 0.0094
     - 0.0562
   * - sndr_db (model, calibrated)
     - 59.68
     - 59.53
     - 57.82
   * - CPU minutes
     - 6.0
     - 6.6
     - 5.7
   * - wall minutes
     - 3.0
     - 2.7
     - 2.3

At typical and fast the model gives the transistors' decision words for all six inputs. At slow it decides 0 and 1 for d1 and d0 at -0.179348 V, where the transistors decide 1 and 0, which moves the unrounded code by w1 - w0 (0.478 LSB). With the design weights the unrounded code moves in steps of w0, so 0.000 means equal words, and a single differing last decision shows as 0.478 LSB. Judged at the levels themselves, the ``.ci/run`` of commit 0e114d8 gave 0.478, 0.000 and 0.478 LSB at typical, slow and fast.

The spread of the steps grows toward the smallest capacitors, and at fast it is 5.6% and 4.6% for c1 on sides p and n, 4.0% and 4.4% for c2, 2.6% and 2.9% for c3 and 1.2% and 1.3% for c4, against at most 0.7% at typical and 0.9% at slow. Each measured step includes what its top plate leaks over the bit period. At fast the drift of the idle side over the bit periods of c1 to c5 lies between 0.02 and 0.12 mV and moves with the input by up to 0.08 mV, a large part of c1's step of about 0.8 mV, so a leak that depends on the input would give spreads of this size. The cause was the input's leakage through the off switch, and the split switch whose middle joins the well in hold took the largest spread at fast to 1.2% (step_spread 0.0124 in the ``.ci/run`` of commit ee0a191).

Each term of the model was removed in turn from the parameter files of these runs and the six inputs converted again by hand, with the same lead-in conversions. Without the held error the agreement is 1.43 LSB at every corner. Without the drift of the idle side (mostly coupling through the comparator's input pair, and at fast also leakage through the off switch, as the earlier runs at the levels showed) it is 0.478 LSB at every corner, and so it is without the threshold. Settling changes no word at any corner, because every step has settled to well under 0.1 LSB within the 31 ns it has.

With the design weights in place of the calibrated ones the same sine gives 60.03, 59.96 and 59.43 dB at typical, slow and fast (printed by the same runs). The calibration therefore costs 0.35 to 1.61 dB, most at fast, where the calibrated w0 and w1 (41 and 83) lie 32% and 36% above the design values (31 and 61).
