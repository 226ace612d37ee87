comparator offset by threshold search

.param sampled=0 first=-1
.csparam supply={vdd}
.csparam common={vcm}
.include comparator_bench.spice

.control
set num_threads=1
save compp compn

* after a negative decision 7 steps over +-20 mV to 0.31 mV, then after a positive one 2 steps
* over the four cells of that size from two below the first threshold's to one above it, so that
* both thresholds lie on one grid and the memory is a whole number of cells
let after_negative = 0
let after_positive = 0
let low = -20m
let high = 20m
let steps = 7
let side = -1
while side le 1
  alterparam first = $&side
  reset
  let window_low = low
  let window_high = high
  let low_set = 0
  let high_set = 0
  let step = 0
  while step < steps
    let middle = (low + high)/2
    let level_p = common + middle/2
    let level_n = common - middle/2
    alter vinputp dc = $&level_p
    alter vinputn dc = $&level_n
    tran 0.5n 236n 0 2n
    meas tran early_p find v(compp) at=185n
    meas tran early_n find v(compn) at=185n
    meas tran high_p find v(compp) at=235.25n
    meas tran high_n find v(compn) at=235.25n
    let early = (early_p gt supply/2) - (early_n gt supply/2)
    let decided = (high_p gt supply/2) + (high_n gt supply/2)
    let went = (high_p gt supply/2) - (high_n gt supply/2)
    set early = $&early
    set decided = $&decided
    set went = $&went
    set middle = $&middle
    destroy
    if $decided ne 1
      echo "Error: no single decision at $middle V"
    end

    * a level further from the threshold than the residue keeps the sign of both decisions,
    * which is still a valid step; a level that bounds the result must have had the opposite one
    let opposite = 1
    if $early ne $&side
      let opposite = 0
      if $went ne $early
        echo "Error: at $middle V the first decision does not have the sign of its residue"
      end
    end
    if $went > 0
      let high = $middle
      let high_set = opposite
    else
      let low = $middle
      let low_set = opposite
    end
    let step = step + 1
  end
  if abs(low - window_low) lt 1u
    echo "Error: threshold outside the search range"
  end
  if abs(high - window_high) lt 1u
    echo "Error: threshold outside the search range"
  end
  if low_set + high_set < 2
    echo "Error: a level next to the threshold did not follow a decision of the opposite sign"
  end
  if side < 0
    let after_negative = (low + high)/2*1e3
    let cell = high - low
    let low = low - 2*cell
    let high = high + cell
    let steps = 2
  else
    let after_positive = (low + high)/2*1e3
  end
  let side = side + 2
end

* memory shows as a threshold that depends on the last decision, so the worse one counts
let memory_mv = after_negative - after_positive
let offset_mv = after_negative
if abs(after_positive) > abs(after_negative)
  let offset_mv = after_positive
end
print after_negative after_positive memory_mv offset_mv
.endc
.end
