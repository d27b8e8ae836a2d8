rigmac column at 40 MS/s: pattern written and read back, then the 17 counts
* Typed out by benches/column.py; edit that script, not this file.
.include ../ip/rigmac_column.sp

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
+ iref vclamp vcmp b0_a b1_a b2_a b3_a b4_a rstx_a latch_a cmp clk_in clk vdd vdd 0 rigmac_column

* CLOCK AND RESET
VCLK clk_pwl 0 pwl(0 0 0.975000n 0 1.025000n {vdd} 3.058333n {vdd} 3.108333n 0 5.141667n 0) r=0.975000n
VRST rst_pwl 0 pwl(0 0 6n 0 6.05n {vdd})
RCLK clk_pwl clk_in 100
RRST rst_pwl rst_in 100
XRSTBUF rst_n rst_in vdd 0 sg13g2_buf_1
XCMPBUF cmp_l cmp vdd 0 sg13g2_buf_1

* SAR LOGIC
* din = {CMP, RST_N, CLK}, dout = {DONE, CODE[4:0], LATCH, RSTX, B[4:0]}, MSB first.
AIN [cmp_l rst_n clk] [cmp_d rst_n_d clk_d] to_digital
ASAR [cmp_d rst_n_d clk_d]
+ [done_d code4_d code3_d code2_d code1_d code0_d latch_d rstx_d b4_d b3_d b2_d b1_d b0_d] sar_logic
AOUT [done_d code4_d code3_d code2_d code1_d code0_d latch_d rstx_d b4_d b3_d b2_d b1_d b0_d]
+ [done_a code4_a code3_a code2_a code1_a code0_a latch_a0 rstx_a0 b4_a0 b3_a0 b2_a0 b1_a0 b0_a0] to_analog
XDONE done done_a vdd 0 sg13g2_buf_1
* LOGIC DELAYS
* The bridges switch 10 ps after the clock; these cells give each output the kit-cell logic's delay.
XDRSTX rstx_a rstx_a0 vdd vdd 0 sg13g2_lgcp_1
XDLATCH latch_a latch_a0 vdd 0 sg13g2_buf_1
XDB0G b0_g b0_a0 vdd vdd 0 sg13g2_lgcp_1
XDB0D b0_q b0_g vdd 0 sg13g2_dlygate4sd1_1
XDB0Q b0_a b0_q vdd 0 sg13g2_buf_1
XDB1G b1_g b1_a0 vdd vdd 0 sg13g2_lgcp_1
XDB1D b1_q b1_g vdd 0 sg13g2_dlygate4sd1_1
XDB1Q b1_a b1_q vdd 0 sg13g2_buf_1
XDB2G b2_g b2_a0 vdd vdd 0 sg13g2_lgcp_1
XDB2D b2_q b2_g vdd 0 sg13g2_dlygate4sd1_1
XDB2Q b2_a b2_q vdd 0 sg13g2_buf_1
XDB3G b3_g b3_a0 vdd vdd 0 sg13g2_lgcp_1
XDB3D b3_q b3_g vdd 0 sg13g2_dlygate4sd1_1
XDB3Q b3_a b3_q vdd 0 sg13g2_buf_1
XDB4G b4_g b4_a0 vdd vdd 0 sg13g2_lgcp_1
XDB4D b4_q b4_g vdd 0 sg13g2_dlygate4sd1_1
XDB4Q b4_a b4_q vdd 0 sg13g2_buf_1
XCODE0 code0 code0_a vdd 0 sg13g2_buf_1
XCODE1 code1 code1_a vdd 0 sg13g2_buf_1
XCODE2 code2 code2_a vdd 0 sg13g2_buf_1
XCODE3 code3 code3_a vdd 0 sg13g2_buf_1
XCODE4 code4 code4_a vdd 0 sg13g2_buf_1
* Bridge and d_cosim delays default to 1 ns; the real delay comes from the kit cells above.
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=10p t_fall=10p
.model sar_logic d_cosim simulation="$ROOT/build/cosim/rigmac_sar_cosim.so" delay=10p

