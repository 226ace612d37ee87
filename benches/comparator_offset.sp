comparator offset by threshold search

* 0 V common mode, where the first-stage gain is lowest
.param level=0 overdrive=0
.csparam supply={vdd}

vsupply supply_source 0 {vdd}
rsupply supply_source vdd 1
vground vss 0 0

* the switches sample the test levels once, then 1 Meg holds the top plates as good as floating
vinputp input_p 0 {level+overdrive/2}
vinputn input_n 0 {level-overdrive/2}
rinputp input_p vinp 50
rinputn input_n vinn 50
rtopp input_p topp 1meg
rtopn input_n topn 1meg
vsample sample_level 0 pulse(0 {vdd} 1n 1n 1n 14n 1)
rsample sample_level sample_input 50
xsample sample sample_input vdd vss sg13g2_buf_1

vreference reference_source 0 {vref}
rreference reference_source vref 10
xdacp topp vref vref vref vref vref vref vref vref vref vref vref cdac
xdacn topn vref vref vref vref vref vref vref vref vref vref vref cdac

vclock clock_source 0 pulse(0 {vdd} 25n 1n 1n 30.25n 62.5n)
rclock clock_source clock_input 50
xclock compclk clock_input vdd vss sg13g2_buf_1

xfrontend vinp vinn topp topn sample compclk compp compn vdd vss frontend

xlatchp decision compp decision_b vdd vss sg13g2_nor2_1
xlatchn decision_b compn decision vdd vss sg13g2_nor2_1

.control
set num_threads=1
save compp compn

* bisection on the differential input from +-40 mV, 10 steps to 0.08 mV
let low = -40m
let high = 40m
let step = 0
while step < 10
  let middle = (low + high)/2
  set middle = $&middle
  alterparam overdrive = $middle
  reset
  tran 0.1n 40n
  meas tran high_p find v(compp) at=40n
  meas tran high_n find v(compn) at=40n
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
if abs(low) ge 39m
  echo "Error: threshold outside the search range"
end
if abs(high) ge 39m
  echo "Error: threshold outside the search range"
end
let offset_mv = (low + high)/2*1e3
print offset_mv
.endc
.end
