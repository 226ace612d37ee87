Well referenced to the top plate
================================

A version of the switch tied the floating well to vout through a transmission gate, so the gate stood vdd above the top plate and could not overstress it at the start of tracking. In a hand run at the typical corner it failed to open at a 0.05 V input. The transmission gate had to open before the latch was flipped, the kick then lifted the whole floating well by 0.3 V instead of moving control alone, and the latch stayed set, so the switch tracked through the conversion. A 100 fF anchor from the well to vss made it open.

The version was dropped for a second reason, found on paper and not simulated. The bottom plates return to vref as tracking starts, which lifts the top plate to the previous sample, so a well that follows vout puts the gate up to 0.9 V plus vdd above a low vin. The well now follows vin after an unboosted start instead.