* ROW DRIVERS
* Activation changes at the clock edge that starts a conversion; kit inverters sized for a row
* of sixteen columns drive the lines.
VA0 ain0 0 pwl(0 {vdd} 63.5000n {vdd} 63.5500n 0 88.5000n 0 88.5500n {vdd} 113.5000n {vdd} 113.5500n 0 138.5000n 0 138.5500n {vdd} 163.5000n {vdd} 163.5500n 0 188.5000n 0 188.5500n {vdd} 213.5000n {vdd} 213.5500n 0 288.5000n 0 288.5500n {vdd} 313.5000n {vdd} 313.5500n 0 388.5000n 0 388.5500n {vdd} 438.5000n {vdd} 438.5500n 0 488.5000n 0 488.5500n {vdd} 513.5000n {vdd} 513.5500n 0 538.5000n 0 538.5500n {vdd} 563.5000n {vdd} 563.5500n 0 613.5000n 0 613.5500n {vdd} 638.5000n {vdd} 638.5500n 0 663.5000n 0 663.5500n {vdd} 713.5000n {vdd} 713.5500n 0 738.5000n 0 738.5500n {vdd})
XIA0 act0 ain0 vdd 0 sg13g2_inv_4
VA1 ain1 0 pwl(0 {vdd} 88.5000n {vdd} 88.5500n 0 138.5000n 0 138.5500n {vdd} 163.5000n {vdd} 163.5500n 0 188.5000n 0 188.5500n {vdd} 213.5000n {vdd} 213.5500n 0 288.5000n 0 288.5500n {vdd} 313.5000n {vdd} 313.5500n 0 388.5000n 0 388.5500n {vdd} 438.5000n {vdd} 438.5500n 0 538.5000n 0 538.5500n {vdd} 563.5000n {vdd} 563.5500n 0 613.5000n 0 613.5500n {vdd} 638.5000n {vdd} 638.5500n 0 663.5000n 0 663.5500n {vdd} 713.5000n {vdd} 713.5500n 0 738.5000n 0 738.5500n {vdd})
XIA1 act1 ain1 vdd 0 sg13g2_inv_4
VA2 ain2 0 pwl(0 {vdd} 63.5000n {vdd} 63.5500n 0 88.5000n 0 88.5500n {vdd} 113.5000n {vdd} 113.5500n 0 138.5000n 0 138.5500n {vdd} 163.5000n {vdd} 163.5500n 0 188.5000n 0 188.5500n {vdd} 213.5000n {vdd} 213.5500n 0 288.5000n 0 288.5500n {vdd} 313.5000n {vdd} 313.5500n 0 388.5000n 0 388.5500n {vdd} 413.5000n {vdd} 413.5500n 0 538.5000n 0 538.5500n {vdd} 563.5000n {vdd} 563.5500n 0 613.5000n 0 613.5500n {vdd} 638.5000n {vdd} 638.5500n 0 663.5000n 0 663.5500n {vdd} 713.5000n {vdd} 713.5500n 0 738.5000n 0 738.5500n {vdd})
XIA2 act2 ain2 vdd 0 sg13g2_inv_4
VA3 ain3 0 pwl(0 {vdd} 63.5000n {vdd} 63.5500n 0 88.5000n 0 88.5500n {vdd} 113.5000n {vdd} 113.5500n 0 138.5000n 0 138.5500n {vdd} 163.5000n {vdd} 163.5500n 0 188.5000n 0 188.5500n {vdd} 213.5000n {vdd} 213.5500n 0 263.5000n 0 263.5500n {vdd} 313.5000n {vdd} 313.5500n 0 363.5000n 0 363.5500n {vdd} 413.5000n {vdd} 413.5500n 0 513.5000n 0 513.5500n {vdd} 563.5000n {vdd} 563.5500n 0 588.5000n 0 588.5500n {vdd} 638.5000n {vdd} 638.5500n 0 663.5000n 0 663.5500n {vdd} 713.5000n {vdd} 713.5500n 0 763.5000n 0 763.5500n {vdd})
XIA3 act3 ain3 vdd 0 sg13g2_inv_4
VA4 ain4 0 pwl(0 {vdd} 88.5000n {vdd} 88.5500n 0 138.5000n 0 138.5500n {vdd} 163.5000n {vdd} 163.5500n 0 188.5000n 0 188.5500n {vdd} 213.5000n {vdd} 213.5500n 0 288.5000n 0 288.5500n {vdd} 313.5000n {vdd} 313.5500n 0 363.5000n 0 363.5500n {vdd} 413.5000n {vdd} 413.5500n 0 463.5000n 0 463.5500n {vdd} 488.5000n {vdd} 488.5500n 0 513.5000n 0 513.5500n {vdd} 563.5000n {vdd} 563.5500n 0 588.5000n 0 588.5500n {vdd} 638.5000n {vdd} 638.5500n 0 688.5000n 0 688.5500n {vdd} 713.5000n {vdd} 713.5500n 0 763.5000n 0 763.5500n {vdd})
XIA4 act4 ain4 vdd 0 sg13g2_inv_4
VA5 ain5 0 pwl(0 {vdd} 88.5000n {vdd} 88.5500n 0 138.5000n 0 138.5500n {vdd} 163.5000n {vdd} 163.5500n 0 188.5000n 0 188.5500n {vdd} 213.5000n {vdd} 213.5500n 0 288.5000n 0 288.5500n {vdd} 313.5000n {vdd} 313.5500n 0 363.5000n 0 363.5500n {vdd} 413.5000n {vdd} 413.5500n 0 463.5000n 0 463.5500n {vdd} 488.5000n {vdd} 488.5500n 0 513.5000n 0 513.5500n {vdd} 563.5000n {vdd} 563.5500n 0 613.5000n 0 613.5500n {vdd} 638.5000n {vdd} 638.5500n 0 688.5000n 0 688.5500n {vdd} 713.5000n {vdd} 713.5500n 0 763.5000n 0 763.5500n {vdd})
XIA5 act5 ain5 vdd 0 sg13g2_inv_4
VA6 ain6 0 pwl(0 {vdd} 63.5000n {vdd} 63.5500n 0 88.5000n 0 88.5500n {vdd} 113.5000n {vdd} 113.5500n 0 138.5000n 0 138.5500n {vdd} 163.5000n {vdd} 163.5500n 0 188.5000n 0 188.5500n {vdd} 213.5000n {vdd} 213.5500n 0 288.5000n 0 288.5500n {vdd} 313.5000n {vdd} 313.5500n 0 363.5000n 0 363.5500n {vdd} 413.5000n {vdd} 413.5500n 0 463.5000n 0 463.5500n {vdd} 513.5000n {vdd} 513.5500n 0 538.5000n 0 538.5500n {vdd} 563.5000n {vdd} 563.5500n 0 613.5000n 0 613.5500n {vdd} 663.5000n {vdd} 663.5500n 0 688.5000n 0 688.5500n {vdd} 713.5000n {vdd} 713.5500n 0 763.5000n 0 763.5500n {vdd})
XIA6 act6 ain6 vdd 0 sg13g2_inv_4
VA7 ain7 0 pwl(0 {vdd} 88.5000n {vdd} 88.5500n 0 138.5000n 0 138.5500n {vdd} 163.5000n {vdd} 163.5500n 0 188.5000n 0 188.5500n {vdd} 213.5000n {vdd} 213.5500n 0 288.5000n 0 288.5500n {vdd} 313.5000n {vdd} 313.5500n 0 363.5000n 0 363.5500n {vdd} 413.5000n {vdd} 413.5500n 0 463.5000n 0 463.5500n {vdd} 513.5000n {vdd} 513.5500n 0 538.5000n 0 538.5500n {vdd} 563.5000n {vdd} 563.5500n 0 613.5000n 0 613.5500n {vdd} 663.5000n {vdd} 663.5500n 0 688.5000n 0 688.5500n {vdd} 713.5000n {vdd} 713.5500n 0 763.5000n 0 763.5500n {vdd})
XIA7 act7 ain7 vdd 0 sg13g2_inv_4
VA8 ain8 0 pwl(0 {vdd} 88.5000n {vdd} 88.5500n 0 138.5000n 0 138.5500n {vdd} 163.5000n {vdd} 163.5500n 0 188.5000n 0 188.5500n {vdd} 213.5000n {vdd} 213.5500n 0 288.5000n 0 288.5500n {vdd} 313.5000n {vdd} 313.5500n 0 388.5000n 0 388.5500n {vdd} 413.5000n {vdd} 413.5500n 0 463.5000n 0 463.5500n {vdd} 513.5000n {vdd} 513.5500n 0 538.5000n 0 538.5500n {vdd} 563.5000n {vdd} 563.5500n 0 613.5000n 0 613.5500n {vdd} 663.5000n {vdd} 663.5500n 0 688.5000n 0 688.5500n {vdd} 738.5000n {vdd} 738.5500n 0)
XIA8 act8 ain8 vdd 0 sg13g2_inv_4
VA9 ain9 0 pwl(0 {vdd} 63.5000n {vdd} 63.5500n 0 88.5000n 0 88.5500n {vdd} 113.5000n {vdd} 113.5500n 0 138.5000n 0 138.5500n {vdd} 163.5000n {vdd} 163.5500n 0 188.5000n 0 188.5500n {vdd} 238.5000n {vdd} 238.5500n 0 288.5000n 0 288.5500n {vdd} 338.5000n {vdd} 338.5500n 0 388.5000n 0 388.5500n {vdd} 413.5000n {vdd} 413.5500n 0 463.5000n 0 463.5500n {vdd} 513.5000n {vdd} 513.5500n 0 538.5000n 0 538.5500n {vdd} 588.5000n {vdd} 588.5500n 0 613.5000n 0 613.5500n {vdd} 663.5000n {vdd} 663.5500n 0 713.5000n 0 713.5500n {vdd} 763.5000n {vdd} 763.5500n 0)
XIA9 act9 ain9 vdd 0 sg13g2_inv_4
VA10 ain10 0 pwl(0 {vdd} 63.5000n {vdd} 63.5500n 0 88.5000n 0 88.5500n {vdd} 113.5000n {vdd} 113.5500n 0 138.5000n 0 138.5500n {vdd} 163.5000n {vdd} 163.5500n 0 188.5000n 0 188.5500n {vdd} 213.5000n {vdd} 213.5500n 0 288.5000n 0 288.5500n {vdd} 338.5000n {vdd} 338.5500n 0 388.5000n 0 388.5500n {vdd} 438.5000n {vdd} 438.5500n 0 463.5000n 0 463.5500n {vdd} 513.5000n {vdd} 513.5500n 0 538.5000n 0 538.5500n {vdd} 588.5000n {vdd} 588.5500n 0 638.5000n 0 638.5500n {vdd} 663.5000n {vdd} 663.5500n 0 713.5000n 0 713.5500n {vdd} 763.5000n {vdd} 763.5500n 0)
XIA10 act10 ain10 vdd 0 sg13g2_inv_4
VA11 ain11 0 pwl(0 {vdd} 88.5000n {vdd} 88.5500n 0 138.5000n 0 138.5500n {vdd} 163.5000n {vdd} 163.5500n 0 188.5000n 0 188.5500n {vdd} 213.5000n {vdd} 213.5500n 0 288.5000n 0 288.5500n {vdd} 338.5000n {vdd} 338.5500n 0 388.5000n 0 388.5500n {vdd} 438.5000n {vdd} 438.5500n 0 463.5000n 0 463.5500n {vdd} 513.5000n {vdd} 513.5500n 0 563.5000n 0 563.5500n {vdd} 588.5000n {vdd} 588.5500n 0 613.5000n 0 613.5500n {vdd} 663.5000n {vdd} 663.5500n 0 713.5000n 0 713.5500n {vdd} 763.5000n {vdd} 763.5500n 0)
XIA11 act11 ain11 vdd 0 sg13g2_inv_4
VA12 ain12 0 pwl(0 {vdd} 63.5000n {vdd} 63.5500n 0 88.5000n 0 88.5500n {vdd} 113.5000n {vdd} 113.5500n 0 138.5000n 0 138.5500n {vdd} 163.5000n {vdd} 163.5500n 0 188.5000n 0 188.5500n {vdd} 213.5000n {vdd} 213.5500n 0 288.5000n 0 288.5500n {vdd} 338.5000n {vdd} 338.5500n 0 388.5000n 0 388.5500n {vdd} 438.5000n {vdd} 438.5500n 0 488.5000n 0 488.5500n {vdd} 513.5000n {vdd} 513.5500n 0 563.5000n 0 563.5500n {vdd} 588.5000n {vdd} 588.5500n 0 613.5000n 0 613.5500n {vdd} 663.5000n {vdd} 663.5500n 0 688.5000n 0 688.5500n {vdd})
XIA12 act12 ain12 vdd 0 sg13g2_inv_4
VA13 ain13 0 pwl(0 {vdd} 88.5000n {vdd} 88.5500n 0 138.5000n 0 138.5500n {vdd} 163.5000n {vdd} 163.5500n 0 188.5000n 0 188.5500n {vdd} 213.5000n {vdd} 213.5500n 0 288.5000n 0 288.5500n {vdd} 338.5000n {vdd} 338.5500n 0 388.5000n 0 388.5500n {vdd} 438.5000n {vdd} 438.5500n 0 488.5000n 0 488.5500n {vdd} 513.5000n {vdd} 513.5500n 0 538.5000n 0 538.5500n {vdd} 588.5000n {vdd} 588.5500n 0 613.5000n 0 613.5500n {vdd} 663.5000n {vdd} 663.5500n 0 688.5000n 0 688.5500n {vdd})
XIA13 act13 ain13 vdd 0 sg13g2_inv_4
VA14 ain14 0 pwl(0 {vdd} 88.5000n {vdd} 88.5500n 0 138.5000n 0 138.5500n {vdd} 163.5000n {vdd} 163.5500n 0 188.5000n 0 188.5500n {vdd} 213.5000n {vdd} 213.5500n 0 288.5000n 0 288.5500n {vdd} 313.5000n {vdd} 313.5500n 0 388.5000n 0 388.5500n {vdd} 438.5000n {vdd} 438.5500n 0 488.5000n 0 488.5500n {vdd} 513.5000n {vdd} 513.5500n 0 538.5000n 0 538.5500n {vdd} 588.5000n {vdd} 588.5500n 0 613.5000n 0 613.5500n {vdd} 663.5000n {vdd} 663.5500n 0 688.5000n 0 688.5500n {vdd} 713.5000n {vdd} 713.5500n 0 738.5000n 0 738.5500n {vdd})
XIA14 act14 ain14 vdd 0 sg13g2_inv_4
VA15 ain15 0 pwl(0 {vdd} 63.5000n {vdd} 63.5500n 0 88.5000n 0 88.5500n {vdd} 113.5000n {vdd} 113.5500n 0 138.5000n 0 138.5500n {vdd} 163.5000n {vdd} 163.5500n 0 188.5000n 0 188.5500n {vdd} 213.5000n {vdd} 213.5500n 0 288.5000n 0 288.5500n {vdd} 313.5000n {vdd} 313.5500n 0 388.5000n 0 388.5500n {vdd} 438.5000n {vdd} 438.5500n 0 488.5000n 0 488.5500n {vdd} 513.5000n {vdd} 513.5500n 0 538.5000n 0 538.5500n {vdd} 588.5000n {vdd} 588.5500n 0 613.5000n 0 613.5500n {vdd} 638.5000n {vdd} 638.5500n 0 688.5000n 0 688.5500n {vdd} 713.5000n {vdd} 713.5500n 0 738.5000n 0 738.5500n {vdd})
XIA15 act15 ain15 vdd 0 sg13g2_inv_4

