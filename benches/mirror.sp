rigmac mirror: the 1 : 2 mirror alone at N = 16, its ratio error and its time constant
.include ../ip/rigmac_mirror.sp
.include lib/supplies.sp

* The bias gives VCP as in the column; the mirror's input carries 17 units (N = 16 and the standing
* unit) from an ideal current source, and its output is held at VCMP through a 0 V probe.
XBIAS iref vclamp vbn vcp vbp vkp vdd 0 rigmac_bias
XMIRROR mi x vcp vdd rigmac_mirror
IIN mi 0 dc 85u ac 1
VX x 0 0.25

.control
op
* i(vx) is the current into the probe's + node: the mirror's output flows out of it, so it is positive
let ratio_err = (i(vx) / (2 * 85e-6) - 1) * 100
echo "ratio_err_pct = $&ratio_err"
ac dec 50 1meg 100g
let gain = mag(i(vx))
let g3 = gain[0] / sqrt(2)
meas ac f3db when gain = g3 fall = 1
let tau = 1e9 / (2 * pi * f3db)
echo "tau_ns = $&tau"
.endc
.end
