rigmac step: summed current at X after a 0-to-16 activation step, DAC code held at zero
.include ../ip/rigmac_array.sp
.include lib/supplies.sp
.include lib/array.sp
.include lib/weights_one.sp
.include lib/code_zero.sp

XBIAS iref vbn vcp vbp vdd 0 rigmac_bias
XCORE sl vclamp x vbn vcp vbp b0 b1 b2 b3 b4 vg vg vdd 0 rigmac_core
cw_sl sl 0 20f

* X HELD AT VCMP THROUGH A 0 V PROBE
VX x 0 0.25

* ACTIVATION STEP
* All rows rise together at 5 ns with 50 ps edges; with final = 1 the rows are active from the start,
* which gives the operating point that the step must settle to.
.param final=0 tstep=5n
VA0 ain0 0 pwl(0 {final ? 0 : vdd} {tstep} {final ? 0 : vdd} {tstep + 50p} 0)
VA1 ain1 0 pwl(0 {final ? 0 : vdd} {tstep} {final ? 0 : vdd} {tstep + 50p} 0)
VA2 ain2 0 pwl(0 {final ? 0 : vdd} {tstep} {final ? 0 : vdd} {tstep + 50p} 0)
VA3 ain3 0 pwl(0 {final ? 0 : vdd} {tstep} {final ? 0 : vdd} {tstep + 50p} 0)
VA4 ain4 0 pwl(0 {final ? 0 : vdd} {tstep} {final ? 0 : vdd} {tstep + 50p} 0)
VA5 ain5 0 pwl(0 {final ? 0 : vdd} {tstep} {final ? 0 : vdd} {tstep + 50p} 0)
VA6 ain6 0 pwl(0 {final ? 0 : vdd} {tstep} {final ? 0 : vdd} {tstep + 50p} 0)
VA7 ain7 0 pwl(0 {final ? 0 : vdd} {tstep} {final ? 0 : vdd} {tstep + 50p} 0)
VA8 ain8 0 pwl(0 {final ? 0 : vdd} {tstep} {final ? 0 : vdd} {tstep + 50p} 0)
VA9 ain9 0 pwl(0 {final ? 0 : vdd} {tstep} {final ? 0 : vdd} {tstep + 50p} 0)
VA10 ain10 0 pwl(0 {final ? 0 : vdd} {tstep} {final ? 0 : vdd} {tstep + 50p} 0)
VA11 ain11 0 pwl(0 {final ? 0 : vdd} {tstep} {final ? 0 : vdd} {tstep + 50p} 0)
VA12 ain12 0 pwl(0 {final ? 0 : vdd} {tstep} {final ? 0 : vdd} {tstep + 50p} 0)
VA13 ain13 0 pwl(0 {final ? 0 : vdd} {tstep} {final ? 0 : vdd} {tstep + 50p} 0)
VA14 ain14 0 pwl(0 {final ? 0 : vdd} {tstep} {final ? 0 : vdd} {tstep + 50p} 0)
VA15 ain15 0 pwl(0 {final ? 0 : vdd} {tstep} {final ? 0 : vdd} {tstep + 50p} 0)

.control
set wr_singlescale
set wr_vecnames
alterparam final = 1
reset
op
let ifinal = i(vx)
set ifinal = "$&ifinal"
alterparam final = 0
reset
tran 20p 45n
let ierr = i(vx) - $ifinal
wrdata step.txt ierr
.endc
.end
