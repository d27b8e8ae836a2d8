rigmac_cmp bench: held gates 15 to 40 mV apart, kit-cell RSTX and LATCH, VCMP 0.19 to 0.25 V
.include ../ip/rigmac_reset.sp

.param tq=4.1667n edge=50p ts=4n iu=4u
.param tp={tq/2} nt=24 nl=8
.param tstop={ts+(nt+1)*tq+0.5n}
.csparam tp={tp}
.csparam tq={tq}
.csparam ts={ts}
.csparam nt={nt}
.csparam nl={nl}
.csparam tstop={tstop}
.csparam vddc={vdd}

* SUPPLIES
* VDDC feeds the block alone, for its power
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}

* VCMP IN THREE LEVELS
* Each level starts with an unjudged test, so that VCMP's 2 pF has settled behind its 1 kOhm.
VCM vcm_src 0 PWL(0 0.25 {ts+nl*tq} 0.25 {ts+nl*tq+edge} 0.22 {ts+2*nl*tq} 0.22 {ts+2*nl*tq+edge} 0.19)
RCM vcm_src vcmp 1k

* CLOCK
* 240 MHz, one test a cycle as the SAR runs them: reset in the high half, decision in the low half.
* The clock enters through the column's buf_1 and reaches RSTX and LATCH through the SAR's own cells:
* the test clock gate held open, and LATCH as the NOR of the clock and the SAR's not-testing flag.
VCLK clk_pwl 0 PWL(0 0 {ts} 0 {ts+edge} {vdd} {ts+tp} {vdd} {ts+tp+edge} 0 {ts+tq} 0) r={ts}
RCLK clk_pwl clk_in 100
XCLK clk clk_in vdd 0 sg13g2_buf_1
VRB rb_pwl 0 PWL(0 0 1n 0 1.05n {vdd})
RRB rb_pwl rb_in 100
XRB rb rb_in vdd 0 sg13g2_buf_1
XGATE rstx_l clk vdd vdd 0 sg13g2_lgcp_1
XNL latch_l clk 0 vdd 0 sg13g2_nor2_1

* RSTX clocks the trial register's six flip-flops, one of which is the capture below.
XLR1 lr1 rstx_l 0 rb vdd 0 sg13g2_dfrbpq_1
XLR2 lr2 rstx_l 0 rb vdd 0 sg13g2_dfrbpq_1
XLR3 lr3 rstx_l 0 rb vdd 0 sg13g2_dfrbpq_1
XLR4 lr4 rstx_l 0 rb vdd 0 sg13g2_dfrbpq_1
XLR5 lr5 rstx_l 0 rb vdd 0 sg13g2_dfrbpq_1

* COLUMN'S RESET SHAPER, DRIVERS AND WIRES
XRS rstx_l rstx vdd 0 rigmac_reset
XDL latch latch_l vdd 0 sg13g2_buf_2
cw_rstx rstx 0 5f
cw_latch latch 0 5f
cw_cmp cmp 0 5f
cw_x x 0 5f
cw_xr xr 0 10f

* LOADS
* X carries about 0.6 pF with the comparator's own, as the core gives at b = 16 and ff_hot.
XCX x 0 cap_cmim w=18.9u l=18.9u

* CMP INTO THE SAR'S GATES
* The decision is captured on the logic's RSTX rise, as the trial register takes it.
XCAP decided rstx_l cmp rb vdd 0 sg13g2_dfrbpq_1
XLC1 lc1 vdd cmp vdd 0 sg13g2_nand2b_1
XLC2 lc2 cmp vdd vdd vdd 0 sg13g2_and3_1
XLC3 lc3 cmp vdd vdd 0 sg13g2_and2_1
XLC4 lc4 0 cmp vdd 0 sg13g2_nor2b_1

