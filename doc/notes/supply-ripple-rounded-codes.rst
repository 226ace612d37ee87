Ripple figure hidden by rounding
================================

The first supply_ripple bench compared the mean of six rounded 10-bit codes under ripple with the code of the staircase step that held the input. A shift under about 0.5 LSB rounded away and printed 0, and a shift between 1 and 1.5 LSB could round to either side of the 1.5 LSB limit, so the figure could neither show a margin nor a miss reliably.

The bench now converts the same six conversions at the same level twice, once with the 30 mVpp square wave on the supply and once with no ripple, in the same deck with only the ripple amplitude changed. The figure is the difference of the means of the unrounded reconstructed codes of the two sets. The staircase still places the level mid-way between two transitions near mid-scale, so that a small shift is not hidden by a code boundary either.

``tests/test_supply_ripple.py`` holds the known answers: a shift of half of w0, which rounding would have printed as 0, a shift of about 1.03 LSB, the sign kept in both directions, and refusals of a missing conversion and of a decision row that is not 0/1. The bench also stops when two staircase levels 0.25 LSB apart give codes more than one code apart, because the converter then does not resolve the step and no level between transitions can be found.
