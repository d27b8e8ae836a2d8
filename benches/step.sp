rigmac step: summed current at X and SL after 0-to-16 and 16-to-0 activation steps, DAC code held at zero
.include ../ip/rigmac_array.sp
.include lib/supplies.sp
.include lib/array.sp
.include lib/weights_one.sp
.include lib/code_zero.sp

XBIAS iref vclamp vbn vcp vbp vkp vdd 0 rigmac_bias
XCORE sl vclamp x vbn vcp vbp b0 b1 b2 b3 b4 vg vg vdd 0 rigmac_core
cw_sl sl 0 20f

* X HELD AT VCMP THROUGH A 0 V PROBE
VX x 0 0.25

* ACTIVATION STEPS
* All rows switch together at 5 ns with 50 ps edges; before and after are the inputs' levels (1 is
* high, the row idle). The operating points with before = after give the levels that each step must
* settle to.
.param before=1 after=0 tstep=5n
VA0 ain0 0 pwl(0 {before * vdd} {tstep} {before * vdd} {tstep + 50p} {after * vdd})
VA1 ain1 0 pwl(0 {before * vdd} {tstep} {before * vdd} {tstep + 50p} {after * vdd})
VA2 ain2 0 pwl(0 {before * vdd} {tstep} {before * vdd} {tstep + 50p} {after * vdd})
VA3 ain3 0 pwl(0 {before * vdd} {tstep} {before * vdd} {tstep + 50p} {after * vdd})
VA4 ain4 0 pwl(0 {before * vdd} {tstep} {before * vdd} {tstep + 50p} {after * vdd})
VA5 ain5 0 pwl(0 {before * vdd} {tstep} {before * vdd} {tstep + 50p} {after * vdd})
VA6 ain6 0 pwl(0 {before * vdd} {tstep} {before * vdd} {tstep + 50p} {after * vdd})
VA7 ain7 0 pwl(0 {before * vdd} {tstep} {before * vdd} {tstep + 50p} {after * vdd})
VA8 ain8 0 pwl(0 {before * vdd} {tstep} {before * vdd} {tstep + 50p} {after * vdd})
VA9 ain9 0 pwl(0 {before * vdd} {tstep} {before * vdd} {tstep + 50p} {after * vdd})
VA10 ain10 0 pwl(0 {before * vdd} {tstep} {before * vdd} {tstep + 50p} {after * vdd})
VA11 ain11 0 pwl(0 {before * vdd} {tstep} {before * vdd} {tstep + 50p} {after * vdd})
VA12 ain12 0 pwl(0 {before * vdd} {tstep} {before * vdd} {tstep + 50p} {after * vdd})
VA13 ain13 0 pwl(0 {before * vdd} {tstep} {before * vdd} {tstep + 50p} {after * vdd})
VA14 ain14 0 pwl(0 {before * vdd} {tstep} {before * vdd} {tstep + 50p} {after * vdd})
VA15 ain15 0 pwl(0 {before * vdd} {tstep} {before * vdd} {tstep + 50p} {after * vdd})

.control
set wr_singlescale
set wr_vecnames
alterparam before = 0
alterparam after = 0
reset
op
let ifull = i(vx)
set ifull = "$&ifull"
alterparam before = 1
alterparam after = 1
reset
op
let iempty = i(vx)
set iempty = "$&iempty"

* 0 TO 16
alterparam before = 1
alterparam after = 0
reset
tran 20p 45n
let ierr = i(vx) - $ifull
let vsl = v(sl)
let vg = v(vg)
let mi = v(xcore.mi)
wrdata step.txt ierr vsl vg mi

* 16 TO 0
alterparam before = 0
alterparam after = 1
reset
tran 20p 45n
let ierr = i(vx) - $iempty
let vsl = v(sl)
let vg = v(vg)
let mi = v(xcore.mi)
wrdata step_down.txt ierr vsl vg mi
.endc
.end
