* held-clock noise estimate of the comparator, shared by the converter and front-end decks

.csparam supply={vdd}

vsupply supply_source 0 {vdd}
rsupply supply_source vdd 1
vground vss 0 0

* noiseless bench resistors: the sampled kT/C of the top plates is budgeted apart from the comparator
vcommon common 0 {vcm}
vdifference inputp inputn dc 1m ac 1
rbiasp inputp common 1k noisy=0
rbiasn inputn common 1k noisy=0
rtopp inputp topp 10 noisy=0
rtopn inputn topn 10 noisy=0

* switch inputs follow the top plates, so the referral holds whatever state the operating point leaves the switches in
rinputp inputp vinp 50 noisy=0
rinputn inputn vinn 50 noisy=0
vsample sample_level 0 0
rsample sample_level sample_input 50
xsample sample sample_input vdd vss sg13g2_buf_1

vreference reference_source 0 {vref}
rreference reference_source vref 10

* no clock buffer here: its gain would make the held operating point ill-conditioned
vclock clock_source 0 dc 0 pulse(0 {vdd} 2n 1n 1n 30.25n 62.5n)
rclock clock_source compclk 50

xfrontend vinp vinn topp topn sample compclk compp compn vdd vss frontend

xlatchp decision compp decision_b vdd vss sg13g2_nor2_1
xlatchn decision_b compn decision vdd vss sg13g2_nor2_1

.control
set num_threads=1

* integration time: clock edge to the latch leaving reset, with 1 mV at the input
tran 20p 14n
let latch_low = (v(xfrontend.xcomparator.latch_p) + v(xfrontend.xcomparator.latch_n) - abs(v(xfrontend.xcomparator.latch_p) - v(xfrontend.xcomparator.latch_n)))/2
let first_mean = (v(xfrontend.xcomparator.first_p) + v(xfrontend.xcomparator.first_n))/2
meas tran clock_rise when v(compclk)='supply/2' rise=1
meas tran latch_trip when latch_low='supply/2' fall=1
meas tran trip_v find first_mean at=latch_trip
let integration_ns = (latch_trip - clock_rise)*1e9
let bandwidth = 1/(2*(latch_trip - clock_rise))
set bandwidth = $&bandwidth
set integration_ns = $&integration_ns
set trip_v = $&trip_v

* hold the clock where the first stage sits at the trip level, tail and reset both conducting
alter vdifference dc = 0
let low = 0
let high = supply
let step = 0
while step < 32
  let middle = (low + high)/2
  alter vclock dc = middle
  op
  let first_now = v(xfrontend.xcomparator.first_p)
  set first_now = $&first_now
  destroy
  setplot tran1
  if $first_now > $trip_v
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
op
let held_error = abs(v(xfrontend.xcomparator.first_p) - $trip_v)
if held_error > 0.05
  echo "Error: the held clock level misses the first-stage trip level"
end

ac lin 1 1k 1k
let stage1_gain = mag(v(xfrontend.xcomparator.first_p) - v(xfrontend.xcomparator.first_n))

* a pair out of saturation or a clock level off the trip point shows as a gain near zero
* and would refer the load noise to the input, so the estimate is void below a gain of 2
if stage1_gain < 2
  echo "Error: first-stage gain below the floor of 2"
end
set stage1_gain = $&stage1_gain

* the devices are silent in transient, so the figure is an estimate from .noise at the held point,
* from 1 kHz, below which drift acts as offset, to the noise bandwidth of the integration
noise v(xfrontend.xcomparator.first_p, xfrontend.xcomparator.first_n) vdifference dec 20 1k $bandwidth
let noise_uv = inoise_total*1e6
let integration_ns = $integration_ns
let trip_v = $trip_v
let stage1_gain = $stage1_gain
print integration_ns trip_v stage1_gain noise_uv
.endc
