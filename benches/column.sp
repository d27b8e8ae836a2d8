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
VCLK clk_pwl 0 pwl(0 0 0.975000n 0 1.025000n {vdd} 2.016667n {vdd} 2.066667n 0 3.058333n 0) r=0.975000n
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
+ [done_a code4_a code3_a code2_a code1_a code0_a latch_a rstx_a b4_a b3_a b2_a b1_a b0_a] to_analog
XDONE done done_a vdd 0 sg13g2_buf_1
XCODE0 code0 code0_a vdd 0 sg13g2_buf_1
XCODE1 code1 code1_a vdd 0 sg13g2_buf_1
XCODE2 code2 code2_a vdd 0 sg13g2_buf_1
XCODE3 code3 code3_a vdd 0 sg13g2_buf_1
XCODE4 code4 code4_a vdd 0 sg13g2_buf_1
* Bridge and d_cosim delays default to 1 ns; the real delay comes from the kit buffers.
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=10p t_fall=10p
.model sar_logic d_cosim simulation="$ROOT/build/cosim/rigmac_sar_cosim.so" delay=10p

* ROW DRIVERS
* Activation changes at the clock edge that starts a conversion; kit inverters sized for a row
* of sixteen columns drive the lines.
VA0 ain0 0 pwl(0 {vdd} 59.3333n {vdd} 59.3833n 0 84.3333n 0 84.3833n {vdd} 109.3333n {vdd} 109.3833n 0 134.3333n 0 134.3833n {vdd} 159.3333n {vdd} 159.3833n 0 184.3333n 0 184.3833n {vdd} 209.3333n {vdd} 209.3833n 0 284.3333n 0 284.3833n {vdd} 309.3333n {vdd} 309.3833n 0 384.3333n 0 384.3833n {vdd} 434.3333n {vdd} 434.3833n 0 484.3333n 0 484.3833n {vdd} 509.3333n {vdd} 509.3833n 0 534.3333n 0 534.3833n {vdd} 559.3333n {vdd} 559.3833n 0 609.3333n 0 609.3833n {vdd} 634.3333n {vdd} 634.3833n 0 659.3333n 0 659.3833n {vdd} 709.3333n {vdd} 709.3833n 0 734.3333n 0 734.3833n {vdd})
XIA0 act0 ain0 vdd 0 sg13g2_inv_4
VA1 ain1 0 pwl(0 {vdd} 84.3333n {vdd} 84.3833n 0 134.3333n 0 134.3833n {vdd} 159.3333n {vdd} 159.3833n 0 184.3333n 0 184.3833n {vdd} 209.3333n {vdd} 209.3833n 0 284.3333n 0 284.3833n {vdd} 309.3333n {vdd} 309.3833n 0 384.3333n 0 384.3833n {vdd} 434.3333n {vdd} 434.3833n 0 534.3333n 0 534.3833n {vdd} 559.3333n {vdd} 559.3833n 0 609.3333n 0 609.3833n {vdd} 634.3333n {vdd} 634.3833n 0 659.3333n 0 659.3833n {vdd} 709.3333n {vdd} 709.3833n 0 734.3333n 0 734.3833n {vdd})
XIA1 act1 ain1 vdd 0 sg13g2_inv_4
VA2 ain2 0 pwl(0 {vdd} 59.3333n {vdd} 59.3833n 0 84.3333n 0 84.3833n {vdd} 109.3333n {vdd} 109.3833n 0 134.3333n 0 134.3833n {vdd} 159.3333n {vdd} 159.3833n 0 184.3333n 0 184.3833n {vdd} 209.3333n {vdd} 209.3833n 0 284.3333n 0 284.3833n {vdd} 309.3333n {vdd} 309.3833n 0 384.3333n 0 384.3833n {vdd} 409.3333n {vdd} 409.3833n 0 534.3333n 0 534.3833n {vdd} 559.3333n {vdd} 559.3833n 0 609.3333n 0 609.3833n {vdd} 634.3333n {vdd} 634.3833n 0 659.3333n 0 659.3833n {vdd} 709.3333n {vdd} 709.3833n 0 734.3333n 0 734.3833n {vdd})
XIA2 act2 ain2 vdd 0 sg13g2_inv_4
VA3 ain3 0 pwl(0 {vdd} 59.3333n {vdd} 59.3833n 0 84.3333n 0 84.3833n {vdd} 109.3333n {vdd} 109.3833n 0 134.3333n 0 134.3833n {vdd} 159.3333n {vdd} 159.3833n 0 184.3333n 0 184.3833n {vdd} 209.3333n {vdd} 209.3833n 0 259.3333n 0 259.3833n {vdd} 309.3333n {vdd} 309.3833n 0 359.3333n 0 359.3833n {vdd} 409.3333n {vdd} 409.3833n 0 509.3333n 0 509.3833n {vdd} 559.3333n {vdd} 559.3833n 0 584.3333n 0 584.3833n {vdd} 634.3333n {vdd} 634.3833n 0 659.3333n 0 659.3833n {vdd} 709.3333n {vdd} 709.3833n 0 759.3333n 0 759.3833n {vdd})
XIA3 act3 ain3 vdd 0 sg13g2_inv_4
VA4 ain4 0 pwl(0 {vdd} 84.3333n {vdd} 84.3833n 0 134.3333n 0 134.3833n {vdd} 159.3333n {vdd} 159.3833n 0 184.3333n 0 184.3833n {vdd} 209.3333n {vdd} 209.3833n 0 284.3333n 0 284.3833n {vdd} 309.3333n {vdd} 309.3833n 0 359.3333n 0 359.3833n {vdd} 409.3333n {vdd} 409.3833n 0 459.3333n 0 459.3833n {vdd} 484.3333n {vdd} 484.3833n 0 509.3333n 0 509.3833n {vdd} 559.3333n {vdd} 559.3833n 0 584.3333n 0 584.3833n {vdd} 634.3333n {vdd} 634.3833n 0 684.3333n 0 684.3833n {vdd} 709.3333n {vdd} 709.3833n 0 759.3333n 0 759.3833n {vdd})
XIA4 act4 ain4 vdd 0 sg13g2_inv_4
VA5 ain5 0 pwl(0 {vdd} 84.3333n {vdd} 84.3833n 0 134.3333n 0 134.3833n {vdd} 159.3333n {vdd} 159.3833n 0 184.3333n 0 184.3833n {vdd} 209.3333n {vdd} 209.3833n 0 284.3333n 0 284.3833n {vdd} 309.3333n {vdd} 309.3833n 0 359.3333n 0 359.3833n {vdd} 409.3333n {vdd} 409.3833n 0 459.3333n 0 459.3833n {vdd} 484.3333n {vdd} 484.3833n 0 509.3333n 0 509.3833n {vdd} 559.3333n {vdd} 559.3833n 0 609.3333n 0 609.3833n {vdd} 634.3333n {vdd} 634.3833n 0 684.3333n 0 684.3833n {vdd} 709.3333n {vdd} 709.3833n 0 759.3333n 0 759.3833n {vdd})
XIA5 act5 ain5 vdd 0 sg13g2_inv_4
VA6 ain6 0 pwl(0 {vdd} 59.3333n {vdd} 59.3833n 0 84.3333n 0 84.3833n {vdd} 109.3333n {vdd} 109.3833n 0 134.3333n 0 134.3833n {vdd} 159.3333n {vdd} 159.3833n 0 184.3333n 0 184.3833n {vdd} 209.3333n {vdd} 209.3833n 0 284.3333n 0 284.3833n {vdd} 309.3333n {vdd} 309.3833n 0 359.3333n 0 359.3833n {vdd} 409.3333n {vdd} 409.3833n 0 459.3333n 0 459.3833n {vdd} 509.3333n {vdd} 509.3833n 0 534.3333n 0 534.3833n {vdd} 559.3333n {vdd} 559.3833n 0 609.3333n 0 609.3833n {vdd} 659.3333n {vdd} 659.3833n 0 684.3333n 0 684.3833n {vdd} 709.3333n {vdd} 709.3833n 0 759.3333n 0 759.3833n {vdd})
XIA6 act6 ain6 vdd 0 sg13g2_inv_4
VA7 ain7 0 pwl(0 {vdd} 84.3333n {vdd} 84.3833n 0 134.3333n 0 134.3833n {vdd} 159.3333n {vdd} 159.3833n 0 184.3333n 0 184.3833n {vdd} 209.3333n {vdd} 209.3833n 0 284.3333n 0 284.3833n {vdd} 309.3333n {vdd} 309.3833n 0 359.3333n 0 359.3833n {vdd} 409.3333n {vdd} 409.3833n 0 459.3333n 0 459.3833n {vdd} 509.3333n {vdd} 509.3833n 0 534.3333n 0 534.3833n {vdd} 559.3333n {vdd} 559.3833n 0 609.3333n 0 609.3833n {vdd} 659.3333n {vdd} 659.3833n 0 684.3333n 0 684.3833n {vdd} 709.3333n {vdd} 709.3833n 0 759.3333n 0 759.3833n {vdd})
XIA7 act7 ain7 vdd 0 sg13g2_inv_4
VA8 ain8 0 pwl(0 {vdd} 84.3333n {vdd} 84.3833n 0 134.3333n 0 134.3833n {vdd} 159.3333n {vdd} 159.3833n 0 184.3333n 0 184.3833n {vdd} 209.3333n {vdd} 209.3833n 0 284.3333n 0 284.3833n {vdd} 309.3333n {vdd} 309.3833n 0 384.3333n 0 384.3833n {vdd} 409.3333n {vdd} 409.3833n 0 459.3333n 0 459.3833n {vdd} 509.3333n {vdd} 509.3833n 0 534.3333n 0 534.3833n {vdd} 559.3333n {vdd} 559.3833n 0 609.3333n 0 609.3833n {vdd} 659.3333n {vdd} 659.3833n 0 684.3333n 0 684.3833n {vdd} 734.3333n {vdd} 734.3833n 0)
XIA8 act8 ain8 vdd 0 sg13g2_inv_4
VA9 ain9 0 pwl(0 {vdd} 59.3333n {vdd} 59.3833n 0 84.3333n 0 84.3833n {vdd} 109.3333n {vdd} 109.3833n 0 134.3333n 0 134.3833n {vdd} 159.3333n {vdd} 159.3833n 0 184.3333n 0 184.3833n {vdd} 234.3333n {vdd} 234.3833n 0 284.3333n 0 284.3833n {vdd} 334.3333n {vdd} 334.3833n 0 384.3333n 0 384.3833n {vdd} 409.3333n {vdd} 409.3833n 0 459.3333n 0 459.3833n {vdd} 509.3333n {vdd} 509.3833n 0 534.3333n 0 534.3833n {vdd} 584.3333n {vdd} 584.3833n 0 609.3333n 0 609.3833n {vdd} 659.3333n {vdd} 659.3833n 0 709.3333n 0 709.3833n {vdd} 759.3333n {vdd} 759.3833n 0)
XIA9 act9 ain9 vdd 0 sg13g2_inv_4
VA10 ain10 0 pwl(0 {vdd} 59.3333n {vdd} 59.3833n 0 84.3333n 0 84.3833n {vdd} 109.3333n {vdd} 109.3833n 0 134.3333n 0 134.3833n {vdd} 159.3333n {vdd} 159.3833n 0 184.3333n 0 184.3833n {vdd} 209.3333n {vdd} 209.3833n 0 284.3333n 0 284.3833n {vdd} 334.3333n {vdd} 334.3833n 0 384.3333n 0 384.3833n {vdd} 434.3333n {vdd} 434.3833n 0 459.3333n 0 459.3833n {vdd} 509.3333n {vdd} 509.3833n 0 534.3333n 0 534.3833n {vdd} 584.3333n {vdd} 584.3833n 0 634.3333n 0 634.3833n {vdd} 659.3333n {vdd} 659.3833n 0 709.3333n 0 709.3833n {vdd} 759.3333n {vdd} 759.3833n 0)
XIA10 act10 ain10 vdd 0 sg13g2_inv_4
VA11 ain11 0 pwl(0 {vdd} 84.3333n {vdd} 84.3833n 0 134.3333n 0 134.3833n {vdd} 159.3333n {vdd} 159.3833n 0 184.3333n 0 184.3833n {vdd} 209.3333n {vdd} 209.3833n 0 284.3333n 0 284.3833n {vdd} 334.3333n {vdd} 334.3833n 0 384.3333n 0 384.3833n {vdd} 434.3333n {vdd} 434.3833n 0 459.3333n 0 459.3833n {vdd} 509.3333n {vdd} 509.3833n 0 559.3333n 0 559.3833n {vdd} 584.3333n {vdd} 584.3833n 0 609.3333n 0 609.3833n {vdd} 659.3333n {vdd} 659.3833n 0 709.3333n 0 709.3833n {vdd} 759.3333n {vdd} 759.3833n 0)
XIA11 act11 ain11 vdd 0 sg13g2_inv_4
VA12 ain12 0 pwl(0 {vdd} 59.3333n {vdd} 59.3833n 0 84.3333n 0 84.3833n {vdd} 109.3333n {vdd} 109.3833n 0 134.3333n 0 134.3833n {vdd} 159.3333n {vdd} 159.3833n 0 184.3333n 0 184.3833n {vdd} 209.3333n {vdd} 209.3833n 0 284.3333n 0 284.3833n {vdd} 334.3333n {vdd} 334.3833n 0 384.3333n 0 384.3833n {vdd} 434.3333n {vdd} 434.3833n 0 484.3333n 0 484.3833n {vdd} 509.3333n {vdd} 509.3833n 0 559.3333n 0 559.3833n {vdd} 584.3333n {vdd} 584.3833n 0 609.3333n 0 609.3833n {vdd} 659.3333n {vdd} 659.3833n 0 684.3333n 0 684.3833n {vdd})
XIA12 act12 ain12 vdd 0 sg13g2_inv_4
VA13 ain13 0 pwl(0 {vdd} 84.3333n {vdd} 84.3833n 0 134.3333n 0 134.3833n {vdd} 159.3333n {vdd} 159.3833n 0 184.3333n 0 184.3833n {vdd} 209.3333n {vdd} 209.3833n 0 284.3333n 0 284.3833n {vdd} 334.3333n {vdd} 334.3833n 0 384.3333n 0 384.3833n {vdd} 434.3333n {vdd} 434.3833n 0 484.3333n 0 484.3833n {vdd} 509.3333n {vdd} 509.3833n 0 534.3333n 0 534.3833n {vdd} 584.3333n {vdd} 584.3833n 0 609.3333n 0 609.3833n {vdd} 659.3333n {vdd} 659.3833n 0 684.3333n 0 684.3833n {vdd})
XIA13 act13 ain13 vdd 0 sg13g2_inv_4
VA14 ain14 0 pwl(0 {vdd} 84.3333n {vdd} 84.3833n 0 134.3333n 0 134.3833n {vdd} 159.3333n {vdd} 159.3833n 0 184.3333n 0 184.3833n {vdd} 209.3333n {vdd} 209.3833n 0 284.3333n 0 284.3833n {vdd} 309.3333n {vdd} 309.3833n 0 384.3333n 0 384.3833n {vdd} 434.3333n {vdd} 434.3833n 0 484.3333n 0 484.3833n {vdd} 509.3333n {vdd} 509.3833n 0 534.3333n 0 534.3833n {vdd} 584.3333n {vdd} 584.3833n 0 609.3333n 0 609.3833n {vdd} 659.3333n {vdd} 659.3833n 0 684.3333n 0 684.3833n {vdd} 709.3333n {vdd} 709.3833n 0 734.3333n 0 734.3833n {vdd})
XIA14 act14 ain14 vdd 0 sg13g2_inv_4
VA15 ain15 0 pwl(0 {vdd} 59.3333n {vdd} 59.3833n 0 84.3333n 0 84.3833n {vdd} 109.3333n {vdd} 109.3833n 0 134.3333n 0 134.3833n {vdd} 159.3333n {vdd} 159.3833n 0 184.3333n 0 184.3833n {vdd} 209.3333n {vdd} 209.3833n 0 284.3333n 0 284.3833n {vdd} 309.3333n {vdd} 309.3833n 0 384.3333n 0 384.3833n {vdd} 434.3333n {vdd} 434.3833n 0 484.3333n 0 484.3833n {vdd} 509.3333n {vdd} 509.3833n 0 534.3333n 0 534.3833n {vdd} 584.3333n {vdd} 584.3833n 0 609.3333n 0 609.3833n {vdd} 634.3333n {vdd} 634.3833n 0 684.3333n 0 684.3833n {vdd} 709.3333n {vdd} 709.3833n 0 734.3333n 0 734.3833n {vdd})
XIA15 act15 ain15 vdd 0 sg13g2_inv_4

