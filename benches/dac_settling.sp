dac settling, one c11 step and one conversion on both sides
* hand run from the repository after make netlists corners:
*   SPICE_USERINIT_DIR=build/spice ngspice -b benches/dac_settling.sp build/corners/slow.spice

.include build/netlist/cdac.spice
.include build/netlist/dacdriver.spice

* supplies
Vdd vsupply 0 {vdd}
Rdd vsupply vddd 1
Vss vss 0 0
Vref vref_bench 0 {vref}
Rref vref_bench vref 10
XCdec1 vref vss cap_cmim w=57.7u l=57.7u m=1
XCdec2 vref vss cap_cmim w=57.7u l=57.7u m=1
XCdec3 vref vss cap_cmim w=57.7u l=57.7u m=1
XCdec4 vref vss cap_cmim w=57.7u l=57.7u m=1

* track until 250 ns and again after the conversion
Vsample asample 0 pwl(0 {vdd} 250n {vdd} 250.2n 0 1187.5n 0 1187.7n {vdd})
Xbsample sample asample vddd vss sg13g2_buf_1
Xisample sample_b sample vddd vss sg13g2_inv_1
Vcm cm_bench 0 0.5
Rcm cm_bench cm 50

* front-end load, a transmission gate and 36 fF of wiring and comparator input on each top plate
XMtp topp sample cm vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMtpb topp sample_b cm vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xwtp topp vss cparasitic c=36f
XMtn topn sample cm vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMtnb topn sample_b cm vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xwtn topn vss cparasitic c=36f

* arrays and drivers
Xdacp topp botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 cdac
Xdacn topn botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 cdac
Xdrvp swp10 swp9 swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0
+ botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 vref vss dacdriver
Xdrvn swn10 swn9 swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0
+ botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 vref vss dacdriver

* bottom-plate wiring and plate area to substrate, as estimated for the core
Xwbp10 botp10 vss cparasitic c=40f
Xwbp9 botp9 vss cparasitic c=24f
Xwbp8 botp8 vss cparasitic c=15f
Xwbp7 botp7 vss cparasitic c=10f
Xwbp6 botp6 vss cparasitic c=8f
Xwbn10 botn10 vss cparasitic c=40f
Xwbn9 botn9 vss cparasitic c=24f
Xwbn8 botn8 vss cparasitic c=15f
Xwbn7 botn7 vss cparasitic c=10f
Xwbn6 botn6 vss cparasitic c=8f

* switch-line inverters, as in the core, driven by active-low lines
Xip10 swp10 ap10 vddd vss sg13g2_inv_1
Xip9 swp9 ap9 vddd vss sg13g2_inv_1
Xip8 swp8 ap8 vddd vss sg13g2_inv_1
Xip7 swp7 ap7 vddd vss sg13g2_inv_1
Xip6 swp6 ap6 vddd vss sg13g2_inv_1
Xip5 swp5 ap5 vddd vss sg13g2_inv_1
Xip4 swp4 ap4 vddd vss sg13g2_inv_1
Xip3 swp3 ap3 vddd vss sg13g2_inv_1
Xip2 swp2 ap2 vddd vss sg13g2_inv_1
Xip1 swp1 ap1 vddd vss sg13g2_inv_1
Xip0 swp0 ap0 vddd vss sg13g2_inv_1
Xin10 swn10 an10 vddd vss sg13g2_inv_1
Xin9 swn9 an9 vddd vss sg13g2_inv_1
Xin8 swn8 an8 vddd vss sg13g2_inv_1
Xin7 swn7 an7 vddd vss sg13g2_inv_1
Xin6 swn6 an6 vddd vss sg13g2_inv_1
Xin5 swn5 an5 vddd vss sg13g2_inv_1
Xin4 swn4 an4 vddd vss sg13g2_inv_1
Xin3 swn3 an3 vddd vss sg13g2_inv_1
Xin2 swn2 an2 vddd vss sg13g2_inv_1
Xin1 swn1 an1 vddd vss sg13g2_inv_1
Xin0 swn0 an0 vddd vss sg13g2_inv_1

