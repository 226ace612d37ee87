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

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst of 20 sets at the fast corner
   * - the engine as built, threshold search to 0.125 mV (``signoff sim``, calibration_sets)
     - 0.698 bit
   * - the engine as built, threshold search to under 40 uV (``signoff sim``, calibration_sets)
     - 0.559 bit
   * - in the numpy reference only, on the model with those thresholds: phase one limited to codes within a quarter of full scale of mid-scale
     - 0.543 bit
   * - in the numpy reference only, peak level as the median of the means of neighbouring bins, with or without that limit
     - 0.489 bit
   * - the same, peak level as the lower median of every bin above half the peak median (coarse thresholds)
     - 0.851 bit

No variant reached the limit, so the engine was left as built and the row stands in ``signoff/pending`` with its best figure. A fix lies in the comparator, which should release its memory within the reset half cycle at the fast corner, or in an engine that estimates the peak level per pattern of the last two decisions. Neither was done.
