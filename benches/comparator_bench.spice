* bench environment of the comparator decisions
* the switches sample vcm +- sampled/2 once, then the first evaluation decides against the
* sign of the second: a 77-unit bottom plate of the side that must lose is pulled to vss
* before it and returns to vref on the falling clock edge after it, as a conversion switches

.param step_p={first < 0 ? 1 : 0} step_n={first > 0 ? 1 : 0}

vsupply supply_source 0 {vdd}
rsupply supply_source vdd 1
vground vss 0 0

* 1 G holds the sampled level with under 1 uV of drift in a bench, yet keeps an operating point
vinputp input_p 0 {vcm+sampled/2}
vinputn input_n 0 {vcm-sampled/2}
rinputp input_p vinp 50
rinputn input_n vinn 50
rtopp input_p topp 1g
rtopn input_n topn 1g
* 60 ns of tracking, so the switch has boosted and settled before it opens, as in a conversion
vsample sample_level 0 pulse(0 {vdd} 1n 1n 1n 59n 1)
rsample sample_level sample_input 50
xsample sample sample_input vdd vss sg13g2_buf_1

* dac halves behind their drivers
vstepp stepp_level 0 pulse(0 {vdd*step_p} 63n 1n 1n 38n 1)
rstepp stepp_level stepp_input 50
xstepp stepp stepp_input vdd vss sg13g2_buf_1
vstepn stepn_level 0 pulse(0 {vdd*step_n} 63n 1n 1n 38n 1)
rstepn stepn_level stepn_input 50
xstepn stepn stepn_input vdd vss sg13g2_buf_1
vreference reference_source 0 {vref}
rreference reference_source vref 10
xdriverp vss vss vss stepp vss vss vss vss vss vss vss
+ botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 vref vss dacdriver
xdacp topp botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 cdac
xdrivern vss vss vss stepn vss vss vss vss vss vss vss
+ botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 vref vss dacdriver
xdacn topn botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 cdac

* evaluations at 70 ns and 132.5 ns
vclock clock_source 0 pulse(0 {vdd} 70n 1n 1n 30.25n 62.5n)
rclock clock_source clock_input 50
xclock compclk clock_input vdd vss sg13g2_buf_1

xfrontend vinp vinn topp topn sample compclk compp compn vdd vss frontend

* decision latch
xlatchp decision compp decision_b vdd vss sg13g2_nor2_1
xlatchn decision_b compn decision vdd vss sg13g2_nor2_1
