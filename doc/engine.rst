Calibration engine
==================

cal_engine finds the twelve DAC weights once after reset from the decision words that the converter gives on an input covering more than half the range, by the partial-histogram method of "Blind SAR ADC Capacitor Mismatch Calibration" (Sections IV and V) with N = 12 decisions and B = 10 bits. It watches three phases of 65536 conversions each, solves for the weights in about 3100 further cycles and then holds them until the next reset. The whole calibration takes 3,148,852 cycles of the 16 MHz clock, 197 ms. ikabin/calibration.py is its numpy reference and gives the same weights, flag and cycle count bit for bit.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - input
     - 16 MHz clock, asynchronous reset, active low
   * - decision[11:0]
     - input
     - decision word, bit k is dk
   * - decision_valid
     - input
     - high for one cycle a conversion, at least 13 cycles apart (16 in the converter)
   * - weight[11:0][15:0]
     - output
     - weight k of dk, unsigned Q10.6, summing to 1023 x 64 within the rounding of the divider
   * - cal_done
     - output
     - weights valid, or calibration given up
   * - cal_error
     - output
     - asserted together with cal_done when no weights could be found

Until cal_done, and for good after cal_error, weight holds the design weights, round(64 x 1023 raw / 2141) with the raw weights 1, 2, 4, 6, 12, 24, 44, 82, 154, 286, 534 and 992 (w0 = c1 and wk = 2 ck in units). The output code is min(1023, (sum of dk weight_k + 32) >> 6).

Gap vectors
-----------

Gap k (k = 2 to 11) is the run of codes that no input reaches where dk changes from 0 to 1. Its two vectors must share the bits above k, so a word counts for gap k only if its bits k+1 to 11 contain no run of four equal decisions, and bits k+1 to k+3 would make no such run with dk, whether dk is 0 or 1.

In phase one, the first 65536 words, the left vector of gap k is the word with dk = 0 whose low k+1 bits are largest. Among words with the same low bits the one nearer mid-scale is kept, judged by abs(2 raw - 2141) of its design-weight code, because an input that covers more than half the range always covers mid-scale. An exact tie would keep the earlier word, but no two words that count for a gap tie with the design's raw weights (tests/test_calibration.py checks every word).

In phase two, the next 65536 words, the right vector of gap k is the smallest word with dk = 1 and the same bits above k as the left vector, as in equation (24) of the paper.

Windows
-------

In phase three, the last 65536 words, each gap counts the codes in two windows of 11 codes, in theta, the plain binary value of the word: the left window from theta(left) - 10 to theta(left), the right window from theta(right) to theta(right) + 10. Each window counts every code in its span with its own counters, so windows of different gaps that share codes each see the whole count. A 16-bit word a gap counts the codes strictly between the two vectors. Every counter saturates, the window counters at 255 and the gap word at 65535.

Solving
-------

After phase three each gap is worked through in turn.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Rule
   * - peak
     - a non-zero bin not below either neighbour inside its own window, where the first and last bin of a window have one neighbour
   * - peak level lambda
     - lower median of the peaks of both windows together, the element (n - 1) // 2 of the n peaks sorted by count, found one bit a pass from the top bit down
   * - threshold
     - a bin is above threshold when 2 x count > lambda
   * - left end
     - the last bin above threshold from theta(left) - 10 to theta(left) whose bits k to 11 equal those of the left vector
   * - right end
     - the first bin above threshold from theta(right) to theta(right) + 10 whose bits k to 11 equal those of the right vector
   * - sum
     - left-window bins from the left end on, the gap word, and right-window bins up to the right end, not including it
   * - pk
     - floor(sum x 256 / lambda)
   * - wk
     - pk + sum over i < k of wi (li - ri), with l and r the two ends, w0 = 256 and w1 = 512
   * - output weight
     - floor((wk x 65472 + floor(S / 2)) / S), with S the sum of all twelve wk

w0 = 1 and w1 = 2 in units of lambda fix the two free weights, as in Section V of the paper. The weights are solved in the order k = 2 to 11, so each equation of the unit upper-triangular system needs only weights already found.

.. list-table::
   :header-rows: 1

   * - Value
     - Width
     - Format
   * - window counter, peak level
     - 8 bits
     - unsigned, saturates at 255
   * - gap word
     - 16 bits
     - unsigned, saturates at 65535
   * - sum
     - 17 bits
     - unsigned
   * - pk
     - 25 bits
     - unsigned, 8 fractional bits
   * - wk, accumulated
     - 29 bits
     - signed, 8 fractional bits
   * - wk, stored
     - 24 bits
     - unsigned, 8 fractional bits
   * - S
     - 28 bits
     - unsigned, 8 fractional bits
   * - output weight
     - 16 bits
     - unsigned, 6 fractional bits

cal_error
---------

The engine asserts cal_error with cal_done, and keeps the design weights, when:

- phase one or phase two found no vector for some gap (judged one cycle after phase two ends),
- the two windows of a gap hold fewer than three peaks,
- a gap has no end above threshold on one side or the other,
- a saturated window counter or gap word enters a sum,
- a solved wk is not above zero or not below 2^24 (65536 in units of lambda),
- S is not below 2^24.

A saturated counter that enters no sum only clips. A rest level near mid-scale that fills one or two codes beyond 255 therefore passes unless it lies between the two ends of a gap. The last two cases keep every later width in range. No stream of the engine's bench met them.

Schedule
--------

