rigmac loop: Tian probe between the booster output and the clamp gate, N = 0 and 16
.include ../ip/rigmac_array.sp
.include lib/supplies.sp
.include lib/array.sp
.include lib/weights_one.sp
.include lib/count.sp
.include lib/code_zero.sp

.param nact=0

* BLOCKS
* The core's booster output and pass gates are separate ports, so the probe breaks the loop between them.
XBIAS iref vclamp vbn vcp vbp vkp vdd 0 rigmac_bias
XCORE sl vclamp x vbn vcp vbp b0 b1 b2 b3 b4 vgo vg vdd 0 rigmac_core
cw_sl sl 0 20f
VX x 0 0.25

* PROBE
VPROBE vg vgo dc 0 ac 1
IPROBE 0 vg dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
foreach count 0 16
  alterparam nact = $count
  reset
  alter VPROBE ac = 1
  alter IPROBE ac = 0
  ac dec 40 10k 10G
  let vx1 = v(vg)
  let ix1 = i(vprobe)
  set run1 = $curplot
  alter VPROBE ac = 0
  alter IPROBE ac = 1
  ac dec 40 10k 10G
  let vx2 = v(vg)
  let ix2 = i(vprobe)
  let vx1 = {$run1}.vx1
  let ix1 = {$run1}.ix1
  set file = loop{$count}.txt
  wrdata $file vx1 ix1 vx2 ix2
end
.endc
.end
