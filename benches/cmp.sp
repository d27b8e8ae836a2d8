rigmac_cmp bench: +-0.5 LSB decisions in both orders, decision delay, power, X bounds

.param tp=2.0833n edge=50p ts=8n np=12 iu=5u
.param tstop={ts+2*np*tp+0.5n}
.csparam tp={tp}
.csparam ts={ts}
.csparam np={np}
.csparam tstop={tstop}
.csparam vddc={vdd}

* SUPPLIES
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
* VDDC feeds the block alone, for its power
VCM vcm_src 0 0.25
RCM vcm_src vcmp 1k

* CLOCKS THROUGH KIT BUFFERS
* A cycle: RSTX high in its first half; B cycle: LATCH high in its first half
VRS rstx_in 0 PWL(0 0 {ts} 0 {ts+edge} {vdd} {ts+tp/2} {vdd} {ts+tp/2+edge} 0 {ts+2*tp} 0) r={ts}
VLA latch_in 0 PWL(0 0 {ts+tp} 0 {ts+tp+edge} {vdd} {ts+1.5*tp} {vdd} {ts+1.5*tp+edge} 0 {ts+3*tp} 0)
+ r={ts+tp}
XBRS rstx rstx_in vdd 0 sg13g2_buf_1
XBLA latch latch_in vdd 0 sg13g2_buf_1

* TEST CURRENT INTO X
* pat in units of 5 uA: +-50 for 3 ns each to show the bounds, then +-1 per A/B pair
VPAT pat 0 PWL(0 0 1n 0 1.05n 50 4.05n 50 4.1n -50 7.1n -50 7.15n 0 {ts+0*tp} 0 {ts+0*tp+edge} 1
+ {ts+2*tp} 1 {ts+2*tp+edge} -1 {ts+4*tp} -1 {ts+4*tp+edge} -1 {ts+6*tp} -1 {ts+6*tp+edge} 1
+ {ts+8*tp} 1 {ts+8*tp+edge} 1 {ts+10*tp} 1 {ts+10*tp+edge} -1 {ts+12*tp} -1 {ts+12*tp+edge} 1
+ {ts+14*tp} 1 {ts+14*tp+edge} -1 {ts+16*tp} -1 {ts+16*tp+edge} 1 {ts+18*tp} 1 {ts+18*tp+edge} 1
+ {ts+20*tp} 1 {ts+20*tp+edge} -1 {ts+22*tp} -1 {ts+22*tp+edge} -1)
GX 0 x pat 0 {iu}

* LOADS
* Mirror and DAC load on X, 200 fF, as a MIM cap like XR's matching cap, so that corners move both alike.
XCX x 0 cap_cmim w=11.5u l=11.5u
XBCM cmp_out cmp vdd 0 sg13g2_buf_1

XDUT x xr vcmp rstx latch cmp vddc 0 rigmac_cmp
.nodeset v(cmp)=0

.control
set num_threads=1
option method=gear reltol=1e-4
save v(x) v(xr) v(cmp) v(latch) v(rstx) v(pat) i(vddc) v(vcmp)
tran 2p $&tstop 0 10p
* DECISIONS AND DELAY
* CMP read a quarter cycle after LATCH falls. Delay to the last crossing of CMP in the B cycle, with CMP
* forced opposite before it and to the expected level after it, so a pair that keeps CMP adds no delay.
let vh = vddc/2
let nerr = 0
let tdw = 0
let k = 0
while k < np
  let ta = ts + 2*k*tp
  let tb = ta + tp
  let tr = tb + 0.75*tp
  meas tran cr find v(cmp) at=$&tr
  meas tran pr find v(pat) at=$&tr
  let want = pr gt 0
  let got = cr gt vh
  if want ne got
    let nerr = nerr + 1
  end
  meas tran tl when v(latch)=$&vh rise=1 td=$&tb
  let c = v(cmp)*(time ge tb)*(time lt tb+tp) + vddc*(1-want)*(time lt tb) + vddc*want*(time ge tb+tp)
  meas tran tv when c=$&vh cross=last
  let d = tv - tl
  if d gt tdw
    let tdw = d
  end
  let k = k + 1
end
* BOUNDS AND POWER
meas tran xmin min v(x) from=1n to=7.5n
meas tran xmax max v(x) from=1n to=7.5n
let tp0 = ts + 2*tp
let tp1 = ts + 2*np*tp
meas tran iavg avg i(vddc) from=$&tp0 to=$&tp1
let pw = -iavg*vddc*1e6
let tdps = tdw*1e12
echo "errors = $&nerr"
echo "t_decide_ps = $&tdps"
echo "power_uw = $&pw"
echo "x_min_v = $&xmin"
echo "x_max_v = $&xmax"
.endc
.end
