rigmac mismatch: input-referred error at threshold 16.5 (N = 16, code 16), one sample
.include ../ip/rigmac_array.sp
.include lib/supplies.sp
.include lib/array.sp
.include lib/weights_one.sp
.include lib/count.sp

.param nact=16 code=16 itest=0
* Net current at X for an exact count, in A: 2 (N + 3) units from the mirror, 2b + 7 into the DAC
.param ideal={5u*(2*(nact+3) - (2*code+7))}
.csparam ideal={ideal}

* COLUMN AT N = NACT, B = CODE
XBIAS iref vclamp vbn vcp vbp vkp vdd 0 rigmac_bias
XCORE sl vclamp xcore vbn vcp vbp b0 b1 b2 b3 b4 vg vg ff vdd 0 rigmac_core
VCORE xcore x 0
XCMP x xr vcmp rstx latch cmp vdd 0 rigmac_cmp
XCMPBUF cmp_l cmp vdd 0 sg13g2_buf_1
cw_sl sl 0 20f
cw_x x 0 5f
cw_xr xr 0 10f
VCM vcm_src 0 0.25
RCM vcm_src vcmp 1k

* DAC CODE THROUGH THE COLUMN'S BIT DRIVERS
VB0 bin0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
VB1 bin1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VB2 bin2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
VB3 bin3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
VB4 bin4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
XIB0 b0 bin0 vdd 0 sg13g2_buf_1
XIB1 b1 bin1 vdd 0 sg13g2_buf_1
XIB2 b2 bin2 vdd 0 sg13g2_buf_2
XIB3 b3 bin3 vdd 0 sg13g2_buf_2
XIB4 b4 bin4 vdd 0 sg13g2_buf_4

* ONE A CYCLE AND ONE B CYCLE AT 480 MHz
* RSTX high until 1.04 ns, X integrates until LATCH rises at 2.08 ns. CMP starts at 0 and is read at
* 4.1 ns, a cycle after LATCH rises, where the logic captures it: an input too small to be decided by
* then reads 0, as in the column. Left to the operating point, the SR latch rests between its states.
VR rin 0 pwl(0 {vdd} 1.017n {vdd} 1.067n 0)
VL lin 0 pwl(0 0 2.058n 0 2.108n {vdd} 3.100n {vdd} 3.150n 0)
XDR rstx rin vdd 0 sg13g2_buf_2
XDL latch lin vdd 0 sg13g2_buf_2

* TEST CURRENT INTO X
ITEST 0 x {itest}
.ic v(cmp)=0

.control
* The test current is changed with alter, so the circuit is never reloaded. The direct Newton
* attempt of each operating point failed at tt and cost a third of it, so gmin stepping starts at once.
option noopiter

* NET CURRENT AT X
* The core's own current, X held at VCMP through the reset switch, with the test current that
* cancels the ideal net current, so that X sits where it integrates. The bounds' leakage on X and XR
* is left to the comparator's share, where it cancels but for the difference of C_X and C_XR.
setplot const
let probe = -ideal
alter itest = $&probe
op
let inet_op = i(vcore)
set inet = "$&inet_op"

* FLIP POINT OF THE WHOLE PATH
* The test current at which CMP turns to 1. The first decision is taken where the test current
* cancels the core's own net current, then a second 1.25 uA to the side it points to, the step doubled
* on each miss, five tries out to 38.75 uA (about 4 LSB). The bracket is then halved down to
* 0.04 uA (0.004 LSB). The steps are kept in the constants plot, which every run can see. Only the
* last 0.1 ns is saved.
setplot const
let centre = 0 - $inet
let probe = centre
alter itest = $&probe
tran 10p 4.1n 4n 50p
meas tran decided find v(cmp) at=4.1n
set decided = "$&decided"
setplot const
let state_centre = $decided gt 0.6
let direction = 1 - 2*state_centre
let width = 1.25e-6
let near = centre
let far = centre + direction*width
let tries = 0
let found = 0
while found eq 0
  let probe = far
  alter itest = $&probe
  tran 10p 4.1n 4n 50p
  meas tran decided find v(cmp) at=4.1n
  set decided = "$&decided"
  setplot const
  let tries = tries + 1
  if ($decided gt 0.6) ne state_centre
    let found = 1
  else
    if tries ge 5
      echo "error: no flip within 4 LSB of the core's own net current"
      quit 1
    end
    let near = far
    let far = far + direction*width
    let width = 2*width
  end
end
let lo = near
let hi = far
if direction lt 0
  let lo = far
  let hi = near
end
while hi - lo gt 0.05e-6
  let probe = (lo + hi) / 2
  alter itest = $&probe
  tran 10p 4.1n 4n 50p
  meas tran decided find v(cmp) at=4.1n
  set decided = "$&decided"
  setplot const
  if $decided gt 0.6
    let hi = probe
  else
    let lo = probe
  end
end
let flip = (lo + hi) / 2
let vos_i = 0 - $inet - flip
echo "inet = $inet" > mismatch.txt
echo "vos_i = $&vos_i" >> mismatch.txt
echo "ideal = $&ideal" >> mismatch.txt
.endc
.end