* decisions of a small positive input with design weights
* c11 gets 250 ns to settle fully, the rest follow at the 62.5 ns bit period
Vsp10 ap10 0 pwl(0 {vdd} 281.25n {vdd} 281.45n 0 1187.5n 0 1187.7n {vdd})
Vsp9 ap9 0 {vdd}
Vsp8 ap8 0 {vdd}
Vsp7 ap7 0 {vdd}
Vsp6 ap6 0 {vdd}
Vsp5 ap5 0 pwl(0 {vdd} 781.25n {vdd} 781.45n 0 1187.5n 0 1187.7n {vdd})
Vsp4 ap4 0 pwl(0 {vdd} 843.75n {vdd} 843.95n 0 1187.5n 0 1187.7n {vdd})
Vsp3 ap3 0 {vdd}
Vsp2 ap2 0 pwl(0 {vdd} 968.75n {vdd} 968.95n 0 1187.5n 0 1187.7n {vdd})
Vsp1 ap1 0 pwl(0 {vdd} 1031.25n {vdd} 1031.45n 0 1187.5n 0 1187.7n {vdd})
Vsp0 ap0 0 {vdd}
Vsn10 an10 0 {vdd}
Vsn9 an9 0 pwl(0 {vdd} 531.25n {vdd} 531.45n 0 1187.5n 0 1187.7n {vdd})
Vsn8 an8 0 pwl(0 {vdd} 593.75n {vdd} 593.95n 0 1187.5n 0 1187.7n {vdd})
Vsn7 an7 0 pwl(0 {vdd} 656.25n {vdd} 656.45n 0 1187.5n 0 1187.7n {vdd})
Vsn6 an6 0 pwl(0 {vdd} 718.75n {vdd} 718.95n 0 1187.5n 0 1187.7n {vdd})
Vsn5 an5 0 {vdd}
Vsn4 an4 0 {vdd}
Vsn3 an3 0 pwl(0 {vdd} 906.25n {vdd} 906.45n 0 1187.5n 0 1187.7n {vdd})
Vsn2 an2 0 {vdd}
Vsn1 an1 0 {vdd}
Vsn0 an0 0 pwl(0 {vdd} 1093.75n {vdd} 1093.95n 0 1187.5n 0 1187.7n {vdd})

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(topp) v(topn) v(swp10) v(botp10) v(ap10) v(vref) v(vddd) i(Vref)
tran 0.1n 1500n

* levels before the conversion
meas tran vddd_level avg v(vddd) from=240n to=250n
meas tran vref_level avg v(vref) from=240n to=250n
meas tran top_start avg v(topp) from=270n to=280n

* settled values just before the next switch
let diff = v(topp) - v(topn)
meas tran top_final avg v(topp) from=515n to=525n
meas tran diff_final avg diff from=515n to=525n
let step = top_start - top_final
* a quarter of the 1.88 mV LSB at the fast corner, the smallest LSB
let tolerance = 0.25 * 1.88e-3

* time constant from the last 10 mV to the last 1 mV of the error
let error = abs(v(topp) - top_final)
meas tran t10 when error=10e-3 cross=last from=281.25n to=525n
meas tran t1 when error=1e-3 cross=last from=281.25n to=525n
let tau = (t1 - t10) / ln(10)

* settling from the inverter input edge, which stands for the comparator clock edge
meas tran t_settle when error=tolerance cross=last from=281.25n to=525n
let settle = t_settle - 281.25e-9
let diff_error = abs(diff - diff_final)
meas tran t_diff when diff_error=tolerance cross=last from=281.25n to=525n
let diff_settle = t_diff - 281.25e-9

* every later step against its value just before the next switch
compose falls values 531.25e-9 593.75e-9 656.25e-9 718.75e-9 781.25e-9 843.75e-9 906.25e-9 968.75e-9 1031.25e-9 1093.75e-9
let worst_step_error = 0
let index = 0
while index < 10
  unlet diff_rising diff_settled step_error
  let rising = falls[index] + 31.25e-9
  let settled = falls[index] + 61e-9
  meas tran diff_rising find diff at=$&rising
  meas tran diff_settled find diff at=$&settled
  let step_error = abs(diff_rising - diff_settled)
  if step_error > worst_step_error
    let worst_step_error = step_error
  end
  let index = index + 1
end

* driver delay from its input to its output, both at mid-swing
meas tran driver_delay trig v(swp10) val=0.5*vddd_level rise=1 targ v(botp10) val=0.5*vref_level fall=1
meas tran inverter_delay trig v(ap10) val=0.5*vddd_level fall=1 targ v(swp10) val=0.5*vddd_level rise=1
meas tran vref_dip min v(vref) from=281n to=300n

* reference charge over one conversion and the reset that follows
meas tran q_vref integ i(Vref) from=250n to=1450n
* power at 1 MS/s
let vref_uw = -q_vref * vref_level * 1e12

let tau_ns = tau * 1e9
let settle_ns = settle * 1e9
let diff_settle_ns = diff_settle * 1e9
let worst_step_error_mv = worst_step_error * 1e3
let driver_delay_ns = driver_delay * 1e9
let vref_charge_pc = -q_vref * 1e12
echo "step_v = $&step"
echo "tau_ns = $&tau_ns"
echo "settle_ns = $&settle_ns"
echo "diff_settle_ns = $&diff_settle_ns"
echo "worst_step_error_mv = $&worst_step_error_mv"
echo "driver_delay_ns = $&driver_delay_ns"
echo "vref_charge_pc = $&vref_charge_pc"
echo "vref_power_uw = $&vref_uw"
.endc
.end
