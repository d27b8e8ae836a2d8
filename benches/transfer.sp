rigmac transfer: summed current and SL against the count, X held at VCMP
.include ../ip/rigmac_array.sp
.include lib/supplies.sp
.include lib/array.sp
.include lib/weights_one.sp

* BLOCKS
XBIAS iref vclamp vbn vcp vbp vkp vdd 0 rigmac_bias
XCORE sl vclamp x vbn vcp vbp b0 b1 b2 b3 b4 vg vg vdd 0 rigmac_core

* X HELD AT VCMP THROUGH A 0 V PROBE
* The probe reads the mirror current less the seven always-on DAC units, which the control adds back.
VX x 0 0.25

* COUNT AND CODE
* Stimulus sources whose value is the count and the DAC code; kit cells drive the analog gates.
VN nact 0 0
VB bcode 0 0
BA0 ain0 0 V = v(nact) > 0.5 ? 0 : {vdd}
BA1 ain1 0 V = v(nact) > 1.5 ? 0 : {vdd}
BA2 ain2 0 V = v(nact) > 2.5 ? 0 : {vdd}
BA3 ain3 0 V = v(nact) > 3.5 ? 0 : {vdd}
BA4 ain4 0 V = v(nact) > 4.5 ? 0 : {vdd}
BA5 ain5 0 V = v(nact) > 5.5 ? 0 : {vdd}
BA6 ain6 0 V = v(nact) > 6.5 ? 0 : {vdd}
BA7 ain7 0 V = v(nact) > 7.5 ? 0 : {vdd}
BA8 ain8 0 V = v(nact) > 8.5 ? 0 : {vdd}
BA9 ain9 0 V = v(nact) > 9.5 ? 0 : {vdd}
BA10 ain10 0 V = v(nact) > 10.5 ? 0 : {vdd}
BA11 ain11 0 V = v(nact) > 11.5 ? 0 : {vdd}
BA12 ain12 0 V = v(nact) > 12.5 ? 0 : {vdd}
BA13 ain13 0 V = v(nact) > 13.5 ? 0 : {vdd}
BA14 ain14 0 V = v(nact) > 14.5 ? 0 : {vdd}
BA15 ain15 0 V = v(nact) > 15.5 ? 0 : {vdd}
BB0 bin0 0 V = floor(v(bcode) / 1 + 0.01) - 2 * floor(v(bcode) / 2 + 0.01) > 0.5 ? {vdd} : 0
XIB0 b0 bin0 vdd 0 sg13g2_buf_4
BB1 bin1 0 V = floor(v(bcode) / 2 + 0.01) - 2 * floor(v(bcode) / 4 + 0.01) > 0.5 ? {vdd} : 0
XIB1 b1 bin1 vdd 0 sg13g2_buf_4
BB2 bin2 0 V = floor(v(bcode) / 4 + 0.01) - 2 * floor(v(bcode) / 8 + 0.01) > 0.5 ? {vdd} : 0
XIB2 b2 bin2 vdd 0 sg13g2_buf_4
BB3 bin3 0 V = floor(v(bcode) / 8 + 0.01) - 2 * floor(v(bcode) / 16 + 0.01) > 0.5 ? {vdd} : 0
XIB3 b3 bin3 vdd 0 sg13g2_buf_4
BB4 bin4 0 V = floor(v(bcode) / 16 + 0.01) - 2 * floor(v(bcode) / 32 + 0.01) > 0.5 ? {vdd} : 0
XIB4 b4 bin4 vdd 0 sg13g2_buf_4

.control
set num_threads=1
* DAC unit from codes 0 and 31 at N = 0
dc VB 0 31 31
let iunit_dac = (i(vx)[0] - i(vx)[1]) / 62
set iunit_dac = "$&iunit_dac"
alter VB dc = 0
dc VN 0 16 1
let n = v(nact)
let isum = i(vx) + 7 * $iunit_dac
let vsl = v(sl)
let unit = n * 0 + 2 * $iunit_dac
set wr_singlescale
set wr_vecnames
wrdata transfer.txt n isum vsl unit

.endc
.end
