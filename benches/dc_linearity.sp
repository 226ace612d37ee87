dc_linearity
* six dc inputs over +-90% of full scale, one conversion each, design weights
* a lead-in conversion at the first level comes first, because the conversion right after a
* power-up with sample high is taken before the boot capacitors have charged

.include ../spice/ikabin_core.spice
.include converter.spice
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cosim.vvp"] delay=0.3n

* differential levels in volts, each applied early in its tracking phase
.param vcm=0.5
.param level0=-0.9 level1=-0.54 level2=-0.18 level3=0.18 level4=0.54 level5=0.9
.csparam level0={level0} level1={level1} level2={level2} level3={level3} level4={level4} level5={level5}
vinp input_p 0 pwl(0 {vcm+level0/2} 2.005u {vcm+level0/2} 2.006u {vcm+level1/2} 3.005u {vcm+level1/2}
+ 3.006u {vcm+level2/2} 4.005u {vcm+level2/2} 4.006u {vcm+level3/2} 5.005u {vcm+level3/2}
+ 5.006u {vcm+level4/2} 6.005u {vcm+level4/2} 6.006u {vcm+level5/2})
vinn input_n 0 pwl(0 {vcm-level0/2} 2.005u {vcm-level0/2} 2.006u {vcm-level1/2} 3.005u {vcm-level1/2}
+ 3.006u {vcm-level2/2} 4.005u {vcm-level2/2} 4.006u {vcm-level3/2} 5.005u {vcm-level3/2}
+ 5.006u {vcm-level4/2} 6.005u {vcm-level4/2} 6.006u {vcm-level5/2})

.save v(vinp) v(vinn)
.control
set num_threads=1
tran 10n 6.99u uic
echo level 0 $&level0
echo level 1 $&level1
echo level 2 $&level2
echo level 3 $&level3
echo level 4 $&level4
echo level 5 $&level5
.endc
.end
