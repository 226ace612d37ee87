comparator offset by threshold search

.param sampled=0 first=-1
.csparam supply={vdd}
.include comparator_bench.spice

.control
set num_threads=1
save compp compn

* after a negative first decision 6 steps over +-20 mV, then after a positive one
* 3 steps over +-2.5 mV around that threshold, both to a window of 0.63 mV
let after_negative = 0
let after_positive = 0
let low = -20m
let high = 20m
let steps = 6
let side = -1
while side le 1
  alterparam first = $&side
  let window_low = low
  let window_high = high
  let step = 0
  while step < steps
    let middle = (low + high)/2
    set middle = $&middle
    alterparam sampled = $middle
    reset
    tran 0.5n 151n
    meas tran early_p find v(compp) at=95n
    meas tran early_n find v(compn) at=95n
    meas tran high_p find v(compp) at=150n
    meas tran high_n find v(compn) at=150n
    let early = (early_p gt supply/2) - (early_n gt supply/2)
    if early ne side
      echo "Error: the first decision at $middle V does not have the sign of the step"
    end
    let decided = (high_p gt supply/2) + (high_n gt supply/2)
    if decided ne 1
      echo "Error: no single decision at $middle V"
    end
    let went_p = high_p gt supply/2
    set went_p = $&went_p
    destroy
    if $went_p > 0
      let high = $middle
    else
      let low = $middle
    end
    let step = step + 1
  end
  if abs(low - window_low) lt 1u
    echo "Error: threshold outside the search range"
  end
  if abs(high - window_high) lt 1u
    echo "Error: threshold outside the search range"
  end
  if side < 0
    let after_negative = (low + high)/2*1e3
    let low = (low + high)/2 - 2.5m
    let high = low + 5m
    let steps = 3
  else
    let after_positive = (low + high)/2*1e3
  end
  let side = side + 2
end

* memory shows as a threshold that depends on the last decision, so the worse one counts
let hysteresis_mv = after_positive - after_negative
let offset_mv = after_negative
if abs(after_positive) > abs(after_negative)
  let offset_mv = after_positive
end
print after_negative after_positive hysteresis_mv offset_mv
.endc
.end