* TEST CURRENT INTO X
* pat in units of 4 uA, set during each reset. One level's eight tests: an unjudged first, then both
* signs after each sign. pat is 0 until the first reset, so that X starts from VCMP.
VPAT pat 0 PWL(0 0 {0.6n} 0 {0.6n+edge} 3 {1*tq+0.6n} 3 {1*tq+0.6n+edge} -4
+ {2*tq+0.6n} -4 {2*tq+0.6n+edge} -3 {3*tq+0.6n} -3 {3*tq+0.6n+edge} 5 {4*tq+0.6n} 5 {4*tq+0.6n+edge} 3
+ {5*tq+0.6n} 3 {5*tq+0.6n+edge} -5 {6*tq+0.6n} -5 {6*tq+0.6n+edge} -4 {7*tq+0.6n} -4
+ {7*tq+0.6n+edge} 3 {8*tq+0.6n} 3) r={0.6n} td={ts}
GX 0 x pat 0 {iu}

XDUT x xr vcmp rstx latch cmp vddc 0 rigmac_cmp
.ic v(x)=0.25 v(xr)=0.25 v(xdut.eval)=0 v(xdut.evalb)=1 v(cmp)=0 v(xdut.cmpb)=1 v(decided)=0

.control
set num_threads=1
option method=gear reltol=1e-4
save v(x) v(xr) v(cmp) v(latch) v(rstx) v(pat) v(decided) v(xdut.g1) v(xdut.g2)
+ v(xdut.n1) v(xdut.n2) v(xdut.q1) v(xdut.q2)
tran 2p $&tstop 0 10p

* DECISIONS
* Test k's LATCH rises near ts + k tq + tp. Its decision is read from the capture flip-flop a cycle
* after the next RSTX rise, where the trial register would hold it.
let vh = vddc/2
let nerr = 0
let ndone = 0
let tdw = 0
let dgmin = 1
let dgmax = 0
let cmmin = 1
let cmmax = 0
let qsmin = 2
let prev = 0
let nm = (v(xdut.n1) + v(xdut.n2))/2
let qs = v(xdut.q1) - v(xdut.q2)
let k = 0
while k < nt
  let t0 = ts + k*tq + 0.5*tp
  meas tran tl when v(latch)=$&vh rise=1 td=$&t0
  meas tran g1 find v(xdut.g1) at=$&tl
  meas tran g2 find v(xdut.g2) at=$&tl
  meas tran pr find v(pat) at=$&tl
  let tr = tl + tq
  meas tran cr find v(decided) at=$&tr
  let want = pr gt 0
  let got = cr gt vh
  let dg = abs(g1 - g2)
  let cm = (g1 + g2)/2
  if k - nl*floor(k/nl) ne 0
    let ndone = ndone + 1
    if want ne got
      let nerr = nerr + 1
    end
    if dg lt dgmin
      let dgmin = dg
    end
    if dg gt dgmax
      let dgmax = dg
    end
    if cm lt cmmin
      let cmmin = cm
    end
    if cm gt cmmax
      let cmmax = cm
    end
* HANDOVER
* The latch's split, signed by the expected decision, when the mean of its sources falls through 0.25 V.
    meas tran tn when nm=0.25 fall=1 td=$&tl
    meas tran qn find qs at=$&tn
    let split = qn*(2*want - 1)
    if split lt qsmin
      let qsmin = split
    end
* DELAY
* To the last crossing of CMP in the cycle after LATCH, where it changes; a test that keeps CMP adds none.
    if want ne prev
      let te = tl + tp
      let c = v(cmp)*(time ge tl)*(time lt te) + vddc*(1-want)*(time lt tl) + vddc*want*(time ge te)
      meas tran tv when c=$&vh cross=last
      let d = tv - tl
      if d gt tdw
        let tdw = d
      end
    end
  end
  let prev = want
  let k = k + 1
end

let tdps = tdw*1e12
let dgminmv = dgmin*1e3
let dgmaxmv = dgmax*1e3
echo "errors = $&nerr"
echo "decisions = $&ndone"
echo "t_decide_ps = $&tdps"
let qsminmv = qsmin*1e3
echo "q_split_mv = $&qsminmv"
echo "dg_min_mv = $&dgminmv"
echo "dg_max_mv = $&dgmaxmv"
echo "cm_min_v = $&cmmin"
echo "cm_max_v = $&cmmax"
.endc
.end
