* bench environment of the comparator decisions
* the switches sample vcm +- sampled/2 once, and the clock runs as in cycles 4 to 6 of a conversion:
* the measured evaluation in cycle 6 follows one on the residue of opposite sign in cycle 5

* residue as a conversion leaves it before a decision near zero: below 0.14 V the late decisions
* follow a step of c1 to c4, of which c4 (6 units, about 5.5 mV) is the largest; near 0.25 V d10
* follows d11, whose residue is the step of c11 (496 units, about 455 mV); at 0.5 V no decision
* comes before d11, and c8 (77 units, about 70 mV) keeps the opposite decision over 50 mV
.param residue_c4={vcm < 0.14 ? 1 : 0}
.param residue_c11={vcm >= 0.14 && vcm < 0.39 ? 1 : 0}
.param residue_c8={vcm >= 0.39 ? 1 : 0}
.param rise_p={first > 0 ? 1 : 0} rise_n={first < 0 ? 1 : 0}

* supply, reference and inputs come up from zero in 20 ns and the runs start with uic, because
* the floating latch of the switch leaves the operating point unsolved in some mismatch samples;
* sample stays low for one more cycle, so the boot capacitors charge in hold first
vpower power 0 pwl(0 0 20n 1)
vsupply supply_source 0 pwl(0 0 20n {vdd})
rsupply supply_source vdd 1
vground vss 0 0

vinputp input_p 0 {vcm+sampled/2}
vinputn input_n 0 {vcm-sampled/2}
binputp input_p_powered 0 v = v(input_p)*v(power)
binputn input_n_powered 0 v = v(input_n)*v(power)
rinputp input_p_powered vinp 50
rinputn input_n_powered vinn 50

* 218.75 ns of tracking from 64 ns, the start of cycle 0, to 282.75 ns, the falling edge of
* cycle 3, as in a conversion; the extracted switch boosts only after about 52 ns at the slow corner
vsample sample_level 0 pulse(0 {vdd} 63.5n 1n 1n 217.75n 1)
rsample sample_level sample_input 50
xsample sample sample_input vdd vss sg13g2_buf_1

* the residue capacitor's bottom plates sample at vss; the one of the side that must win cycle 5
* rises to vref at 345.25 ns, 62.5 ns after sample falls like a conversion's first switching, and
* falls back on the falling edge of cycle 5, as a conversion switches the higher side
vc4p c4p_level 0 pulse({vdd*residue_c4} {vdd*residue_c4*(1-rise_p)} 344.75n 1n 1n 61.5n 1)
rc4p c4p_level c4p_input 50
xc4p c4p c4p_input vdd vss sg13g2_buf_1
vc8p c8p_level 0 pulse({vdd*residue_c8} {vdd*residue_c8*(1-rise_p)} 344.75n 1n 1n 61.5n 1)
rc8p c8p_level c8p_input 50
xc8p c8p c8p_input vdd vss sg13g2_buf_1
vc11p c11p_level 0 pulse({vdd*residue_c11} {vdd*residue_c11*(1-rise_p)} 344.75n 1n 1n 61.5n 1)
rc11p c11p_level c11p_input 50
xc11p c11p c11p_input vdd vss sg13g2_buf_1
vc4n c4n_level 0 pulse({vdd*residue_c4} {vdd*residue_c4*(1-rise_n)} 344.75n 1n 1n 61.5n 1)
rc4n c4n_level c4n_input 50
xc4n c4n c4n_input vdd vss sg13g2_buf_1
vc8n c8n_level 0 pulse({vdd*residue_c8} {vdd*residue_c8*(1-rise_n)} 344.75n 1n 1n 61.5n 1)
rc8n c8n_level c8n_input 50
xc8n c8n c8n_input vdd vss sg13g2_buf_1
vc11n c11n_level 0 pulse({vdd*residue_c11} {vdd*residue_c11*(1-rise_n)} 344.75n 1n 1n 61.5n 1)
rc11n c11n_level c11n_input 50
xc11n c11n c11n_input vdd vss sg13g2_buf_1

