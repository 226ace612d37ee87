@TITLE@ at the @CORNER@ corner
.include @HEADER@
.include @NETLISTS@/bootswitch.spice
.include @NETLISTS@/cdac.spice
.include @NETLISTS@/dacdriver.spice

* supply ramps up in hold, so the latches start from power-up rather than from an operating point
vsupply supply 0 pwl(0 0 @RAMP@ {vdd})
rsupply supply vdd 1
vreference reference 0 {vref}
rreference reference vref 10
xdecouple vref 0 cap_cmim w=57.7e-6 l=57.7e-6 m=4

@CIRCUIT@

.options method=gear reltol=1e-4
.control
set num_threads=1
save @SAVE@
tran @STEP@ @STOP@ 0 @MAXSTEP@
@MEASURE@
quit
.endc
.end
