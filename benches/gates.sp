rigmac column at 40 MS/s with the SAR logic as kit-cell transistors
* Typed out by benches/column.py; edit that script, not this file.
.include ../ip/rigmac_column.sp
.include ../build/synth/rigmac_sar.sp

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
IREF vdd iref 5u
RIREF vdd iref 10Meg
VCL vcl_src 0 0.25
RCL vcl_src vclamp 1k
VCM vcm_src 0 0.25
RCM vcm_src vcmp 1k

* COLUMN
XCOL act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl blb
+ iref vclamp vcmp b0 b1 b2 b3 b4 rstx latch cmp clk_in clk vdd vdd 0 rigmac_column

* SAR LOGIC
XSAR clk rst_n cmp b0 b1 b2 b3 b4 rstx latch code0_l code1_l code2_l code3_l code4_l done_l vdd 0
+ rigmac_sar_gates

* CLOCK AND RESET
VCLK clk_pwl 0 pwl(0 0 0.975000n 0 1.025000n {vdd} 3.058333n {vdd} 3.108333n 0 5.141667n 0) r=0.975000n
VRST rst_pwl 0 pwl(0 0 6n 0 6.05n {vdd})
RCLK clk_pwl clk_in 100
RRST rst_pwl rst_in 100
XRSTBUF rst_n rst_in vdd 0 sg13g2_buf_1
XDONE done done_l vdd 0 sg13g2_buf_1
XCODE0 code0 code0_l vdd 0 sg13g2_buf_1
XCODE1 code1 code1_l vdd 0 sg13g2_buf_1
XCODE2 code2 code2_l vdd 0 sg13g2_buf_1
XCODE3 code3 code3_l vdd 0 sg13g2_buf_1
XCODE4 code4 code4_l vdd 0 sg13g2_buf_1

* ROW DRIVERS
* Rows 0 to N - 1 active, changing at the clock edge that starts a conversion.
VA0 ain0 0 pwl(0 {vdd} 38.5000n {vdd} 38.5500n 0)
XIA0 act0 ain0 vdd 0 sg13g2_inv_4
VA1 ain1 0 pwl(0 {vdd} 38.5000n {vdd} 38.5500n 0 113.5000n 0 113.5500n {vdd})
XIA1 act1 ain1 vdd 0 sg13g2_inv_4
VA2 ain2 0 pwl(0 {vdd} 38.5000n {vdd} 38.5500n 0 113.5000n 0 113.5500n {vdd})
XIA2 act2 ain2 vdd 0 sg13g2_inv_4
VA3 ain3 0 pwl(0 {vdd} 38.5000n {vdd} 38.5500n 0 113.5000n 0 113.5500n {vdd})
XIA3 act3 ain3 vdd 0 sg13g2_inv_4
VA4 ain4 0 pwl(0 {vdd} 38.5000n {vdd} 38.5500n 0 113.5000n 0 113.5500n {vdd})
XIA4 act4 ain4 vdd 0 sg13g2_inv_4
VA5 ain5 0 pwl(0 {vdd} 38.5000n {vdd} 38.5500n 0 113.5000n 0 113.5500n {vdd})
XIA5 act5 ain5 vdd 0 sg13g2_inv_4
VA6 ain6 0 pwl(0 {vdd} 38.5000n {vdd} 38.5500n 0 113.5000n 0 113.5500n {vdd})
XIA6 act6 ain6 vdd 0 sg13g2_inv_4
VA7 ain7 0 pwl(0 {vdd} 38.5000n {vdd} 38.5500n 0 113.5000n 0 113.5500n {vdd})
XIA7 act7 ain7 vdd 0 sg13g2_inv_4
VA8 ain8 0 pwl(0 {vdd} 38.5000n {vdd} 38.5500n 0 113.5000n 0 113.5500n {vdd})
XIA8 act8 ain8 vdd 0 sg13g2_inv_4
VA9 ain9 0 pwl(0 {vdd} 38.5000n {vdd} 38.5500n 0 113.5000n 0 113.5500n {vdd})
XIA9 act9 ain9 vdd 0 sg13g2_inv_4
VA10 ain10 0 pwl(0 {vdd} 38.5000n {vdd} 38.5500n 0 113.5000n 0 113.5500n {vdd})
XIA10 act10 ain10 vdd 0 sg13g2_inv_4
VA11 ain11 0 pwl(0 {vdd} 38.5000n {vdd} 38.5500n 0 113.5000n 0 113.5500n {vdd})
XIA11 act11 ain11 vdd 0 sg13g2_inv_4
VA12 ain12 0 pwl(0 {vdd} 38.5000n {vdd} 38.5500n 0 113.5000n 0 113.5500n {vdd})
XIA12 act12 ain12 vdd 0 sg13g2_inv_4
VA13 ain13 0 pwl(0 {vdd} 38.5000n {vdd} 38.5500n 0 113.5000n 0 113.5500n {vdd})
XIA13 act13 ain13 vdd 0 sg13g2_inv_4
VA14 ain14 0 pwl(0 {vdd} 38.5000n {vdd} 38.5500n 0 113.5000n 0 113.5500n {vdd})
XIA14 act14 ain14 vdd 0 sg13g2_inv_4
VA15 ain15 0 pwl(0 {vdd} 38.5000n {vdd} 38.5500n 0 63.5000n 0 63.5500n {vdd} 88.5000n {vdd} 88.5500n 0 113.5000n 0 113.5500n {vdd})
XIA15 act15 ain15 vdd 0 sg13g2_inv_4

