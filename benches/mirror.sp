rigmac mirror: the core's 1 : 2 mirror at N = 16, its ratio error and its time constant
.include lib/supplies.sp

* The core is driven at SL by an ideal current in place of the cells, so the clamp passes it to the
* mirror; X is held at VCMP through a 0 V probe. The ratio is taken between 0 and 16 units, which
* leaves out the standing units and the DAC's fixed ones.
XBIAS iref vclamp vbn vcp vbp vkp vdd 0 rigmac_bias
XCORE sl vclamp x vbn vcp vbp b0 b1 b2 b3 b4 vg vg ff vdd 0 rigmac_core
ISL sl 0 dc 80u ac 1
VX x 0 0.25
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
VB4 b4 0 0

.control
op
let ifull = i(vx)
set ifull = "$&ifull"
alter ISL dc = 0
op
let iempty = i(vx)
* i(vx) is the current into the probe's + node: the mirror's output flows out of it
let ratio_err = (($ifull - iempty) / (2 * 80e-6) - 1) * 100
echo "ratio_err_pct = $&ratio_err"
alter ISL dc = 80u
ac dec 50 1meg 100g
let gain = mag(i(vx))
let g3 = gain[0] / sqrt(2)
meas ac f3db when gain = g3 fall = 1
let tau = 1e9 / (2 * pi * f3db)
echo "tau_ns = $&tau"
.endc
.end