* WRITES
* Word-line pulses of 1 ns, bit lines set 0.2 ns before and held high between writes.
VW0 win0 0 pwl(0 {vdd} 1.7000n {vdd} 1.7500n 0 2.7000n 0 2.7500n {vdd} 35.0333n {vdd} 35.0833n 0 36.0333n 0 36.0833n {vdd} 135.0333n {vdd} 135.0833n 0 136.0333n 0 136.0833n {vdd})
XIW0 wl0 win0 vdd 0 sg13g2_inv_1
VW1 win1 0 pwl(0 {vdd} 3.2000n {vdd} 3.2500n 0 4.2000n 0 4.2500n {vdd} 36.5333n {vdd} 36.5833n 0 37.5333n 0 37.5833n {vdd} 136.5333n {vdd} 136.5833n 0 137.5333n 0 137.5833n {vdd})
XIW1 wl1 win1 vdd 0 sg13g2_inv_1
VW2 win2 0 pwl(0 {vdd} 4.7000n {vdd} 4.7500n 0 5.7000n 0 5.7500n {vdd} 38.0333n {vdd} 38.0833n 0 39.0333n 0 39.0833n {vdd} 138.0333n {vdd} 138.0833n 0 139.0333n 0 139.0833n {vdd})
XIW2 wl2 win2 vdd 0 sg13g2_inv_1
VW3 win3 0 pwl(0 {vdd} 6.2000n {vdd} 6.2500n 0 7.2000n 0 7.2500n {vdd} 39.5333n {vdd} 39.5833n 0 40.5333n 0 40.5833n {vdd} 139.5333n {vdd} 139.5833n 0 140.5333n 0 140.5833n {vdd})
XIW3 wl3 win3 vdd 0 sg13g2_inv_1
VW4 win4 0 pwl(0 {vdd} 7.7000n {vdd} 7.7500n 0 8.7000n 0 8.7500n {vdd} 41.0333n {vdd} 41.0833n 0 42.0333n 0 42.0833n {vdd} 141.0333n {vdd} 141.0833n 0 142.0333n 0 142.0833n {vdd})
XIW4 wl4 win4 vdd 0 sg13g2_inv_1
VW5 win5 0 pwl(0 {vdd} 9.2000n {vdd} 9.2500n 0 10.2000n 0 10.2500n {vdd} 42.5333n {vdd} 42.5833n 0 43.5333n 0 43.5833n {vdd} 142.5333n {vdd} 142.5833n 0 143.5333n 0 143.5833n {vdd})
XIW5 wl5 win5 vdd 0 sg13g2_inv_1
VW6 win6 0 pwl(0 {vdd} 10.7000n {vdd} 10.7500n 0 11.7000n 0 11.7500n {vdd} 44.0333n {vdd} 44.0833n 0 45.0333n 0 45.0833n {vdd} 144.0333n {vdd} 144.0833n 0 145.0333n 0 145.0833n {vdd})
XIW6 wl6 win6 vdd 0 sg13g2_inv_1
VW7 win7 0 pwl(0 {vdd} 12.2000n {vdd} 12.2500n 0 13.2000n 0 13.2500n {vdd} 45.5333n {vdd} 45.5833n 0 46.5333n 0 46.5833n {vdd} 145.5333n {vdd} 145.5833n 0 146.5333n 0 146.5833n {vdd})
XIW7 wl7 win7 vdd 0 sg13g2_inv_1
VW8 win8 0 pwl(0 {vdd} 13.7000n {vdd} 13.7500n 0 14.7000n 0 14.7500n {vdd} 47.0333n {vdd} 47.0833n 0 48.0333n 0 48.0833n {vdd} 147.0333n {vdd} 147.0833n 0 148.0333n 0 148.0833n {vdd})
XIW8 wl8 win8 vdd 0 sg13g2_inv_1
VW9 win9 0 pwl(0 {vdd} 15.2000n {vdd} 15.2500n 0 16.2000n 0 16.2500n {vdd} 48.5333n {vdd} 48.5833n 0 49.5333n 0 49.5833n {vdd} 148.5333n {vdd} 148.5833n 0 149.5333n 0 149.5833n {vdd})
XIW9 wl9 win9 vdd 0 sg13g2_inv_1
VW10 win10 0 pwl(0 {vdd} 16.7000n {vdd} 16.7500n 0 17.7000n 0 17.7500n {vdd} 50.0333n {vdd} 50.0833n 0 51.0333n 0 51.0833n {vdd} 150.0333n {vdd} 150.0833n 0 151.0333n 0 151.0833n {vdd})
XIW10 wl10 win10 vdd 0 sg13g2_inv_1
VW11 win11 0 pwl(0 {vdd} 18.2000n {vdd} 18.2500n 0 19.2000n 0 19.2500n {vdd} 51.5333n {vdd} 51.5833n 0 52.5333n 0 52.5833n {vdd} 151.5333n {vdd} 151.5833n 0 152.5333n 0 152.5833n {vdd})
XIW11 wl11 win11 vdd 0 sg13g2_inv_1
VW12 win12 0 pwl(0 {vdd} 19.7000n {vdd} 19.7500n 0 20.7000n 0 20.7500n {vdd} 53.0333n {vdd} 53.0833n 0 54.0333n 0 54.0833n {vdd} 153.0333n {vdd} 153.0833n 0 154.0333n 0 154.0833n {vdd})
XIW12 wl12 win12 vdd 0 sg13g2_inv_1
VW13 win13 0 pwl(0 {vdd} 21.2000n {vdd} 21.2500n 0 22.2000n 0 22.2500n {vdd} 54.5333n {vdd} 54.5833n 0 55.5333n 0 55.5833n {vdd} 154.5333n {vdd} 154.5833n 0 155.5333n 0 155.5833n {vdd})
XIW13 wl13 win13 vdd 0 sg13g2_inv_1
VW14 win14 0 pwl(0 {vdd} 22.7000n {vdd} 22.7500n 0 23.7000n 0 23.7500n {vdd} 56.0333n {vdd} 56.0833n 0 57.0333n 0 57.0833n {vdd} 156.0333n {vdd} 156.0833n 0 157.0333n 0 157.0833n {vdd})
XIW14 wl14 win14 vdd 0 sg13g2_inv_1
VW15 win15 0 pwl(0 {vdd} 24.2000n {vdd} 24.2500n 0 25.2000n 0 25.2500n {vdd} 57.5333n {vdd} 57.5833n 0 58.5333n 0 58.5833n {vdd} 157.5333n {vdd} 157.5833n 0 158.5333n 0 158.5833n {vdd})
XIW15 wl15 win15 vdd 0 sg13g2_inv_1
VBL blin 0 pwl(0 0 1.5000n 0 1.5500n {vdd} 2.9000n {vdd} 2.9500n 0 4.5000n 0 4.5500n {vdd} 5.9000n {vdd} 5.9500n 0 6.0000n 0 6.0500n {vdd} 7.4000n {vdd} 7.4500n 0 10.5000n 0 10.5500n {vdd} 11.9000n {vdd} 11.9500n 0 15.0000n 0 15.0500n {vdd} 16.4000n {vdd} 16.4500n 0 16.5000n 0 16.5500n {vdd} 17.9000n {vdd} 17.9500n 0 19.5000n 0 19.5500n {vdd} 20.9000n {vdd} 20.9500n 0 24.0000n 0 24.0500n {vdd} 25.4000n {vdd} 25.4500n 0 36.3333n 0 36.3833n {vdd} 37.7333n {vdd} 37.7833n 0 40.8333n 0 40.8833n {vdd} 42.2333n {vdd} 42.2833n 0 42.3333n 0 42.3833n {vdd} 43.7333n {vdd} 43.7833n 0 45.3333n 0 45.3833n {vdd} 46.7333n {vdd} 46.7833n 0 46.8333n 0 46.8833n {vdd} 48.2333n {vdd} 48.2833n 0 51.3333n 0 51.3833n {vdd} 52.7333n {vdd} 52.7833n 0 54.3333n 0 54.3833n {vdd} 55.7333n {vdd} 55.7833n 0 55.8333n 0 55.8833n {vdd} 57.2333n {vdd} 57.2833n 0)
VBLB blbin 0 pwl(0 0 3.0000n 0 3.0500n {vdd} 4.4000n {vdd} 4.4500n 0 7.5000n 0 7.5500n {vdd} 8.9000n {vdd} 8.9500n 0 9.0000n 0 9.0500n {vdd} 10.4000n {vdd} 10.4500n 0 12.0000n 0 12.0500n {vdd} 13.4000n {vdd} 13.4500n 0 13.5000n 0 13.5500n {vdd} 14.9000n {vdd} 14.9500n 0 18.0000n 0 18.0500n {vdd} 19.4000n {vdd} 19.4500n 0 21.0000n 0 21.0500n {vdd} 22.4000n {vdd} 22.4500n 0 22.5000n 0 22.5500n {vdd} 23.9000n {vdd} 23.9500n 0 34.8333n 0 34.8833n {vdd} 36.2333n {vdd} 36.2833n 0 37.8333n 0 37.8833n {vdd} 39.2333n {vdd} 39.2833n 0 39.3333n 0 39.3833n {vdd} 40.7333n {vdd} 40.7833n 0 43.8333n 0 43.8833n {vdd} 45.2333n {vdd} 45.2833n 0 48.3333n 0 48.3833n {vdd} 49.7333n {vdd} 49.7833n 0 49.8333n 0 49.8833n {vdd} 51.2333n {vdd} 51.2833n 0 52.8333n 0 52.8833n {vdd} 54.2333n {vdd} 54.2833n 0 57.3333n 0 57.3833n {vdd} 58.7333n {vdd} 58.7833n 0 134.8333n 0 134.8833n {vdd} 136.2333n {vdd} 136.2833n 0 136.3333n 0 136.3833n {vdd} 137.7333n {vdd} 137.7833n 0 137.8333n 0 137.8833n {vdd} 139.2333n {vdd} 139.2833n 0 139.3333n 0 139.3833n {vdd} 140.7333n {vdd} 140.7833n 0 140.8333n 0 140.8833n {vdd} 142.2333n {vdd} 142.2833n 0 142.3333n 0 142.3833n {vdd} 143.7333n {vdd} 143.7833n 0 143.8333n 0 143.8833n {vdd} 145.2333n {vdd} 145.2833n 0 145.3333n 0 145.3833n {vdd} 146.7333n {vdd} 146.7833n 0 146.8333n 0 146.8833n {vdd} 148.2333n {vdd} 148.2833n 0 148.3333n 0 148.3833n {vdd} 149.7333n {vdd} 149.7833n 0 149.8333n 0 149.8833n {vdd} 151.2333n {vdd} 151.2833n 0 151.3333n 0 151.3833n {vdd} 152.7333n {vdd} 152.7833n 0 152.8333n 0 152.8833n {vdd} 154.2333n {vdd} 154.2833n 0 154.3333n 0 154.3833n {vdd} 155.7333n {vdd} 155.7833n 0 155.8333n 0 155.8833n {vdd} 157.2333n {vdd} 157.2833n 0 157.3333n 0 157.3833n {vdd} 158.7333n {vdd} 158.7833n 0)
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

* The default relative tolerance halves the run time of this long record; a decision rests on
* some 20 mV at X, far above what it changes.
.option reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
save done code0 code1 code2 code3 code4 clk cmp xcol.x xcol.sl xcol.vbn xcol.xcore.mi xcol.rstx
tran 0.1n 788.500n
let x = v(xcol.x)
let sl = v(xcol.sl)
let vbn = v(xcol.vbn)
let mi = v(xcol.xcore.mi)
let rstx = v(xcol.rstx)
wrdata column.txt done code0 code1 code2 code3 code4 clk cmp x sl vbn mi rstx
.endc
.end
