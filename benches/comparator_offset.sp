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
* a bound that no level has tested is tried once the cell is reached, and a threshold past it
* moves the window there at twice the width, so a threshold in an edge cell is still found
let after_negative = 0
let after_positive = 0
let low = -20m
let high = 20m
let cell = 40m/128
let side = -1
let failed = 0
while side le 1
  alterparam first = $&side
  reset
  let width = high - low
  let low_tested = 0
  let high_tested = 0
  let low_set = 0
  let high_set = 0
  let moves = 0
  while 1
    let edge = 0
    let middle = (low + high)/2
    if high - low < 1.5*cell
      if low_tested = 0
        let edge = -1
        let middle = low
      else
        if high_tested = 0
          let edge = 1
          let middle = high
        else
          break
        end
      end
    end
    let level_p = common + middle/2
    let level_n = common - middle/2
    alter vinputp dc = $&level_p
    alter vinputn dc = $&level_n

    * a transient that stops leaves these, so the search stops too
    let decided = 0
    let went = 0
    let early = 0
    tran 0.5n 457.25n 0 2n uic
    meas tran early_p find v(compp) at=406.25n
    meas tran early_n find v(compn) at=406.25n
    meas tran high_p find v(compp) at=456.5n
    meas tran high_n find v(compn) at=456.5n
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
      let failed = 1
      break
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
      let high_tested = 1
      let high_set = opposite
      if edge < 0
        let width = 2*width
        let low = high - width
        let low_tested = 0
        let moves = moves + 1
      end
    else
      let low = $middle
      let low_tested = 1
      let low_set = opposite
      if edge > 0
        let width = 2*width
        let high = low + width
        let high_tested = 0
        let moves = moves + 1
      end
    end
    if moves > 5
      echo "Error: no threshold after five moves of the search window"
      let failed = 1
      break
    end
  end
  if failed = 1
    break
  end
  if low_set + high_set < 2
    echo "Error: a level next to the threshold did not follow a decision of the opposite sign"
  end
  if side < 0
    let after_negative = (low + high)/2*1e3
    let low = low - 2*cell
    let high = high + cell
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