* WRITES
* Word-line pulses of 1 ns, bit lines set 0.2 ns before and held high between writes.
VW0 win0 0 pwl(0 {vdd} 1.7000n {vdd} 1.7500n 0 2.7000n 0 2.7500n {vdd} 39.2000n {vdd} 39.2500n 0 40.2000n 0 40.2500n {vdd} 139.2000n {vdd} 139.2500n 0 140.2000n 0 140.2500n {vdd})
XIW0 wl0 win0 vdd 0 sg13g2_inv_1
VW1 win1 0 pwl(0 {vdd} 3.2000n {vdd} 3.2500n 0 4.2000n 0 4.2500n {vdd} 40.7000n {vdd} 40.7500n 0 41.7000n 0 41.7500n {vdd} 140.7000n {vdd} 140.7500n 0 141.7000n 0 141.7500n {vdd})
XIW1 wl1 win1 vdd 0 sg13g2_inv_1
VW2 win2 0 pwl(0 {vdd} 4.7000n {vdd} 4.7500n 0 5.7000n 0 5.7500n {vdd} 42.2000n {vdd} 42.2500n 0 43.2000n 0 43.2500n {vdd} 142.2000n {vdd} 142.2500n 0 143.2000n 0 143.2500n {vdd})
XIW2 wl2 win2 vdd 0 sg13g2_inv_1
VW3 win3 0 pwl(0 {vdd} 6.2000n {vdd} 6.2500n 0 7.2000n 0 7.2500n {vdd} 43.7000n {vdd} 43.7500n 0 44.7000n 0 44.7500n {vdd} 143.7000n {vdd} 143.7500n 0 144.7000n 0 144.7500n {vdd})
XIW3 wl3 win3 vdd 0 sg13g2_inv_1
VW4 win4 0 pwl(0 {vdd} 7.7000n {vdd} 7.7500n 0 8.7000n 0 8.7500n {vdd} 45.2000n {vdd} 45.2500n 0 46.2000n 0 46.2500n {vdd} 145.2000n {vdd} 145.2500n 0 146.2000n 0 146.2500n {vdd})
XIW4 wl4 win4 vdd 0 sg13g2_inv_1
VW5 win5 0 pwl(0 {vdd} 9.2000n {vdd} 9.2500n 0 10.2000n 0 10.2500n {vdd} 46.7000n {vdd} 46.7500n 0 47.7000n 0 47.7500n {vdd} 146.7000n {vdd} 146.7500n 0 147.7000n 0 147.7500n {vdd})
XIW5 wl5 win5 vdd 0 sg13g2_inv_1
VW6 win6 0 pwl(0 {vdd} 10.7000n {vdd} 10.7500n 0 11.7000n 0 11.7500n {vdd} 48.2000n {vdd} 48.2500n 0 49.2000n 0 49.2500n {vdd} 148.2000n {vdd} 148.2500n 0 149.2000n 0 149.2500n {vdd})
XIW6 wl6 win6 vdd 0 sg13g2_inv_1
VW7 win7 0 pwl(0 {vdd} 12.2000n {vdd} 12.2500n 0 13.2000n 0 13.2500n {vdd} 49.7000n {vdd} 49.7500n 0 50.7000n 0 50.7500n {vdd} 149.7000n {vdd} 149.7500n 0 150.7000n 0 150.7500n {vdd})
XIW7 wl7 win7 vdd 0 sg13g2_inv_1
VW8 win8 0 pwl(0 {vdd} 13.7000n {vdd} 13.7500n 0 14.7000n 0 14.7500n {vdd} 51.2000n {vdd} 51.2500n 0 52.2000n 0 52.2500n {vdd} 151.2000n {vdd} 151.2500n 0 152.2000n 0 152.2500n {vdd})
XIW8 wl8 win8 vdd 0 sg13g2_inv_1
VW9 win9 0 pwl(0 {vdd} 15.2000n {vdd} 15.2500n 0 16.2000n 0 16.2500n {vdd} 52.7000n {vdd} 52.7500n 0 53.7000n 0 53.7500n {vdd} 152.7000n {vdd} 152.7500n 0 153.7000n 0 153.7500n {vdd})
XIW9 wl9 win9 vdd 0 sg13g2_inv_1
VW10 win10 0 pwl(0 {vdd} 16.7000n {vdd} 16.7500n 0 17.7000n 0 17.7500n {vdd} 54.2000n {vdd} 54.2500n 0 55.2000n 0 55.2500n {vdd} 154.2000n {vdd} 154.2500n 0 155.2000n 0 155.2500n {vdd})
XIW10 wl10 win10 vdd 0 sg13g2_inv_1
VW11 win11 0 pwl(0 {vdd} 18.2000n {vdd} 18.2500n 0 19.2000n 0 19.2500n {vdd} 55.7000n {vdd} 55.7500n 0 56.7000n 0 56.7500n {vdd} 155.7000n {vdd} 155.7500n 0 156.7000n 0 156.7500n {vdd})
XIW11 wl11 win11 vdd 0 sg13g2_inv_1
VW12 win12 0 pwl(0 {vdd} 19.7000n {vdd} 19.7500n 0 20.7000n 0 20.7500n {vdd} 57.2000n {vdd} 57.2500n 0 58.2000n 0 58.2500n {vdd} 157.2000n {vdd} 157.2500n 0 158.2000n 0 158.2500n {vdd})
XIW12 wl12 win12 vdd 0 sg13g2_inv_1
VW13 win13 0 pwl(0 {vdd} 21.2000n {vdd} 21.2500n 0 22.2000n 0 22.2500n {vdd} 58.7000n {vdd} 58.7500n 0 59.7000n 0 59.7500n {vdd} 158.7000n {vdd} 158.7500n 0 159.7000n 0 159.7500n {vdd})
XIW13 wl13 win13 vdd 0 sg13g2_inv_1
VW14 win14 0 pwl(0 {vdd} 22.7000n {vdd} 22.7500n 0 23.7000n 0 23.7500n {vdd} 60.2000n {vdd} 60.2500n 0 61.2000n 0 61.2500n {vdd} 160.2000n {vdd} 160.2500n 0 161.2000n 0 161.2500n {vdd})
XIW14 wl14 win14 vdd 0 sg13g2_inv_1
VW15 win15 0 pwl(0 {vdd} 24.2000n {vdd} 24.2500n 0 25.2000n 0 25.2500n {vdd} 61.7000n {vdd} 61.7500n 0 62.7000n 0 62.7500n {vdd} 161.7000n {vdd} 161.7500n 0 162.7000n 0 162.7500n {vdd})
XIW15 wl15 win15 vdd 0 sg13g2_inv_1
VBL blin 0 pwl(0 0 1.5000n 0 1.5500n {vdd} 2.9000n {vdd} 2.9500n 0 4.5000n 0 4.5500n {vdd} 5.9000n {vdd} 5.9500n 0 6.0000n 0 6.0500n {vdd} 7.4000n {vdd} 7.4500n 0 10.5000n 0 10.5500n {vdd} 11.9000n {vdd} 11.9500n 0 15.0000n 0 15.0500n {vdd} 16.4000n {vdd} 16.4500n 0 16.5000n 0 16.5500n {vdd} 17.9000n {vdd} 17.9500n 0 19.5000n 0 19.5500n {vdd} 20.9000n {vdd} 20.9500n 0 24.0000n 0 24.0500n {vdd} 25.4000n {vdd} 25.4500n 0 40.5000n 0 40.5500n {vdd} 41.9000n {vdd} 41.9500n 0 45.0000n 0 45.0500n {vdd} 46.4000n {vdd} 46.4500n 0 46.5000n 0 46.5500n {vdd} 47.9000n {vdd} 47.9500n 0 49.5000n 0 49.5500n {vdd} 50.9000n {vdd} 50.9500n 0 51.0000n 0 51.0500n {vdd} 52.4000n {vdd} 52.4500n 0 55.5000n 0 55.5500n {vdd} 56.9000n {vdd} 56.9500n 0 58.5000n 0 58.5500n {vdd} 59.9000n {vdd} 59.9500n 0 60.0000n 0 60.0500n {vdd} 61.4000n {vdd} 61.4500n 0)
VBLB blbin 0 pwl(0 0 3.0000n 0 3.0500n {vdd} 4.4000n {vdd} 4.4500n 0 7.5000n 0 7.5500n {vdd} 8.9000n {vdd} 8.9500n 0 9.0000n 0 9.0500n {vdd} 10.4000n {vdd} 10.4500n 0 12.0000n 0 12.0500n {vdd} 13.4000n {vdd} 13.4500n 0 13.5000n 0 13.5500n {vdd} 14.9000n {vdd} 14.9500n 0 18.0000n 0 18.0500n {vdd} 19.4000n {vdd} 19.4500n 0 21.0000n 0 21.0500n {vdd} 22.4000n {vdd} 22.4500n 0 22.5000n 0 22.5500n {vdd} 23.9000n {vdd} 23.9500n 0 39.0000n 0 39.0500n {vdd} 40.4000n {vdd} 40.4500n 0 42.0000n 0 42.0500n {vdd} 43.4000n {vdd} 43.4500n 0 43.5000n 0 43.5500n {vdd} 44.9000n {vdd} 44.9500n 0 48.0000n 0 48.0500n {vdd} 49.4000n {vdd} 49.4500n 0 52.5000n 0 52.5500n {vdd} 53.9000n {vdd} 53.9500n 0 54.0000n 0 54.0500n {vdd} 55.4000n {vdd} 55.4500n 0 57.0000n 0 57.0500n {vdd} 58.4000n {vdd} 58.4500n 0 61.5000n 0 61.5500n {vdd} 62.9000n {vdd} 62.9500n 0 139.0000n 0 139.0500n {vdd} 140.4000n {vdd} 140.4500n 0 140.5000n 0 140.5500n {vdd} 141.9000n {vdd} 141.9500n 0 142.0000n 0 142.0500n {vdd} 143.4000n {vdd} 143.4500n 0 143.5000n 0 143.5500n {vdd} 144.9000n {vdd} 144.9500n 0 145.0000n 0 145.0500n {vdd} 146.4000n {vdd} 146.4500n 0 146.5000n 0 146.5500n {vdd} 147.9000n {vdd} 147.9500n 0 148.0000n 0 148.0500n {vdd} 149.4000n {vdd} 149.4500n 0 149.5000n 0 149.5500n {vdd} 150.9000n {vdd} 150.9500n 0 151.0000n 0 151.0500n {vdd} 152.4000n {vdd} 152.4500n 0 152.5000n 0 152.5500n {vdd} 153.9000n {vdd} 153.9500n 0 154.0000n 0 154.0500n {vdd} 155.4000n {vdd} 155.4500n 0 155.5000n 0 155.5500n {vdd} 156.9000n {vdd} 156.9500n 0 157.0000n 0 157.0500n {vdd} 158.4000n {vdd} 158.4500n 0 158.5000n 0 158.5500n {vdd} 159.9000n {vdd} 159.9500n 0 160.0000n 0 160.0500n {vdd} 161.4000n {vdd} 161.4500n 0 161.5000n 0 161.5500n {vdd} 162.9000n {vdd} 162.9500n 0)
XIBL bl blin vdd 0 sg13g2_inv_2
XIBLB blb blbin vdd 0 sg13g2_inv_2

