rigmac noise: output current noise at X, N = 16 and code 16 (threshold 16.5)
.include ../ip/rigmac_array.sp
.include lib/supplies.sp
.include lib/array.sp
.include lib/weights_one.sp
.include lib/count.sp

.param nact=16

XBIAS iref vclamp vbn vcp vbp vkp vdd 0 rigmac_bias
XCORE sl vclamp x vbn vcp vbp b0 b1 b2 b3 b4 vg vg vdd 0 rigmac_core
cw_sl sl 0 20f
XIB0 b0 0 vdd 0 sg13g2_buf_1
XIB1 b1 0 vdd 0 sg13g2_buf_1
XIB2 b2 0 vdd 0 sg13g2_buf_2
XIB3 b3 0 vdd 0 sg13g2_buf_2
XIB4 b4 vdd vdd 0 sg13g2_buf_4

* X HELD AT VCMP, ITS CURRENT READ AS A VOLTAGE
VX x 0 0.25
HX inoise_node 0 VX 1

* NOISE INPUT
* .noise needs an input source; only the output spectrum is used, so it drives a lone resistor.
VNIN nin 0 dc 0 ac 1
RNIN nin 0 1k

.control
set wr_singlescale
set wr_vecnames
noise v(inoise_node) VNIN dec 20 1k 20G
setplot noise1
let inoise = onoise_spectrum
wrdata noise.txt inoise
.endc
.end
