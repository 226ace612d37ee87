Calibration at the fast corner and the comparator's memory
==========================================================

calibration_sets misses its limit at the fast and slow corners: the worst of the 20 capacitor sets calibrates 0.559 bit (fast) and 0.338 bit (slow) below its true-weight ENOB, against 0.25 bit allowed. At the typical corner the worst set is 0.157 bit below. The figures are from the model with parameters from the block decks on the extracted front end (`signoff sim signoff/ikabin.toml calibration_sets`, one corner a run).

Cause
-----

The threshold search without mismatch in ``benches/model.py`` finds a threshold that depends on the previous decision. At 0.03 V common mode, where the last decisions of a conversion are taken, it searched to under 40 uV in runs by hand:

.. list-table::
   :header-rows: 1

   * - Corner
     - After a 0
     - After a 1
     - Memory
   * - typical
     - -0.176 mV
     - -0.160 mV
     - 0.016 mV
   * - slow
     - -0.215 mV
     - -0.012 mV
     - 0.203 mV
   * - fast
     - -0.449 mV
     - -0.027 mV
     - 0.422 mV

At 0.5 V common mode the fast corner's memory is 0.016 mV. The model takes the threshold of each decision from the one before it. With 0.42 mV against a finest level of about 1.15 mV (w0 from a line fit of the model at the fast corner), the histogram's bins alternate between wide and narrow ones, so the median of the window peaks reads the wide bins. In one set the peak level came out between 12% low and 20% high of the count that the input's density gives over the ten gaps, and each gap's end moves by the memory too. The weights then err by up to 0.4 LSB (w0 and w1 by about a quarter, w9 to w11 by 0.2 to 0.4 LSB), while a line fit of the same sine reaches the true-weight SNDR. Without the memory (the two thresholds set to their mean) the same three sets calibrated to 0.04, 0.33 and 0.06 bit, so the memory is the main cause but not the only one: the phase-one context of some gaps lies far out in the input's tail (a peak level of 3 counts for k = 6 in one set), where the counts are few.

Which bins the memory widens follows from the code alone. The lower edge of a bin is set by the decision of its lowest set bit, and that decision's threshold follows the bit above it. A bin whose theta ends in 010 or 101 opens after a 0 and closes after a 1, so it is wide by the whole memory, while bins ending in 001 and 110 are the only ones whose two edges follow the same decision. The redundancy at d3 leaves the bins ending in 000 and 111 mostly empty, and it often cuts short the 001 and 110 bins next to them. The bins in the engine's windows of the 20 sets came out as below on a noise-free ramp of the model (the model without noise draws, stepped by 2 uV over the whole range), in units of w0 (half the step of c1 summed over both sides, with its drift, averaged over the six levels).

.. list-table::
   :header-rows: 1

   * - Corner
     - 010 and 101, median width
     - 001 and 110, median width
     - 001 and 110 wider than 0.9
     - 000 and 111 empty
   * - typical
     - 1.03 and 0.99
     - 0.97 and 0.94
     - 76% and 61%
     - 32% and 65%
   * - fast
     - 1.50 and 1.48
     - 0.78 and 0.79
     - 43% and 38%
     - 63% and 77%

The peaks of a window are therefore mostly 010 and 101 bins. Against the level that would make each span exact, the peak level of the 200 gaps reads a median of 1.015 times that level at the typical corner, 1.150 times at the slow corner and 1.380 times at the fast corner. Within the bits that w0 and w1 describe, the counts show the plain unit only in 001 and 110 bins, so where those are cut short the unit and the memory cannot be told apart. A level from 010 and 101 reads the unit plus the memory, and every weight solved from it carries the same mix.

Spans without counting noise
----------------------------

Part of the gap remains even with exact spans. With every span between the two ends of a gap taken from the noise-free ramp instead of from the counts, and the unit set as above, the engine's equations give the worst gaps below. The ends that follow the same previous decision are the nearest pair above threshold whose bits just above their lowest set bits agree, so the memory drops out of the span.

