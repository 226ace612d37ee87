* bench environment of the whole converter
* every converter bench includes this file and adds its own inputs and the sequencer model line

.param ripple=0 ripple_freq=5.3meg ripple_delay=0

* supply, reference and inputs come up together from zero in 20 ns, before reset is released.
* every converter deck starts its transient with uic, from the unpowered circuit with every node
* at zero, because the operating point can stall at the slow corner on the switches' floating
* latches and isolated wells, even with every source at zero
vpower power 0 pwl(0 0 20n 1)

* supply through 1 ohm, analog and logic branches apart
* a negative ripple_delay continues the square wave of an earlier start, for runs split in time
vsupply supply ripple_wave pwl(0 0 20n {vdd})
vripple ripple_wave 0 dc 0 pulse({-ripple/2} {ripple/2} {ripple_delay} 1n 1n {0.5/ripple_freq-1n} {1/ripple_freq})
rsupply supply supply_pin 1
vdda supply_pin vdda 0
vddd supply_pin vddd 0

* reference behind 10 ohm into the on-chip decoupling
vref reference 0 pwl(0 0 20n {vref})
rref reference vref 10

* 16 MHz clock from 50 ohm, reset released before the first conversion
vclk clock_source 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
rclk clock_source clk 50
vrst reset_source 0 pwl(0 0 40n 0 41n {vdd})
rrst reset_source rst_n 50

* time points every 0.5 ns through the power-up: with uic the first steps are long, and a
* comparator testbench with the same power-up stopped 12 ns into the ramp at an isolbox junction
vpowerup powerup_grid 0 pwl(
+ 0 0 0.5n 1m 1n 0 1.5n 1m 2n 0 2.5n 1m 3n 0 3.5n 1m 4n 0 4.5n 1m 5n 0 5.5n 1m 6n 0 6.5n 1m
+ 7n 0 7.5n 1m 8n 0 8.5n 1m 9n 0 9.5n 1m 10n 0 10.5n 1m 11n 0 11.5n 1m 12n 0 12.5n 1m 13n 0
+ 13.5n 1m 14n 0 14.5n 1m 15n 0 15.5n 1m 16n 0 16.5n 1m 17n 0 17.5n 1m 18n 0 18.5n 1m 19n 0
+ 19.5n 1m 20n 0 20.5n 1m 21n 0 21.5n 1m 22n 0 22.5n 1m 23n 0 23.5n 1m 24n 0 24.5n 1m 25n 0
+ )
rpowerup powerup_grid 0 1meg

* time points every 100 ps from 0.5 to 3.5 ns into every clock cycle, where the comparator's
* regeneration starts: without them ngspice's Newton iterates can run away there into an isolbox
* junction of a switch and stop the run (the note on the forced points at regeneration)
vregeneration regeneration_grid 0 pwl(
+ 0 0 0.5n 0 0.6n 1m 0.7n 0 0.8n 1m 0.9n 0 1.0n 1m 1.1n 0 1.2n 1m 1.3n 0 1.4n 1m 1.5n 0
+ 1.6n 1m 1.7n 0 1.8n 1m 1.9n 0 2.0n 1m 2.1n 0 2.2n 1m 2.3n 0 2.4n 1m 2.5n 0 2.6n 1m 2.7n 0
+ 2.8n 1m 2.9n 0 3.0n 1m 3.1n 0 3.2n 1m 3.3n 0 3.4n 1m 3.5n 0 3.6n 0 62.5n 0
+ ) r=0
rregeneration regeneration_grid 0 1meg

* input sources behind 50 ohm
binp input_p_powered 0 v = v(input_p)*v(power)
binn input_n_powered 0 v = v(input_n)*v(power)
rinp input_p_powered vinp 50
rinn input_n_powered vinn 50

xcore vinp vinn vref clk rst_n clk_logic rst_logic_n sample compclk
+ swpb10 swpb9 swpb8 swpb7 swpb6 swpb5 swpb4 swpb3 swpb2 swpb1 swpb0
+ swnb10 swnb9 swnb8 swnb7 swnb6 swnb5 swnb4 swnb3 swnb2 swnb1 swnb0
+ compp compn vdda vddd 0 ikabin_core

* logic boundary
abridge_in [clk_logic rst_logic_n compp compn] [clk_d rst_d compp_d compn_d] to_logic
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)

asequencer [clk_d rst_d compp_d compn_d]
+ [sample_d compclk_d swpb10_d swpb9_d swpb8_d swpb7_d swpb6_d swpb5_d swpb4_d swpb3_d swpb2_d swpb1_d swpb0_d
+ swnb10_d swnb9_d swnb8_d swnb7_d swnb6_d swnb5_d swnb4_d swnb3_d swnb2_d swnb1_d swnb0_d] sequencer

abridge_out [sample_d compclk_d swpb10_d swpb9_d swpb8_d swpb7_d swpb6_d swpb5_d swpb4_d swpb3_d swpb2_d swpb1_d swpb0_d
+ swnb10_d swnb9_d swnb8_d swnb7_d swnb6_d swnb5_d swnb4_d swnb3_d swnb2_d swnb1_d swnb0_d]
+ [sample compclk swpb10 swpb9 swpb8 swpb7 swpb6 swpb5 swpb4 swpb3 swpb2 swpb1 swpb0
+ swnb10 swnb9 swnb8 swnb7 swnb6 swnb5 swnb4 swnb3 swnb2 swnb1 swnb0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
