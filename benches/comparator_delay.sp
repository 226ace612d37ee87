comparator decision time at 1 mV overdrive

.param overdrive=1m
.csparam supply={vdd}

vsupply supply_source 0 {vdd}
rsupply supply_source vdd 1
vground vss 0 0

* the switches sample the test levels once, then 1 Meg holds the top plates as good as floating
vinputp input_p 0 {vcm+overdrive/2}
vinputn input_n 0 {vcm-overdrive/2}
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

* decision latch
xlatchp decision compp decision_b vdd vss sg13g2_nor2_1
xlatchn decision_b compn decision vdd vss sg13g2_nor2_1

.control
set num_threads=1
save compclk compp compn

* second clock cycle, so the first decision has set up every node
tran 0.1n 115n
meas tran clock_rise when v(compclk)='supply/2' rise=2
meas tran winner_rise when v(compp)='supply/2' rise=1 td=85n
meas tran loser_peak max v(compn) from=85n to=115n
let positive_ns = (winner_rise - clock_rise)*1e9
let positive_wrong = loser_peak - supply/2
set positive_ns = $&positive_ns
set positive_wrong = $&positive_wrong

alterparam overdrive=-1m
reset
tran 0.1n 115n
meas tran clock_rise when v(compclk)='supply/2' rise=2
meas tran winner_rise when v(compn)='supply/2' rise=1 td=85n
meas tran loser_peak max v(compp) from=85n to=115n
let negative_ns = (winner_rise - clock_rise)*1e9
let negative_wrong = loser_peak - supply/2

if $positive_wrong > 0
  echo "Error: compn rose with a positive overdrive"
end
if negative_wrong > 0
  echo "Error: compp rose with a negative overdrive"
end
let positive_ns = $positive_ns
let decision_ns = negative_ns
if positive_ns > negative_ns
  let decision_ns = positive_ns
end
print positive_ns negative_ns decision_ns
.endc
.end
