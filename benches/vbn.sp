rigmac vbn: VBN's step and the error at X when DAC groups switch, N = 16, X held at VCMP
.include ../ip/rigmac_array.sp
.include lib/supplies.sp
.include lib/array.sp
.include lib/weights_one.sp

* BLOCKS
XBIAS iref vclamp vbn vcp vbp vkp vdd 0 rigmac_bias
XCORE sl vclamp x vbn vcp vbp b0 b1 b2 b3 b4 vg vg vdd 0 rigmac_core

* X HELD AT VCMP THROUGH A 0 V PROBE
VX x 0 0.25

* ALL ROWS ACTIVE, CODE STEPPING AS IN A CONVERSION
VN nact 0 16
BA0 ain0 0 V = 0
BA1 ain1 0 V = 0
BA2 ain2 0 V = 0
BA3 ain3 0 V = 0
BA4 ain4 0 V = 0
BA5 ain5 0 V = 0
BA6 ain6 0 V = 0
BA7 ain7 0 V = 0
BA8 ain8 0 V = 0
BA9 ain9 0 V = 0
BA10 ain10 0 V = 0
BA11 ain11 0 V = 0
BA12 ain12 0 V = 0
BA13 ain13 0 V = 0
BA14 ain14 0 V = 0
BA15 ain15 0 V = 0
.param hold=-1
VB bcode 0 pwl(0 0 5n 0 5.05n 15 15n 15 15.05n 23 25n 23 25.05n 19 35n 19 35.05n 17 45n 17 45.05n 16 55n 16 55.05n 0)
VH bhold 0 {hold}
BCODE bsel 0 V = v(bhold) < 0 ? v(bcode) : v(bhold)
BB0 bin0 0 V = floor(v(bsel) / 1 + 0.01) - 2 * floor(v(bsel) / 2 + 0.01) > 0.5 ? {vdd} : 0
XIB0 b0 bin0 vdd 0 sg13g2_buf_4
BB1 bin1 0 V = floor(v(bsel) / 2 + 0.01) - 2 * floor(v(bsel) / 4 + 0.01) > 0.5 ? {vdd} : 0
XIB1 b1 bin1 vdd 0 sg13g2_buf_4
BB2 bin2 0 V = floor(v(bsel) / 4 + 0.01) - 2 * floor(v(bsel) / 8 + 0.01) > 0.5 ? {vdd} : 0
XIB2 b2 bin2 vdd 0 sg13g2_buf_4
BB3 bin3 0 V = floor(v(bsel) / 8 + 0.01) - 2 * floor(v(bsel) / 16 + 0.01) > 0.5 ? {vdd} : 0
XIB3 b3 bin3 vdd 0 sg13g2_buf_4
BB4 bin4 0 V = floor(v(bsel) / 16 + 0.01) - 2 * floor(v(bsel) / 32 + 0.01) > 0.5 ? {vdd} : 0
XIB4 b4 bin4 vdd 0 sg13g2_buf_4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* STATIC CURRENT AT X FOR EACH CODE
alterparam hold = 15
reset
op
let ix = i(vx)
set ix15 = "$&ix"
alterparam hold = 23
reset
op
let ix = i(vx)
set ix23 = "$&ix"
alterparam hold = 19
reset
op
let ix = i(vx)
set ix19 = "$&ix"
alterparam hold = 17
reset
op
let ix = i(vx)
set ix17 = "$&ix"
alterparam hold = 16
reset
op
let ix = i(vx)
set ix16 = "$&ix"

* CODE STEPS
* Each change is read as an A cycle reads it: VBN's move from just before the change to the end of the
* integration, and the mean error of the current at X over the integration (1.04 to 2.08 ns after).
alterparam hold = -1
reset
tran 10p 65n
let worst_step = 0
let worst_err = 0
meas tran vbefore find v(vbn) at=4.9n
meas tran vafter find v(vbn) at=7.08n
meas tran imean avg i(vx) from=6.04n to=7.08n
let worst_step = max(worst_step, abs(vafter - vbefore) * 1e3)
let worst_err = max(worst_err, abs(imean - $ix15) / 10e-6)
meas tran vbefore find v(vbn) at=14.9n
meas tran vafter find v(vbn) at=17.08n
meas tran imean avg i(vx) from=16.04n to=17.08n
let worst_step = max(worst_step, abs(vafter - vbefore) * 1e3)
let worst_err = max(worst_err, abs(imean - $ix23) / 10e-6)
meas tran vbefore find v(vbn) at=24.9n
meas tran vafter find v(vbn) at=27.08n
meas tran imean avg i(vx) from=26.04n to=27.08n
let worst_step = max(worst_step, abs(vafter - vbefore) * 1e3)
let worst_err = max(worst_err, abs(imean - $ix19) / 10e-6)
meas tran vbefore find v(vbn) at=34.9n
meas tran vafter find v(vbn) at=37.08n
meas tran imean avg i(vx) from=36.04n to=37.08n
let worst_step = max(worst_step, abs(vafter - vbefore) * 1e3)
let worst_err = max(worst_err, abs(imean - $ix17) / 10e-6)
meas tran vbefore find v(vbn) at=44.9n
meas tran vafter find v(vbn) at=47.08n
meas tran imean avg i(vx) from=46.04n to=47.08n
let worst_step = max(worst_step, abs(vafter - vbefore) * 1e3)
let worst_err = max(worst_err, abs(imean - $ix16) / 10e-6)
echo "vbn_step_mv = $&worst_step"
echo "x_err_lsb = $&worst_err"
.endc
.end
