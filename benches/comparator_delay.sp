comparator decision time at 1 mV overdrive

.param sampled=1m first=-1
.csparam supply={vdd}
.include comparator_bench.spice

.control
set num_threads=1
save compclk compp compn topp topn

* compp must win the second evaluation after compn won the first at about -70 mV;
* a side that has not won by the end of the record counts the whole window
tran 0.1n 160n
meas tran first_p find v(compp) at=95n
meas tran first_n find v(compn) at=95n
meas tran clock_rise when v(compclk)='supply/2' rise=2
meas tran winner_peak max v(compp) from=130n to=160n
meas tran loser_peak max v(compn) from=130n to=160n
let winner_rise = 160n
if winner_peak > supply/2
  meas tran winner_rise when v(compp)='supply/2' rise=1 td=130n
else
  echo "no positive decision by 160 ns: its time is taken as the whole window"
end
let positive_ns = (winner_rise - clock_rise)*1e9
let positive_wrong = loser_peak - supply/2
let positive_first = first_p - supply/2
set positive_ns = $&positive_ns
set positive_wrong = $&positive_wrong
set positive_first = $&positive_first

alterparam sampled=-1m
alterparam first=1
reset
tran 0.1n 160n
meas tran first_p find v(compp) at=95n
meas tran first_n find v(compn) at=95n
meas tran clock_rise when v(compclk)='supply/2' rise=2
meas tran winner_peak max v(compn) from=130n to=160n
meas tran loser_peak max v(compp) from=130n to=160n
let winner_rise = 160n
if winner_peak > supply/2
  meas tran winner_rise when v(compn)='supply/2' rise=1 td=130n
else
  echo "no negative decision by 160 ns: its time is taken as the whole window"
end
let negative_ns = (winner_rise - clock_rise)*1e9
let negative_wrong = loser_peak - supply/2
let negative_first = first_n - supply/2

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
.endc
.end
