conversion
* 32 samples of a -1 dBFS sine at 13/32 of the sample rate, design weights

.include ../spice/ikabin_core.spice
.include converter.spice
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cosim.vvp"] delay=0.3n

* -1 dBFS of the 2.0 Vpp differential full scale
* an ideal 10-bit quantizer gives 61.2 dB on this phase (0.3 rad), near its median of 61.6 dB over all phases
.param vcm=0.5 amplitude={0.5*10**(-1/20)} frequency={13/32*1meg} phase_degrees=17.19
.csparam cycles=13 samples=32
vinp input_p 0 sin({vcm} {amplitude} {frequency} 0 0 {phase_degrees})
vinn input_n 0 sin({vcm} {-amplitude} {frequency} 0 0 {phase_degrees})

.save v(vinp) i(vdda) i(vref)
.control
set num_threads=1
tran 10n 32.2u

* analog blocks and drivers over whole conversions
meas tran supply_amps avg i(vdda) from=1u to=32u
meas tran reference_amps avg i(vref) from=1u to=32u
echo record $&samples $&cycles
.endc
.end