* WORD LINES OFF, BIT LINES HIGH
XIW0 wl0 vdd vdd 0 sg13g2_inv_1
XIW1 wl1 vdd vdd 0 sg13g2_inv_1
XIW2 wl2 vdd vdd 0 sg13g2_inv_1
XIW3 wl3 vdd vdd 0 sg13g2_inv_1
XIW4 wl4 vdd vdd 0 sg13g2_inv_1
XIW5 wl5 vdd vdd 0 sg13g2_inv_1
XIW6 wl6 vdd vdd 0 sg13g2_inv_1
XIW7 wl7 vdd vdd 0 sg13g2_inv_1
XIW8 wl8 vdd vdd 0 sg13g2_inv_1
XIW9 wl9 vdd vdd 0 sg13g2_inv_1
XIW10 wl10 vdd vdd 0 sg13g2_inv_1
XIW11 wl11 vdd vdd 0 sg13g2_inv_1
XIW12 wl12 vdd vdd 0 sg13g2_inv_1
XIW13 wl13 vdd vdd 0 sg13g2_inv_1
XIW14 wl14 vdd vdd 0 sg13g2_inv_1
XIW15 wl15 vdd vdd 0 sg13g2_inv_1
XIBL bl 0 vdd 0 sg13g2_inv_2
XIBLB blb 0 vdd 0 sg13g2_inv_2

* START
* Cells and the comparator's latches start from a defined state, not the solver's balance point.
.ic v(xcol.xarray.xc0.q)=0.9 v(xcol.xarray.xc0.qb)=0
.ic v(xcol.xarray.xc1.q)=0.9 v(xcol.xarray.xc1.qb)=0
.ic v(xcol.xarray.xc2.q)=0.9 v(xcol.xarray.xc2.qb)=0
.ic v(xcol.xarray.xc3.q)=0.9 v(xcol.xarray.xc3.qb)=0
.ic v(xcol.xarray.xc4.q)=0.9 v(xcol.xarray.xc4.qb)=0
.ic v(xcol.xarray.xc5.q)=0.9 v(xcol.xarray.xc5.qb)=0
.ic v(xcol.xarray.xc6.q)=0.9 v(xcol.xarray.xc6.qb)=0
.ic v(xcol.xarray.xc7.q)=0.9 v(xcol.xarray.xc7.qb)=0
.ic v(xcol.xarray.xc8.q)=0.9 v(xcol.xarray.xc8.qb)=0
.ic v(xcol.xarray.xc9.q)=0.9 v(xcol.xarray.xc9.qb)=0
.ic v(xcol.xarray.xc10.q)=0.9 v(xcol.xarray.xc10.qb)=0
.ic v(xcol.xarray.xc11.q)=0.9 v(xcol.xarray.xc11.qb)=0
.ic v(xcol.xarray.xc12.q)=0.9 v(xcol.xarray.xc12.qb)=0
.ic v(xcol.xarray.xc13.q)=0.9 v(xcol.xarray.xc13.qb)=0
.ic v(xcol.xarray.xc14.q)=0.9 v(xcol.xarray.xc14.qb)=0
.ic v(xcol.xarray.xc15.q)=0.9 v(xcol.xarray.xc15.qb)=0
.ic v(xcol.xcmp.eval)=0 v(xcol.xcmp.evalb)=0.9 v(cmp)=0 v(xcol.xcmp.cmpb)=0.9

* reltol 1e-4: at 1e-3 the solver crossed each decision in 50 to 100 ps steps, as long as the
* decision itself, and the latch resolved on a step's error (design notes, the solver's step).
* KLU: with the default sparse solver the factorisation took 20 times as long at ss_cold, on the
* same steps (design notes, the column decks' solver).
.option reltol=1e-4 klu

.control
set wr_singlescale
set wr_vecnames
save done code0 code1 code2 code3 code4 clk cmp xcol.x xcol.xr xcol.sl xcol.vbn xcol.rstx xcol.b0 xcol.b1 xcol.b2 xcol.b3 xcol.b4
tran 0.1n 144.750n
let x = v(xcol.x)
let xr = v(xcol.xr)
let sl = v(xcol.sl)
let vbn = v(xcol.vbn)
let rstx = v(xcol.rstx)
let b0 = v(xcol.b0)
let b1 = v(xcol.b1)
let b2 = v(xcol.b2)
let b3 = v(xcol.b3)
let b4 = v(xcol.b4)
wrdata gates.txt done code0 code1 code2 code3 code4 clk cmp x xr sl vbn rstx b0 b1 b2 b3 b4
.endc
.end
