Tracking time of the comparator testbenches
===========================================

The decision-time and offset decks sampled their test levels with a sample pulse of 15 ns. On the extracted front end comparator_delay at the slow corner and 0 V common mode stopped with "the first decision before a positive overdrive was not negative", and several offset samples stopped the same way. The switch needs 15 to 30 ns of unboosted start before its timer boosts the well, and its latch is cleared by the falling edge of sample only once that sequence has run. A pulse that ends before the boost leaves the switch closed, so the DAC step that sets the first decision does not reach the comparator.

The decks now track for 60 ns, as a conversion's 219 ns of tracking would allow. With this tracking comparator_delay at the slow corner gave 3.9 to 6.3 ns over the three common modes on the extracted front end, and all 16 mismatch samples of comparator_offset at 0 V gave a threshold. The tracking has stayed at 60 ns since the evaluations were moved to the timing of a conversion (the note on calibration and the comparator's memory): sample now falls at 61.5 ns and the two evaluations follow at 155.25 and 217.75 ns.
