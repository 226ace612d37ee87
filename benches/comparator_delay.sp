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
tran 0.1n 248n 0 0.5n
meas tran first_p find v(compp) at=185n
meas tran first_n find v(compn) at=185n
meas tran clock_rise when v(compclk)='supply/2' rise=2
meas tran winner_peak max v(compp) from=217n to=248n
meas tran loser_peak max v(compn) from=217n to=248n
let winner_rise = 248n
if winner_peak > supply/2
  meas tran winner_rise when v(compp)='supply/2' rise=1 td=217n
else
  echo "no positive decision by 248 ns: its time is taken as the whole window"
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
tran 0.1n 248n 0 0.5n
meas tran first_p find v(compp) at=185n
meas tran first_n find v(compn) at=185n
meas tran clock_rise when v(compclk)='supply/2' rise=2
meas tran winner_peak max v(compn) from=217n to=248n
meas tran loser_peak max v(compp) from=217n to=248n
let winner_rise = 248n
if winner_peak > supply/2
  meas tran winner_rise when v(compn)='supply/2' rise=1 td=217n
else
  echo "no negative decision by 248 ns: its time is taken as the whole window"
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
let steps = 3
let side = -1
while side le 1
  if searched = 0
    break
  end
  alterparam first = $&side
  reset
  let window_low = low
  let window_high = high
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
    else
      let low = $middle
    end
    let step = step + 1
  end
  if searched = 0
    break
  end
  if side < 0
    if abs(low - window_low) lt 1u
      echo "Error: threshold after a negative decision below the search range"
    end
    let after_negative = (low + high)/2
    let cell = high - low
    let low = low - 2*cell
    let high = high + cell
    let steps = 2
  else
    if abs(low - window_low) lt 1u
      echo "Error: threshold after a positive decision outside the search range"
    end
    if abs(high - window_high) lt 1u
      echo "Error: threshold after a positive decision outside the search range"
    end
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