* START
* Cells and the comparator's latches start from a defined state, not the solver's balance point.
.ic v(xcol.xarray.xc0.q)=0 v(xcol.xarray.xc0.qb)=0.9
.ic v(xcol.xarray.xc1.q)=0 v(xcol.xarray.xc1.qb)=0.9
.ic v(xcol.xarray.xc2.q)=0 v(xcol.xarray.xc2.qb)=0.9
.ic v(xcol.xarray.xc3.q)=0 v(xcol.xarray.xc3.qb)=0.9
.ic v(xcol.xarray.xc4.q)=0 v(xcol.xarray.xc4.qb)=0.9
.ic v(xcol.xarray.xc5.q)=0 v(xcol.xarray.xc5.qb)=0.9
.ic v(xcol.xarray.xc6.q)=0 v(xcol.xarray.xc6.qb)=0.9
.ic v(xcol.xarray.xc7.q)=0 v(xcol.xarray.xc7.qb)=0.9
.ic v(xcol.xarray.xc8.q)=0 v(xcol.xarray.xc8.qb)=0.9
.ic v(xcol.xarray.xc9.q)=0 v(xcol.xarray.xc9.qb)=0.9
.ic v(xcol.xarray.xc10.q)=0 v(xcol.xarray.xc10.qb)=0.9
.ic v(xcol.xarray.xc11.q)=0 v(xcol.xarray.xc11.qb)=0.9
.ic v(xcol.xarray.xc12.q)=0 v(xcol.xarray.xc12.qb)=0.9
.ic v(xcol.xarray.xc13.q)=0 v(xcol.xarray.xc13.qb)=0.9
.ic v(xcol.xarray.xc14.q)=0 v(xcol.xarray.xc14.qb)=0.9
.ic v(xcol.xarray.xc15.q)=0 v(xcol.xarray.xc15.qb)=0.9
.ic v(xcol.xcmp.eval)=0 v(xcol.xcmp.evalb)=0.9 v(cmp)=0 v(xcol.xcmp.cmpb)=0.9

* reltol 1e-4: at 1e-3 the solver crossed each decision in 50 to 100 ps steps, as long as the
* decision itself, and the latch resolved on a step's error (design notes, the solver's step).
* KLU: with the default sparse solver the factorisation took 20 times as long at ss_cold, on the
* same steps (design notes, the column decks' solver).
.option reltol=1e-4 klu

.control
set wr_singlescale
set wr_vecnames
save done code0 code1 code2 code3 code4 clk cmp xcol.x xcol.xr xcol.sl xcol.vbn xcol.xcore.mi xcol.rstx xcol.b0 xcol.b1 xcol.b2 xcol.b3 xcol.b4
tran 0.1n 794.750n
let x = v(xcol.x)
let xr = v(xcol.xr)
let sl = v(xcol.sl)
let vbn = v(xcol.vbn)
let mi = v(xcol.xcore.mi)
let rstx = v(xcol.rstx)
let b0 = v(xcol.b0)
let b1 = v(xcol.b1)
let b2 = v(xcol.b2)
let b3 = v(xcol.b3)
let b4 = v(xcol.b4)
wrdata column.txt done code0 code1 code2 code3 code4 clk cmp x xr sl vbn mi rstx b0 b1 b2 b3 b4
.endc
.end
