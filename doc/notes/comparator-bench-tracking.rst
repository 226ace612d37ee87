Tracking time of the comparator testbenches
===========================================

The decision-time and offset decks sampled their test levels with a sample pulse of 15 ns. On the extracted front end comparator_delay at the slow corner and 0 V common mode stopped with "the first decision before a positive overdrive was not negative", and several offset samples stopped the same way. The switch needs 15 to 30 ns of unboosted start before its timer boosts the well, and its latch is cleared by the falling edge of sample only once that sequence has run. A pulse that ends before the boost leaves the switch closed, so the DAC step that sets the first decision does not reach the comparator.

The decks then tracked for 60 ns, as a conversion's 219 ns of tracking would allow. With this tracking comparator_delay at the slow corner gave 3.9 to 6.3 ns over the three common modes on the extracted front end, and all 16 mismatch samples of comparator_offset at 0 V gave a threshold. The tracking stayed at 60 ns when the evaluations were moved to the timing of a conversion (the note on calibration and the comparator's memory), with sample falling at 61.5 ns and the two evaluations at 155.25 and 217.75 ns. That was still too short for the extracted switch at the slow corner, whose timer starts the boost only at 52 ns, so comparator_delay decided wrong at 0.5 V (the note on the held offset at 0.5 V in the comparator decision-time testbench).

Fixed at commit 37ecedd. The testbench now tracks for 218.75 ns as a conversion does, from the start of cycle 0 to the falling edge of cycle 3. Sample falls at 220.25 ns, the residue step rises at 282.75 ns and the evaluations start at 314 and 376.5 ns. Commit 64152a4 put a power-up of 20 ns and one cycle of hold in front of the tracking, so every time since is 62.5 ns later (sample falls at 282.75 ns and the evaluations start at 376.5 and 439 ns). ngspice's maximum step is 2 ns in every transient of the three decks, so the quiet part of the tracking costs little.

.. list-table::
   :header-rows: 1

   * - Run, one ngspice by hand
     - 60 ns of tracking
     - 218.75 ns of tracking
   * - comparator_delay, slow, 0 V
     - 74.8 s
     - 60.9 s
   * - comparator_offset, typical, 0.5 V, sample 1
     - 74.4 s
     - 85.7 s

Each pair was run side by side with ``ngspice -b``, with other work on the machine, on the extracted front end. The 60 ns runs are the decks that ``signoff sim signoff/ikabin.toml comparator_delay --corner slow`` and ``signoff sim signoff/ikabin.toml comparator_offset --corner typical --samples 2 --at vcm=0.5`` wrote at commit 1d32d5d. The 218.75 ns delay run is the deck of the same command at commit 644073d, and the offset run is the comparator_offset deck of commit 4d047d4 with the header and netlist of the 60 ns run. Both delay runs took the two decisions and five levels of search. The delay run is faster than before, because its two decision runs had a maximum step of 0.5 ns through the whole record and now have 2 ns. The offset run, nine levels in both, takes 15% longer, about 1.3 s a level, which is what the added tracking costs with a maximum step of 2 ns. A maximum step of 5 or 10 ns gave no gain in the same offset run (99.8 and 93.8 s, run together with other work, the same thresholds), because the truncation error, not the maximum step, sets the steps there.