Cycles are counted from the first rising edge after rst_n is released, which is cycle 0. In the engine's testbench and in the reference, the word of conversion i is taken on the rising edge of cycle 16 (i + 1), and cal_done is first seen high on the edge after the one that sets it.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
     - Work
   * - word
     - 1
     - the word is registered on the edge that takes decision_valid
   * - distance
     - 1
     - abs(2 raw - 2141) of the new word
   * - gaps
     - 10
     - one gap a cycle (k = 2 to 11), with the work of the current phase
   * - check
     - 1
     - after phase two, cal_done and cal_error unless every gap has both vectors
   * - peaks
     - 23 a gap
     - one bin a cycle, each judged once its right neighbour is read
   * - median
     - 176 a gap
     - 8 passes of 22 bins, one bit of lambda a pass
   * - ends
     - 22 a gap
     - one bin a cycle
   * - sum
     - 22 a gap
     - one bin a cycle, after the gap word
   * - divide
     - 25 a gap
     - pk, one quotient bit a cycle
   * - solve
     - 12 a gap
     - one term of the back-substitution a cycle
   * - scale
     - 26 a weight
     - one load and 25 quotient bits a weight, twelve weights

cal_done is seen 3124 cycles after the edge that takes the last word (11 for that word, 10 x 280 for the gaps, 12 x 26 for the scaling and one edge to see the flag), at cycle 16 x 196608 + 3124 = 3,148,852. When phase one or two finds no vector it is seen 13 cycles after the last word of phase two, at cycle 2,097,165. The schedule does not depend on the data otherwise. Words that arrive during the check, the analysis or after cal_done are ignored.

Structure
---------

The 220 window counters, the ten gap words and the twenty vectors sit in flip-flops, with no memory macro. They form one store of ten gap slices that turns by one slice on every gap step, so slice 0 always holds the gap being worked on and only slice 0 is read and incremented. After ten steps, one conversion or one analysis, every gap is back in its own slice. One incrementer a window side serves every counter, one distance tree serves the new word and each stored vector, and one restoring divider (25 quotient bits, 24-bit divisor) serves both pk and the scaling. Yosys 0.69 (``read_slang rtl/cal_engine.sv; synth -top cal_engine; stat``, generic cells before the kit's mapping) gives 7792 cells, of which 2793 are flip-flops.

Verification
------------

``make engine`` lints the engine and builds its Verilator testbench (``rtl/tb/engine_harness.sv``) into ``build/rtl/engine_harness``, which feeds one stream file of three-digit hex words and prints the cycle, the flag and the weights. ``python3 -m benches.engine_bench`` runs 22 decision streams of the real-number model through it and through ikabin/calibration.py and prints ``failures`` and ``streams``. A failure is any weight, flag or cycle count that differs, a stream with no result, a narrow input without cal_error, an overlap stream whose windows do not overlap, and a rest-level stream that either raises cal_error or saturates no counter.

.. list-table::
   :header-rows: 1

   * - Stream
     - Input
     - Capacitors
     - Decision noise
   * - gauss_01 to gauss_12
     - band-limited Gaussian (to 200 kHz), 0.3 V sigma differential
     - sets 1 to 12 at 5% unit sigma
     - 0 for odd, 400 uV rms for even numbers
   * - gauss_nominal
     - the same Gaussian input
     - nominal
     - 0
   * - gauss_wide, gauss_shifted, gauss_offset
     - 0.45 V sigma, 0.3 V sigma about +0.2 V, 0.3 V sigma with 5 mV comparator offset
     - sets 13 to 15
     - 400 uV
   * - gauss_overlap
     - 0.3 V sigma, windows of different gaps share codes
     - set 16
     - 0
   * - sine_quiet, sine_noisy
     - 70% sine at 12.25 kHz
     - sets 17 and 18
     - 0 and 400 uV
   * - sine_turning
     - 70% sine at 1.12 kHz starting on its crest, so the first contexts of phase one lie on a turning point
     - set 19
     - 0
   * - rest_level
     - 0.3 V sigma with 82 of every 4096 conversions at -6 mV
     - set 20
     - 400 uV
   * - narrow
     - 20 mV sigma, must raise cal_error
     - set 21
     - 400 uV

A hand run of engine_bench on model streams (the model's ideal DAC scaled by each capacitor set, 2026-12-21, ``signoff sim signoff/ikabin.toml engine_bench --corner typical``) printed failures = 0 and streams = 22 in about one minute on two cores. The twelve gauss streams came out within 0.33 LSB of weights proportional to the sum of each capacitor's two halves, the largest difference being on w11. In gauss_overlap 12 pairs of windows overlapped, and in rest_level the left window of gap 11 saturated without cal_error. The narrow input raised cal_error because phase one found no vector for k = 7, 9 and 10.

``tests/test_calibration.py`` holds the reference to known answers on an ideal converter with five capacitors off by about three sigma. The weights must lie within 0.16 LSB of the true ones without decision noise and within 0.19 LSB at 400 uV, and they lie within 0.12 and 0.14 LSB. The tests also cover the narrow input, the saturated count inside and outside a sum, a stray code in the d11 gap (R7), each pick in both orders, and garbled streams.

The planted fault ``tests/faults/engine_window_short.patch`` makes every left window one code short in the RTL alone. On a copy of the tree with the patch, the same hand run printed failures = 15 of 22 streams.

Limits
------

The engine is measured on band-limited Gaussian noise of 0.3 V sigma differential, the calibration input of the model and calibration_sets benches. On a four-level input with noise, a heavy-tailed input and two tones it misses 0.25 bit at some corners (design review, H7), and an input that visits only a few tens of levels, such as a sine locked to a short sub-multiple of the clock, raises cal_error and keeps the design weights.

The context nearest mid-scale lies next to the gap of d11. When capacitor errors far beyond 5% unit sigma move that gap, the right vector of a small k can fall inside it, phase two never sees it, and the engine raises cal_error (a test case with five errors of 3 to 9 sigma shows it for k = 2). No such case was met in 60 capacitor sets at 5% run by hand on the ideal converter of the tests (one array for both halves, no decision noise).
