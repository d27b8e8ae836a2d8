rigmac power at 40 MS/s and N = 16, SAR logic as kit-cell transistors
* Typed out by benches/column.py; edit that script, not this file.
.include ../ip/rigmac_column.sp
.include ../build/synth/rigmac_sar.sp

* SUPPLIES
* The column and the logic with its clock buffer have supplies of their own; the bench's drivers
* sit on a third.
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VDDB vddb 0 {vdd}
IREF vddb iref 5u
RIREF vddb iref 10Meg
VCL vcl_src 0 0.25
RCL vcl_src vclamp 1k
VCM vcm_src 0 0.25
RCM vcm_src vcmp 1k

* COLUMN
XCOL act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl blb
+ iref vclamp vcmp b0 b1 b2 b3 b4 rstx latch cmp clk_in clk vdd vddl 0 rigmac_column

* SAR LOGIC
XSAR clk rst_n cmp b0 b1 b2 b3 b4 rstx latch code0 code1 code2 code3 code4 done vddl 0 rigmac_sar_gates

* CLOCK AND RESET
VCLK clk_pwl 0 pwl(0 0 0.975000n 0 1.025000n {vdd} 3.058333n {vdd} 3.108333n 0 5.141667n 0) r=0.975000n
VRST rst_pwl 0 pwl(0 0 6n 0 6.05n {vdd})
RCLK clk_pwl clk_in 100
RRST rst_pwl rst_in 100
XRSTBUF rst_n rst_in vddb 0 sg13g2_buf_1
XDONE done_l done vddb 0 sg13g2_buf_1
XCODE0 code0_l code0 vddb 0 sg13g2_buf_1
XCODE1 code1_l code1 vddb 0 sg13g2_buf_1
XCODE2 code2_l code2 vddb 0 sg13g2_buf_1
XCODE3 code3_l code3 vddb 0 sg13g2_buf_1
XCODE4 code4_l code4 vddb 0 sg13g2_buf_1

* ALL ROWS ACTIVE, ONES HELD IN EVERY CELL
XIA0 act0 0 vddb 0 sg13g2_inv_4
XIA1 act1 0 vddb 0 sg13g2_inv_4
XIA2 act2 0 vddb 0 sg13g2_inv_4
XIA3 act3 0 vddb 0 sg13g2_inv_4
XIA4 act4 0 vddb 0 sg13g2_inv_4
XIA5 act5 0 vddb 0 sg13g2_inv_4
XIA6 act6 0 vddb 0 sg13g2_inv_4
XIA7 act7 0 vddb 0 sg13g2_inv_4
XIA8 act8 0 vddb 0 sg13g2_inv_4
XIA9 act9 0 vddb 0 sg13g2_inv_4
XIA10 act10 0 vddb 0 sg13g2_inv_4
XIA11 act11 0 vddb 0 sg13g2_inv_4
XIA12 act12 0 vddb 0 sg13g2_inv_4
XIA13 act13 0 vddb 0 sg13g2_inv_4
XIA14 act14 0 vddb 0 sg13g2_inv_4
XIA15 act15 0 vddb 0 sg13g2_inv_4
XIWL wl_off vddb vddb 0 sg13g2_inv_1
XIW0 wl0 wl_off vddb 0 sg13g2_inv_1
XIW1 wl1 wl_off vddb 0 sg13g2_inv_1
XIW2 wl2 wl_off vddb 0 sg13g2_inv_1
XIW3 wl3 wl_off vddb 0 sg13g2_inv_1
XIW4 wl4 wl_off vddb 0 sg13g2_inv_1
XIW5 wl5 wl_off vddb 0 sg13g2_inv_1
XIW6 wl6 wl_off vddb 0 sg13g2_inv_1
XIW7 wl7 wl_off vddb 0 sg13g2_inv_1
XIW8 wl8 wl_off vddb 0 sg13g2_inv_1
XIW9 wl9 wl_off vddb 0 sg13g2_inv_1
XIW10 wl10 wl_off vddb 0 sg13g2_inv_1
XIW11 wl11 wl_off vddb 0 sg13g2_inv_1
XIW12 wl12 wl_off vddb 0 sg13g2_inv_1
XIW13 wl13 wl_off vddb 0 sg13g2_inv_1
XIW14 wl14 wl_off vddb 0 sg13g2_inv_1
XIW15 wl15 wl_off vddb 0 sg13g2_inv_1
XIBL bl 0 vddb 0 sg13g2_inv_16
XIBLB blb bl vddb 0 sg13g2_inv_16

* The comparator's two SR latches start in their reset state, as in the column benches.
.ic v(xcol.xcmp.eval)=0 v(xcol.xcmp.evalb)=0.9 v(cmp)=0 v(xcol.xcmp.cmpb)=0.9

* KLU, as in the column decks
.option klu

.control
set wr_singlescale
set wr_vecnames
save vdd vddl vdd#branch vddl#branch done code0 code1 code2 code3 code4
tran 0.1n 146.833n
let idd = i(vdd)
let idd_logic = i(vddl)
let vdd_logic = v(vddl)
wrdata power.txt idd vdd idd_logic vdd_logic
wrdata column.txt done code0 code1 code2 code3 code4
.endc
.end
