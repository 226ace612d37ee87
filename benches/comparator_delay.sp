comparator decision time at 1 mV overdrive

.param sampled=1m first=-1
.csparam supply={vdd}
.csparam common={vcm}
.include comparator_bench.spice

.control
set num_threads=1
save compclk compp compn

* compp must win the measured evaluation after compn won the one before on the residue;
* a side that has not won by the end of the record counts the whole window
* a maximum step of 2 ns lets the settled tracking go in long steps, while the clock's breakpoints
* and the truncation error hold the steps short through each evaluation
tran 0.1n 469.25n 0 2n uic
meas tran first_p find v(compp) at=406.25n
meas tran first_n find v(compn) at=406.25n
meas tran clock_rise when v(compclk)='supply/2' rise=2
meas tran winner_peak max v(compp) from=438.25n to=469.25n
meas tran loser_peak max v(compn) from=438.25n to=469.25n
let winner_rise = 469.25n
if winner_peak > supply/2
  meas tran winner_rise when v(compp)='supply/2' rise=1 td=438.25n
else
  echo "no positive decision by 469.25 ns: its time is taken as the whole window"
end
let positive_ns = (winner_rise - clock_rise)*1e9
let positive_wrong = loser_peak - supply/2
let positive_first = first_p - supply/2
let positive_right = winner_peak - supply/2
set positive_ns = $&positive_ns
set positive_wrong = $&positive_wrong
set positive_first = $&positive_first
set positive_right = $&positive_right

alterparam sampled=-1m
alterparam first=1
reset
tran 0.1n 469.25n 0 2n uic
meas tran first_p find v(compp) at=406.25n
meas tran first_n find v(compn) at=406.25n
meas tran clock_rise when v(compclk)='supply/2' rise=2
meas tran winner_peak max v(compn) from=438.25n to=469.25n
meas tran loser_peak max v(compp) from=438.25n to=469.25n
let winner_rise = 469.25n
if winner_peak > supply/2
  meas tran winner_rise when v(compn)='supply/2' rise=1 td=438.25n
else
  echo "no negative decision by 469.25 ns: its time is taken as the whole window"
end
let negative_ns = (winner_rise - clock_rise)*1e9
let negative_wrong = loser_peak - supply/2
let negative_first = first_n - supply/2
let negative_right = winner_peak - supply/2

if $positive_first > 0
  echo "Error: the first decision before a positive overdrive was not negative"
end
if negative_first > 0
  echo "Error: the first decision before a negative overdrive was not positive"
end
* a wrong decision is a decision time over the window, not a bench failure
if $positive_wrong > 0
  echo "wrong decision: compn rose with a positive overdrive"
end
if negative_wrong > 0
  echo "wrong decision: compp rose with a negative overdrive"
end
let positive_ns = $positive_ns
let decision_ns = negative_ns
if positive_ns > negative_ns
  let decision_ns = positive_ns
end
print positive_ns negative_ns decision_ns

* memory: the threshold after each sign, to 0.25 mV; after a negative decision 3 steps between
* the two overdrives above, which bound it when both decided right, then after a positive one
* 2 steps over the four cells from two below the first threshold's to one above it
* a bound that no level has tested is tried once the cell is reached, and a threshold past it
* moves the window there at twice the width, so a threshold in an edge cell is still found
let searched = 1
if $positive_right < 0
  let searched = 0
end
if $positive_wrong > 0
  let searched = 0
end
if negative_right < 0
  let searched = 0
end
if negative_wrong > 0
  let searched = 0
end
set searched = $&searched
destroy all
let searched = $searched
if searched = 0
  echo "memory not searched: a decision at 1 mV overdrive was missing or wrong"
end
save compp compn
let after_negative = 0
let after_positive = 0
let low = -1m
let high = 1m
let cell = 0.25m
let side = -1
while side le 1
  if searched = 0
    break
  end
  alterparam first = $&side
  reset
  let width = high - low
  let low_tested = 0
  let high_tested = 0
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
    let went = 0
    let early = 0
    tran 0.5n 457.25n 0 2n uic
    meas tran early_p find v(compp) at=406.25n
    meas tran early_n find v(compn) at=406.25n
    meas tran high_p find v(compp) at=456.5n
    meas tran high_n find v(compn) at=456.5n
    let early = (early_p gt supply/2) - (early_n gt supply/2)
    let went = (high_p gt supply/2) - (high_n gt supply/2)
    set early = $&early
    set went = $&went
    set middle = $&middle
    destroy
    if $went = 0
      echo "memory not measured: no single decision at $middle V"
      let searched = 0
      break
    end
    if $early ne $&side
      echo "Error: the first decision at $middle V does not have the sign of its residue"
    end
    if $went > 0
      let high = $middle
      let high_tested = 1
      if edge < 0
        let width = 2*width
        let low = high - width
        let low_tested = 0
        let moves = moves + 1
      end
    else
      let low = $middle
      let low_tested = 1
      if edge > 0
        let width = 2*width
        let high = low + width
        let high_tested = 0
        let moves = moves + 1
      end
    end
    if moves > 5
      echo "Error: no threshold after five moves of the search window"
      let searched = 0
      break
    end
  end
  if searched = 0
    break
  end
  if side < 0
    let after_negative = (low + high)/2
    let low = low - 2*cell
    let high = high + cell
  else
    let after_positive = (low + high)/2
  end
  let side = side + 2
end
if searched = 1
  let memory_mv = (after_negative - after_positive)*1e3
  print memory_mv
end
.endc
.end