* dac halves behind their drivers
vreference reference_source 0 pwl(0 0 20n {vref})
rreference reference_source vref 10
xdriverp c11p vss vss c8p vss vss vss c4p vss vss vss
+ botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 vref vss dacdriver
xdacp topp botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 cdac
xdrivern c11n vss vss c8n vss vss vss c4n vss vss vss
+ botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 vref vss dacdriver
xdacn topn botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 cdac

* high in cycles 5 and 6 only: 376.5 to 407.75 ns and 439 to 470.25 ns
vclock clock_source 0 pulse(0 {vdd} 376n 1n 1n 30.25n 62.5n)
rclock clock_source clock_input 50
xclock compclk clock_input vdd vss sg13g2_buf_1

xfrontend vinp vinn topp topn sample compclk compp compn vdd vss frontend

* time points every 0.5 ns through the power-up: with uic the first steps are long, and a
* comparator_offset run stopped 12 ns into the ramp at an isolbox junction without them
vpowerup powerup_grid 0 pwl(
+ 0 0 0.5n 1m 1n 0 1.5n 1m 2n 0 2.5n 1m 3n 0 3.5n 1m 4n 0 4.5n 1m 5n 0 5.5n 1m 6n 0 6.5n 1m
+ 7n 0 7.5n 1m 8n 0 8.5n 1m 9n 0 9.5n 1m 10n 0 10.5n 1m 11n 0 11.5n 1m 12n 0 12.5n 1m 13n 0
+ 13.5n 1m 14n 0 14.5n 1m 15n 0 15.5n 1m 16n 0 16.5n 1m 17n 0 17.5n 1m 18n 0 18.5n 1m 19n 0
+ 19.5n 1m 20n 0 20.5n 1m 21n 0 21.5n 1m 22n 0 22.5n 1m 23n 0 23.5n 1m 24n 0 24.5n 1m 25n 0
+ )
rpowerup powerup_grid 0 1meg

* time points every 100 ps from 0.5 to 3.5 ns into each evaluation, where the regeneration starts,
* and every 0.5 ns on to 30 ns for a slow one: without them ngspice's Newton iterates can run away
* into an isolbox junction of a switch and stop the run with "Timestep too small" (the note on the
* forced points at regeneration and power-up)
vregeneration regeneration_grid 0 pwl(
+ 0 0 0.5n 0 0.6n 1m 0.7n 0 0.8n 1m 0.9n 0 1.0n 1m 1.1n 0 1.2n 1m 1.3n 0 1.4n 1m 1.5n 0
+ 1.6n 1m 1.7n 0 1.8n 1m 1.9n 0 2.0n 1m 2.1n 0 2.2n 1m 2.3n 0 2.4n 1m 2.5n 0 2.6n 1m 2.7n 0
+ 2.8n 1m 2.9n 0 3.0n 1m 3.1n 0 3.2n 1m 3.3n 0 3.4n 1m 3.5n 0 4n 1m 4.5n 0 5n 1m 5.5n 0
+ 6n 1m 6.5n 0 7n 1m 7.5n 0 8n 1m 8.5n 0 9n 1m 9.5n 0 10n 1m 10.5n 0 11n 1m 11.5n 0 12n 1m
+ 12.5n 0 13n 1m 13.5n 0 14n 1m 14.5n 0 15n 1m 15.5n 0 16n 1m 16.5n 0 17n 1m 17.5n 0 18n 1m
+ 18.5n 0 19n 1m 19.5n 0 20n 1m 20.5n 0 21n 1m 21.5n 0 22n 1m 22.5n 0 23n 1m 23.5n 0 24n 1m
+ 24.5n 0 25n 1m 25.5n 0 26n 1m 26.5n 0 27n 1m 27.5n 0 28n 1m 28.5n 0 29n 1m 29.5n 0 30n 1m
+ 30.5n 0 62.5n 0
+ ) r=0 td=376.5n
rregeneration regeneration_grid 0 1meg

* decision latch
xlatchp decision compp decision_b vdd vss sg13g2_nor2_1
xlatchn decision_b compn decision vdd vss sg13g2_nor2_1