.. list-table::
   :header-rows: 1

   * - Ends
     - Typical
     - Slow
     - Fast
   * - the engine's own
     - 0.082 bit
     - 0.098 bit
     - 0.219 bit
   * - following the same previous decision, phase one in the middle half of the range for k = 2 to 9
     - 0.095 bit
     - 0.117 bit
     - 0.153 bit

About 0.15 bit is thus lost at the fast corner before any count is taken. With the memory removed from the fast parameter file (both thresholds set to their mean) the same bound with the engine's own ends is 0.330 bit (set 18), so that part does not come from the memory. The fast file's steps of c1 to c3 change by 3 to 6% over the input range, the two halves in opposite directions, against under 1% in the typical file, so spans measured at ten places in the range need not match weights averaged over it. This was not isolated further. A least-squares fit of the twelve weights to the known input of the calibration stream, run for three fast-corner sets (2, 4 and 8), gave 0.015 to 0.056 bit above the true-weight ENOB, so better weights exist. The counts of 65536 conversions add roughly another 0.08 bit in the worst set, as the typical corner shows (0.082 against the engine's 0.157).

Attempts
--------

The first five rows were recorded before. The later ones ran in the numpy reference only, changed in a scratch copy, on the model at each corner with the parameter file (``model_parameters.txt``) that the model bench wrote in one CI run. On those files a script that repeats ``calibration_sets.one_set`` over the 20 sets (seeds 101 to 120) gives 0.157, 0.338 and 0.559 bit for the engine as built, the figures of the ``signoff sim`` runs above. Each row gives the worst of the 20 sets at each corner and the flip-flops that the change would add to the engine's 2793. These are estimated from the registers each change needs and were not synthesized. No variant needs a second set of window counters, because the previous decision at a bin's edges is fixed by the bin's own code. The peak median is the level of the engine as built, and a pair is two neighbouring bins whose first one ends in 001 or 101.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Typical
     - Slow
     - Fast
     - Added flip-flops
   * - the engine as built, threshold search to 0.125 mV (``signoff sim``, calibration_sets)
     - not recorded
     - not recorded
     - 0.698 bit
     - none
   * - the engine as built, threshold search to under 40 uV (``signoff sim``, calibration_sets)
     - 0.157 bit
     - 0.338 bit
     - 0.559 bit
     - none
   * - in the numpy reference only, on the model with those thresholds: phase one limited to codes within a quarter of full scale of mid-scale
     - not recorded
     - not recorded
     - 0.543 bit
     - none
   * - in the numpy reference only, peak level as the median of the means of neighbouring bins, with or without that limit
     - not recorded
     - not recorded
     - 0.489 bit
     - not estimated
   * - the same, peak level as the lower median of every bin above half the peak median (coarse thresholds)
     - not recorded
     - not recorded
     - 0.851 bit
     - not estimated
   * - peak level as the mean of the lower medians of the peaks among even codes and among odd codes, each code judged against its neighbours of the same parity
     - 0.172 bit
     - 0.466 bit
     - 0.901 bit
     - about 10
   * - peak level as half the lower median of the peaks of the sums of neighbouring bins
     - 0.424 bit
     - 0.309 bit
     - 0.495 bit
     - about 2
   * - peak level as half the mean of the pairs whose sum is above 0.6 of twice the peak median
     - 0.180 bit
     - 0.254 bit
     - 0.280 bit
     - about 16
   * - the same above 0.75 and above 0.85 (at 0.85 some gaps keep no pair and raise cal_error)
     - 0.419 and 0.961 bit
     - 0.202 and 0.861 bit
     - 0.288 and 1.016 bit
     - about 16
   * - peak level as the lower median of the non-zero bins ending in 001 or 110
     - 0.272 bit
     - 0.482 bit
     - 1.047 bit
     - about 2
   * - the same over the bins ending in 001, 010, 101 or 110
     - 0.225 bit
     - 0.306 bit
     - 0.478 bit
     - about 2
   * - peak level as the mean of the bins ending in 001 or 110 above 0.3 of the peak median
     - 0.220 bit
     - 0.395 bit
     - 0.320 bit
     - about 16
   * - peak level as the lower median, or the mean, of the bins whose two edges follow the same previous decision, above half the peak median
     - 0.225 and 0.175 bit
     - 0.324 and 0.279 bit
     - 0.456 and 0.448 bit
     - about 16
   * - the same above 0.6 and 0.7 of the peak median (some gaps keep fewer than two bins and raise cal_error at the fast corner)
     - 0.137 to 0.192 bit
     - 0.275 to 0.565 bit
     - 1.016 bit
     - about 16
   * - peak level from the bins ending in 010 or 101 divided by 1 + m, with m the memory in units pooled over the ten gaps from those bins and the same-decision ones, and each span corrected by m for its ends' previous decisions
     - 0.214 bit
     - 0.286 bit
     - 0.368 bit
     - about 60, and a second pass of the analysis
   * - ends only on bins ending in 010 or 101, peak level as built
     - 1.828 bit
     - 0.550 bit
     - 0.534 bit
     - about 4
   * - phase one for k = 2 to 9 taking only words with abs(2 raw - 2141) below 1071, the middle half of the range (all words where none qualifies), the engine otherwise as built
     - 0.157 bit
     - 0.338 bit
     - 0.536 bit
     - none
   * - the same below 600
     - 0.157 bit
     - 0.338 bit
     - 0.473 bit
     - none
   * - the pairs above 0.6 and phase one in the middle half
     - 0.180 bit
     - 0.146 bit
     - 0.280 bit
     - about 16
   * - the same with the lower median of the pairs
     - 0.212 bit
     - 0.161 bit
     - 0.311 bit
     - about 16
   * - the level divided by 1 + m and phase one in the middle half
     - 0.214 bit
     - 0.286 bit
     - 0.279 bit
     - about 60, and a second pass
   * - the pairs above 0.6, phase one in the middle half and ends that follow the same previous decision, solved in floating point
     - 0.192 bit
     - 0.189 bit
     - 0.249 bit
     - about 30
   * - the same with phase one as built
     - 0.192 bit
     - 0.267 bit
     - 0.249 bit
     - about 30
   * - the same ends and phase one, with the pairs above half the largest pair
     - 0.212 bit
     - 0.221 bit
     - 0.237 bit
     - about 30
   * - the same ends and phase one, with the lower median of the pairs
     - 0.225 bit
     - 0.188 bit
     - 0.355 bit
     - about 30
   * - the same ends and phase one, with the peak level as built
     - 0.203 bit
     - 0.518 bit
     - 0.618 bit
     - about 14
   * - the same ends and phase one, with the mean of the same-decision bins above half the peak median
     - 0.203 bit
     - 0.325 bit
     - 0.473 bit
     - about 30
   * - the pairs, phase one in the middle half and the same ends, then each level found again from a run of bins in each window between two bins with the same previous decision, sized with the weights of the pass before, two and three passes
     - 0.217 and 0.192 bit
     - 0.310 and 0.270 bit
     - 0.660 and 0.711 bit
     - about 70, and one more analysis a pass

Two rows meet 0.25 bit at all three corners on these files, with 0.001 and 0.013 bit to spare at the fast corner. They were picked from more than twenty variants compared on the same 20 sets, and variants that differ only in how a pair is admitted spread by about 0.05 bit, so neither margin holds and the engine was left as built. The row stands in ``signoff/pending`` with its best figure. The lasting fix lies in the comparator, which should release its memory within the reset half cycle at the fast corner. An engine could only come near the bound of the exact spans by learning the memory apart from the unit, which needs the plain 001 and 110 bins that the redundancy at d3 so often cuts short.

True weights and the drift
--------------------------

Every figure above takes the true weights from the steps alone. When ck switches, the other half's top plate rises by its drift, so the differential change that the decision dk weighs is the step plus the other half's drift, which is up to 4% of the step of c1. calibration_sets now counts the drift in the true weights. On the same three parameter files the engine as built then gives 0.159, 0.337 and 0.606 bit at the typical, slow and fast corners (a script that repeats ``calibration_sets.one_set`` over the 20 sets, run by hand), against 0.157, 0.338 and 0.559 bit with the steps alone.

