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
+ iref vclamp vcmp b0_a b1_a b2_a b3_a b4_a rstx_a latch_a cmp vdd 0 rigmac_column

* CLOCK AND RESET
VCLK clk_pwl 0 pwl(0 0 0.975000n 0 1.025000n {vdd} 2.016667n {vdd} 2.066667n 0 3.058333n 0) r=0.975000n
VRST rst_pwl 0 pwl(0 0 6n 0 6.05n {vdd})
RCLK clk_pwl clk_in 100
RRST rst_pwl rst_in 100
XCLKBUF clk clk_in vdd 0 sg13g2_buf_1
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
VA0 ain0 0 pwl(0 {vdd} 84.3333n {vdd} 84.3833n 0 109.3333n 0 109.3833n {vdd} 484.3333n {vdd} 484.3833n 0 509.3333n 0 509.3833n {vdd} 584.3333n {vdd} 584.3833n 0 609.3333n 0 609.3833n {vdd} 634.3333n {vdd} 634.3833n 0 709.3333n 0 709.3833n {vdd} 759.3333n {vdd} 759.3833n 0 809.3333n 0 809.3833n {vdd} 859.3333n {vdd} 859.3833n 0 884.3333n 0 884.3833n {vdd} 934.3333n {vdd} 934.3833n 0 984.3333n 0 984.3833n {vdd} 1009.3333n {vdd} 1009.3833n 0 1034.3333n 0 1034.3833n {vdd} 1084.3333n {vdd} 1084.3833n 0 1134.3333n 0 1134.3833n {vdd} 1184.3333n {vdd} 1184.3833n 0)
XIA0 act0 ain0 vdd 0 sg13g2_inv_4
VA1 ain1 0 pwl(0 {vdd} 109.3333n {vdd} 109.3833n 0 134.3333n 0 134.3833n {vdd} 484.3333n {vdd} 484.3833n 0 509.3333n 0 509.3833n {vdd} 584.3333n {vdd} 584.3833n 0 609.3333n 0 609.3833n {vdd} 634.3333n {vdd} 634.3833n 0 709.3333n 0 709.3833n {vdd} 759.3333n {vdd} 759.3833n 0 809.3333n 0 809.3833n {vdd} 859.3333n {vdd} 859.3833n 0 909.3333n 0 909.3833n {vdd} 934.3333n {vdd} 934.3833n 0 984.3333n 0 984.3833n {vdd} 1009.3333n {vdd} 1009.3833n 0 1034.3333n 0 1034.3833n {vdd} 1084.3333n {vdd} 1084.3833n 0 1109.3333n 0 1109.3833n {vdd})
XIA1 act1 ain1 vdd 0 sg13g2_inv_4
VA2 ain2 0 pwl(0 {vdd} 134.3333n {vdd} 134.3833n 0 159.3333n 0 159.3833n {vdd} 484.3333n {vdd} 484.3833n 0 509.3333n 0 509.3833n {vdd} 584.3333n {vdd} 584.3833n 0 609.3333n 0 609.3833n {vdd} 634.3333n {vdd} 634.3833n 0 709.3333n 0 709.3833n {vdd} 759.3333n {vdd} 759.3833n 0 809.3333n 0 809.3833n {vdd} 859.3333n {vdd} 859.3833n 0 909.3333n 0 909.3833n {vdd} 934.3333n {vdd} 934.3833n 0 959.3333n 0 959.3833n {vdd} 1009.3333n {vdd} 1009.3833n 0 1034.3333n 0 1034.3833n {vdd} 1084.3333n {vdd} 1084.3833n 0 1109.3333n 0 1109.3833n {vdd})
XIA2 act2 ain2 vdd 0 sg13g2_inv_4
VA3 ain3 0 pwl(0 {vdd} 159.3333n {vdd} 159.3833n 0 184.3333n 0 184.3833n {vdd} 484.3333n {vdd} 484.3833n 0 509.3333n 0 509.3833n {vdd} 584.3333n {vdd} 584.3833n 0 609.3333n 0 609.3833n {vdd} 634.3333n {vdd} 634.3833n 0 709.3333n 0 709.3833n {vdd} 734.3333n {vdd} 734.3833n 0 809.3333n 0 809.3833n {vdd} 859.3333n {vdd} 859.3833n 0 909.3333n 0 909.3833n {vdd} 934.3333n {vdd} 934.3833n 0 959.3333n 0 959.3833n {vdd} 1009.3333n {vdd} 1009.3833n 0 1034.3333n 0 1034.3833n {vdd} 1084.3333n {vdd} 1084.3833n 0 1109.3333n 0 1109.3833n {vdd} 1134.3333n {vdd} 1134.3833n 0 1159.3333n 0 1159.3833n {vdd})
XIA3 act3 ain3 vdd 0 sg13g2_inv_4
VA4 ain4 0 pwl(0 {vdd} 184.3333n {vdd} 184.3833n 0 209.3333n 0 209.3833n {vdd} 484.3333n {vdd} 484.3833n 0 509.3333n 0 509.3833n {vdd} 584.3333n {vdd} 584.3833n 0 609.3333n 0 609.3833n {vdd} 634.3333n {vdd} 634.3833n 0 709.3333n 0 709.3833n {vdd} 734.3333n {vdd} 734.3833n 0 809.3333n 0 809.3833n {vdd} 859.3333n {vdd} 859.3833n 0 909.3333n 0 909.3833n {vdd} 934.3333n {vdd} 934.3833n 0 959.3333n 0 959.3833n {vdd} 1009.3333n {vdd} 1009.3833n 0 1034.3333n 0 1034.3833n {vdd} 1059.3333n {vdd} 1059.3833n 0 1109.3333n 0 1109.3833n {vdd} 1134.3333n {vdd} 1134.3833n 0 1159.3333n 0 1159.3833n {vdd})
XIA4 act4 ain4 vdd 0 sg13g2_inv_4
VA5 ain5 0 pwl(0 {vdd} 209.3333n {vdd} 209.3833n 0 234.3333n 0 234.3833n {vdd} 484.3333n {vdd} 484.3833n 0 509.3333n 0 509.3833n {vdd} 584.3333n {vdd} 584.3833n 0 609.3333n 0 609.3833n {vdd} 634.3333n {vdd} 634.3833n 0 709.3333n 0 709.3833n {vdd} 734.3333n {vdd} 734.3833n 0 809.3333n 0 809.3833n {vdd} 859.3333n {vdd} 859.3833n 0 909.3333n 0 909.3833n {vdd} 934.3333n {vdd} 934.3833n 0 959.3333n 0 959.3833n {vdd} 984.3333n {vdd} 984.3833n 0 1034.3333n 0 1034.3833n {vdd} 1059.3333n {vdd} 1059.3833n 0 1084.3333n 0 1084.3833n {vdd} 1134.3333n {vdd} 1134.3833n 0 1159.3333n 0 1159.3833n {vdd})
XIA5 act5 ain5 vdd 0 sg13g2_inv_4
VA6 ain6 0 pwl(0 {vdd} 234.3333n {vdd} 234.3833n 0 259.3333n 0 259.3833n {vdd} 484.3333n {vdd} 484.3833n 0 509.3333n 0 509.3833n {vdd} 584.3333n {vdd} 584.3833n 0 609.3333n 0 609.3833n {vdd} 634.3333n {vdd} 634.3833n 0 709.3333n 0 709.3833n {vdd} 734.3333n {vdd} 734.3833n 0 809.3333n 0 809.3833n {vdd} 859.3333n {vdd} 859.3833n 0 959.3333n 0 959.3833n {vdd} 984.3333n {vdd} 984.3833n 0 1034.3333n 0 1034.3833n {vdd} 1059.3333n {vdd} 1059.3833n 0 1084.3333n 0 1084.3833n {vdd} 1134.3333n {vdd} 1134.3833n 0 1159.3333n 0 1159.3833n {vdd})
XIA6 act6 ain6 vdd 0 sg13g2_inv_4
VA7 ain7 0 pwl(0 {vdd} 259.3333n {vdd} 259.3833n 0 284.3333n 0 284.3833n {vdd} 484.3333n {vdd} 484.3833n 0 509.3333n 0 509.3833n {vdd} 584.3333n {vdd} 584.3833n 0 609.3333n 0 609.3833n {vdd} 634.3333n {vdd} 634.3833n 0 709.3333n 0 709.3833n {vdd} 734.3333n {vdd} 734.3833n 0 809.3333n 0 809.3833n {vdd} 834.3333n {vdd} 834.3833n 0 959.3333n 0 959.3833n {vdd} 984.3333n {vdd} 984.3833n 0 1034.3333n 0 1034.3833n {vdd} 1059.3333n {vdd} 1059.3833n 0 1084.3333n 0 1084.3833n {vdd} 1134.3333n {vdd} 1134.3833n 0 1159.3333n 0 1159.3833n {vdd})
XIA7 act7 ain7 vdd 0 sg13g2_inv_4
VA8 ain8 0 pwl(0 {vdd} 284.3333n {vdd} 284.3833n 0 309.3333n 0 309.3833n {vdd} 484.3333n {vdd} 484.3833n 0 509.3333n 0 509.3833n {vdd} 584.3333n {vdd} 584.3833n 0 609.3333n 0 609.3833n {vdd} 634.3333n {vdd} 634.3833n 0 684.3333n 0 684.3833n {vdd} 734.3333n {vdd} 734.3833n 0 784.3333n 0 784.3833n {vdd} 834.3333n {vdd} 834.3833n 0 934.3333n 0 934.3833n {vdd} 984.3333n {vdd} 984.3833n 0 1009.3333n 0 1009.3833n {vdd} 1059.3333n {vdd} 1059.3833n 0 1084.3333n 0 1084.3833n {vdd} 1134.3333n {vdd} 1134.3833n 0 1184.3333n 0 1184.3833n {vdd})
XIA8 act8 ain8 vdd 0 sg13g2_inv_4
VA9 ain9 0 pwl(0 {vdd} 309.3333n {vdd} 309.3833n 0 334.3333n 0 334.3833n {vdd} 484.3333n {vdd} 484.3833n 0 509.3333n 0 509.3833n {vdd} 584.3333n {vdd} 584.3833n 0 609.3333n 0 609.3833n {vdd} 634.3333n {vdd} 634.3833n 0 709.3333n 0 709.3833n {vdd} 734.3333n {vdd} 734.3833n 0 784.3333n 0 784.3833n {vdd} 834.3333n {vdd} 834.3833n 0 884.3333n 0 884.3833n {vdd} 909.3333n {vdd} 909.3833n 0 934.3333n 0 934.3833n {vdd} 984.3333n {vdd} 984.3833n 0 1009.3333n 0 1009.3833n {vdd} 1059.3333n {vdd} 1059.3833n 0 1109.3333n 0 1109.3833n {vdd} 1134.3333n {vdd} 1134.3833n 0 1184.3333n 0 1184.3833n {vdd})
XIA9 act9 ain9 vdd 0 sg13g2_inv_4
VA10 ain10 0 pwl(0 {vdd} 334.3333n {vdd} 334.3833n 0 359.3333n 0 359.3833n {vdd} 484.3333n {vdd} 484.3833n 0 509.3333n 0 509.3833n {vdd} 584.3333n {vdd} 584.3833n 0 609.3333n 0 609.3833n {vdd} 634.3333n {vdd} 634.3833n 0 709.3333n 0 709.3833n {vdd} 734.3333n {vdd} 734.3833n 0 784.3333n 0 784.3833n {vdd} 834.3333n {vdd} 834.3833n 0 884.3333n 0 884.3833n {vdd} 909.3333n {vdd} 909.3833n 0 934.3333n 0 934.3833n {vdd} 984.3333n {vdd} 984.3833n 0 1034.3333n 0 1034.3833n {vdd} 1059.3333n {vdd} 1059.3833n 0 1109.3333n 0 1109.3833n {vdd} 1134.3333n {vdd} 1134.3833n 0 1184.3333n 0 1184.3833n {vdd})
XIA10 act10 ain10 vdd 0 sg13g2_inv_4
VA11 ain11 0 pwl(0 {vdd} 359.3333n {vdd} 359.3833n 0 384.3333n 0 384.3833n {vdd} 484.3333n {vdd} 484.3833n 0 509.3333n 0 509.3833n {vdd} 584.3333n {vdd} 584.3833n 0 609.3333n 0 609.3833n {vdd} 634.3333n {vdd} 634.3833n 0 709.3333n 0 709.3833n {vdd} 734.3333n {vdd} 734.3833n 0 784.3333n 0 784.3833n {vdd} 834.3333n {vdd} 834.3833n 0 884.3333n 0 884.3833n {vdd} 934.3333n {vdd} 934.3833n 0 959.3333n 0 959.3833n {vdd} 984.3333n {vdd} 984.3833n 0 1034.3333n 0 1034.3833n {vdd} 1084.3333n {vdd} 1084.3833n 0 1109.3333n 0 1109.3833n {vdd} 1134.3333n {vdd} 1134.3833n 0 1184.3333n 0 1184.3833n {vdd})
XIA11 act11 ain11 vdd 0 sg13g2_inv_4
VA12 ain12 0 pwl(0 {vdd} 384.3333n {vdd} 384.3833n 0 409.3333n 0 409.3833n {vdd} 484.3333n {vdd} 484.3833n 0 509.3333n 0 509.3833n {vdd} 584.3333n {vdd} 584.3833n 0 609.3333n 0 609.3833n {vdd} 634.3333n {vdd} 634.3833n 0 709.3333n 0 709.3833n {vdd} 734.3333n {vdd} 734.3833n 0 784.3333n 0 784.3833n {vdd} 834.3333n {vdd} 834.3833n 0 884.3333n 0 884.3833n {vdd} 934.3333n {vdd} 934.3833n 0 959.3333n 0 959.3833n {vdd} 984.3333n {vdd} 984.3833n 0 1034.3333n 0 1034.3833n {vdd} 1084.3333n {vdd} 1084.3833n 0 1109.3333n 0 1109.3833n {vdd} 1134.3333n {vdd} 1134.3833n 0 1184.3333n 0 1184.3833n {vdd})
XIA12 act12 ain12 vdd 0 sg13g2_inv_4
VA13 ain13 0 pwl(0 {vdd} 409.3333n {vdd} 409.3833n 0 434.3333n 0 434.3833n {vdd} 484.3333n {vdd} 484.3833n 0 509.3333n 0 509.3833n {vdd} 584.3333n {vdd} 584.3833n 0 609.3333n 0 609.3833n {vdd} 634.3333n {vdd} 634.3833n 0 709.3333n 0 709.3833n {vdd} 734.3333n {vdd} 734.3833n 0 809.3333n 0 809.3833n {vdd} 834.3333n {vdd} 834.3833n 0 884.3333n 0 884.3833n {vdd} 934.3333n {vdd} 934.3833n 0 959.3333n 0 959.3833n {vdd} 984.3333n {vdd} 984.3833n 0 1034.3333n 0 1034.3833n {vdd} 1084.3333n {vdd} 1084.3833n 0 1109.3333n 0 1109.3833n {vdd} 1159.3333n {vdd} 1159.3833n 0)
XIA13 act13 ain13 vdd 0 sg13g2_inv_4
VA14 ain14 0 pwl(0 {vdd} 434.3333n {vdd} 434.3833n 0 459.3333n 0 459.3833n {vdd} 484.3333n {vdd} 484.3833n 0 509.3333n 0 509.3833n {vdd} 584.3333n {vdd} 584.3833n 0 609.3333n 0 609.3833n {vdd} 659.3333n {vdd} 659.3833n 0 709.3333n 0 709.3833n {vdd} 759.3333n {vdd} 759.3833n 0 809.3333n 0 809.3833n {vdd} 834.3333n {vdd} 834.3833n 0 884.3333n 0 884.3833n {vdd} 934.3333n {vdd} 934.3833n 0 959.3333n 0 959.3833n {vdd} 1009.3333n {vdd} 1009.3833n 0 1034.3333n 0 1034.3833n {vdd} 1084.3333n {vdd} 1084.3833n 0 1134.3333n 0 1134.3833n {vdd} 1184.3333n {vdd} 1184.3833n 0)
XIA14 act14 ain14 vdd 0 sg13g2_inv_4
VA15 ain15 0 pwl(0 {vdd} 459.3333n {vdd} 459.3833n 0 509.3333n 0 509.3833n {vdd} 584.3333n {vdd} 584.3833n 0 609.3333n 0 609.3833n {vdd} 634.3333n {vdd} 634.3833n 0 709.3333n 0 709.3833n {vdd} 759.3333n {vdd} 759.3833n 0 809.3333n 0 809.3833n {vdd} 859.3333n {vdd} 859.3833n 0 884.3333n 0 884.3833n {vdd} 934.3333n {vdd} 934.3833n 0 959.3333n 0 959.3833n {vdd} 1009.3333n {vdd} 1009.3833n 0 1059.3333n 0 1059.3833n {vdd} 1084.3333n {vdd} 1084.3833n 0 1134.3333n 0 1134.3833n {vdd} 1184.3333n {vdd} 1184.3833n 0)
XIA15 act15 ain15 vdd 0 sg13g2_inv_4

* WRITES
* Word-line pulses of 1.2 ns, bit lines set 0.3 ns before and held high between writes.
VW0 win0 0 pwl(0 {vdd} 1.8000n {vdd} 1.8500n 0 3.0000n 0 3.0500n {vdd} 35.1333n {vdd} 35.1833n 0 36.3333n 0 36.3833n {vdd} 510.1333n {vdd} 510.1833n 0 511.3333n 0 511.3833n {vdd})
XIW0 wl0 win0 vdd 0 sg13g2_inv_1
VW1 win1 0 pwl(0 {vdd} 3.8000n {vdd} 3.8500n 0 5.0000n 0 5.0500n {vdd} 37.1333n {vdd} 37.1833n 0 38.3333n 0 38.3833n {vdd} 512.1333n {vdd} 512.1833n 0 513.3333n 0 513.3833n {vdd})
XIW1 wl1 win1 vdd 0 sg13g2_inv_1
VW2 win2 0 pwl(0 {vdd} 5.8000n {vdd} 5.8500n 0 7.0000n 0 7.0500n {vdd} 39.1333n {vdd} 39.1833n 0 40.3333n 0 40.3833n {vdd} 514.1333n {vdd} 514.1833n 0 515.3333n 0 515.3833n {vdd})
XIW2 wl2 win2 vdd 0 sg13g2_inv_1
VW3 win3 0 pwl(0 {vdd} 7.8000n {vdd} 7.8500n 0 9.0000n 0 9.0500n {vdd} 41.1333n {vdd} 41.1833n 0 42.3333n 0 42.3833n {vdd} 516.1333n {vdd} 516.1833n 0 517.3333n 0 517.3833n {vdd})
XIW3 wl3 win3 vdd 0 sg13g2_inv_1
VW4 win4 0 pwl(0 {vdd} 9.8000n {vdd} 9.8500n 0 11.0000n 0 11.0500n {vdd} 43.1333n {vdd} 43.1833n 0 44.3333n 0 44.3833n {vdd} 518.1333n {vdd} 518.1833n 0 519.3333n 0 519.3833n {vdd})
XIW4 wl4 win4 vdd 0 sg13g2_inv_1
VW5 win5 0 pwl(0 {vdd} 11.8000n {vdd} 11.8500n 0 13.0000n 0 13.0500n {vdd} 45.1333n {vdd} 45.1833n 0 46.3333n 0 46.3833n {vdd} 520.1333n {vdd} 520.1833n 0 521.3333n 0 521.3833n {vdd})
XIW5 wl5 win5 vdd 0 sg13g2_inv_1
VW6 win6 0 pwl(0 {vdd} 13.8000n {vdd} 13.8500n 0 15.0000n 0 15.0500n {vdd} 47.1333n {vdd} 47.1833n 0 48.3333n 0 48.3833n {vdd} 522.1333n {vdd} 522.1833n 0 523.3333n 0 523.3833n {vdd})
XIW6 wl6 win6 vdd 0 sg13g2_inv_1
VW7 win7 0 pwl(0 {vdd} 15.8000n {vdd} 15.8500n 0 17.0000n 0 17.0500n {vdd} 49.1333n {vdd} 49.1833n 0 50.3333n 0 50.3833n {vdd} 524.1333n {vdd} 524.1833n 0 525.3333n 0 525.3833n {vdd})
XIW7 wl7 win7 vdd 0 sg13g2_inv_1
VW8 win8 0 pwl(0 {vdd} 17.8000n {vdd} 17.8500n 0 19.0000n 0 19.0500n {vdd} 51.1333n {vdd} 51.1833n 0 52.3333n 0 52.3833n {vdd} 526.1333n {vdd} 526.1833n 0 527.3333n 0 527.3833n {vdd})
XIW8 wl8 win8 vdd 0 sg13g2_inv_1
VW9 win9 0 pwl(0 {vdd} 19.8000n {vdd} 19.8500n 0 21.0000n 0 21.0500n {vdd} 53.1333n {vdd} 53.1833n 0 54.3333n 0 54.3833n {vdd} 528.1333n {vdd} 528.1833n 0 529.3333n 0 529.3833n {vdd})
XIW9 wl9 win9 vdd 0 sg13g2_inv_1
VW10 win10 0 pwl(0 {vdd} 21.8000n {vdd} 21.8500n 0 23.0000n 0 23.0500n {vdd} 55.1333n {vdd} 55.1833n 0 56.3333n 0 56.3833n {vdd} 530.1333n {vdd} 530.1833n 0 531.3333n 0 531.3833n {vdd})
XIW10 wl10 win10 vdd 0 sg13g2_inv_1
VW11 win11 0 pwl(0 {vdd} 23.8000n {vdd} 23.8500n 0 25.0000n 0 25.0500n {vdd} 57.1333n {vdd} 57.1833n 0 58.3333n 0 58.3833n {vdd} 532.1333n {vdd} 532.1833n 0 533.3333n 0 533.3833n {vdd})
XIW11 wl11 win11 vdd 0 sg13g2_inv_1
VW12 win12 0 pwl(0 {vdd} 25.8000n {vdd} 25.8500n 0 27.0000n 0 27.0500n {vdd} 59.1333n {vdd} 59.1833n 0 60.3333n 0 60.3833n {vdd} 534.1333n {vdd} 534.1833n 0 535.3333n 0 535.3833n {vdd})
XIW12 wl12 win12 vdd 0 sg13g2_inv_1
VW13 win13 0 pwl(0 {vdd} 27.8000n {vdd} 27.8500n 0 29.0000n 0 29.0500n {vdd} 61.1333n {vdd} 61.1833n 0 62.3333n 0 62.3833n {vdd} 536.1333n {vdd} 536.1833n 0 537.3333n 0 537.3833n {vdd})
XIW13 wl13 win13 vdd 0 sg13g2_inv_1
VW14 win14 0 pwl(0 {vdd} 29.8000n {vdd} 29.8500n 0 31.0000n 0 31.0500n {vdd} 63.1333n {vdd} 63.1833n 0 64.3333n 0 64.3833n {vdd} 538.1333n {vdd} 538.1833n 0 539.3333n 0 539.3833n {vdd})
XIW14 wl14 win14 vdd 0 sg13g2_inv_1
VW15 win15 0 pwl(0 {vdd} 31.8000n {vdd} 31.8500n 0 33.0000n 0 33.0500n {vdd} 65.1333n {vdd} 65.1833n 0 66.3333n 0 66.3833n {vdd} 540.1333n {vdd} 540.1833n 0 541.3333n 0 541.3833n {vdd})
XIW15 wl15 win15 vdd 0 sg13g2_inv_1
VBL blin 0 pwl(0 0 1.5000n 0 1.5500n {vdd} 3.3000n {vdd} 3.3500n 0 5.5000n 0 5.5500n {vdd} 7.3000n {vdd} 7.3500n 0 7.5000n 0 7.5500n {vdd} 9.3000n {vdd} 9.3500n 0 13.5000n 0 13.5500n {vdd} 15.3000n {vdd} 15.3500n 0 19.5000n 0 19.5500n {vdd} 21.3000n {vdd} 21.3500n 0 21.5000n 0 21.5500n {vdd} 23.3000n {vdd} 23.3500n 0 25.5000n 0 25.5500n {vdd} 27.3000n {vdd} 27.3500n 0 31.5000n 0 31.5500n {vdd} 33.3000n {vdd} 33.3500n 0 36.8333n 0 36.8833n {vdd} 38.6333n {vdd} 38.6833n 0 42.8333n 0 42.8833n {vdd} 44.6333n {vdd} 44.6833n 0 44.8333n 0 44.8833n {vdd} 46.6333n {vdd} 46.6833n 0 48.8333n 0 48.8833n {vdd} 50.6333n {vdd} 50.6833n 0 50.8333n 0 50.8833n {vdd} 52.6333n {vdd} 52.6833n 0 56.8333n 0 56.8833n {vdd} 58.6333n {vdd} 58.6833n 0 60.8333n 0 60.8833n {vdd} 62.6333n {vdd} 62.6833n 0 62.8333n 0 62.8833n {vdd} 64.6333n {vdd} 64.6833n 0)
VBLB blbin 0 pwl(0 0 3.5000n 0 3.5500n {vdd} 5.3000n {vdd} 5.3500n 0 9.5000n 0 9.5500n {vdd} 11.3000n {vdd} 11.3500n 0 11.5000n 0 11.5500n {vdd} 13.3000n {vdd} 13.3500n 0 15.5000n 0 15.5500n {vdd} 17.3000n {vdd} 17.3500n 0 17.5000n 0 17.5500n {vdd} 19.3000n {vdd} 19.3500n 0 23.5000n 0 23.5500n {vdd} 25.3000n {vdd} 25.3500n 0 27.5000n 0 27.5500n {vdd} 29.3000n {vdd} 29.3500n 0 29.5000n 0 29.5500n {vdd} 31.3000n {vdd} 31.3500n 0 34.8333n 0 34.8833n {vdd} 36.6333n {vdd} 36.6833n 0 38.8333n 0 38.8833n {vdd} 40.6333n {vdd} 40.6833n 0 40.8333n 0 40.8833n {vdd} 42.6333n {vdd} 42.6833n 0 46.8333n 0 46.8833n {vdd} 48.6333n {vdd} 48.6833n 0 52.8333n 0 52.8833n {vdd} 54.6333n {vdd} 54.6833n 0 54.8333n 0 54.8833n {vdd} 56.6333n {vdd} 56.6833n 0 58.8333n 0 58.8833n {vdd} 60.6333n {vdd} 60.6833n 0 64.8333n 0 64.8833n {vdd} 66.6333n {vdd} 66.6833n 0 509.8333n 0 509.8833n {vdd} 511.6333n {vdd} 511.6833n 0 511.8333n 0 511.8833n {vdd} 513.6333n {vdd} 513.6833n 0 513.8333n 0 513.8833n {vdd} 515.6333n {vdd} 515.6833n 0 515.8333n 0 515.8833n {vdd} 517.6333n {vdd} 517.6833n 0 517.8333n 0 517.8833n {vdd} 519.6333n {vdd} 519.6833n 0 519.8333n 0 519.8833n {vdd} 521.6333n {vdd} 521.6833n 0 521.8333n 0 521.8833n {vdd} 523.6333n {vdd} 523.6833n 0 523.8333n 0 523.8833n {vdd} 525.6333n {vdd} 525.6833n 0 525.8333n 0 525.8833n {vdd} 527.6333n {vdd} 527.6833n 0 527.8333n 0 527.8833n {vdd} 529.6333n {vdd} 529.6833n 0 529.8333n 0 529.8833n {vdd} 531.6333n {vdd} 531.6833n 0 531.8333n 0 531.8833n {vdd} 533.6333n {vdd} 533.6833n 0 533.8333n 0 533.8833n {vdd} 535.6333n {vdd} 535.6833n 0 535.8333n 0 535.8833n {vdd} 537.6333n {vdd} 537.6833n 0 537.8333n 0 537.8833n {vdd} 539.6333n {vdd} 539.6833n 0 539.8333n 0 539.8833n {vdd} 541.6333n {vdd} 541.6833n 0)
XIBL bl blin vdd 0 sg13g2_inv_2
XIBLB blb blbin vdd 0 sg13g2_inv_2

* START
* Cells and the comparator's latch start from a defined state, not the solver's balance point.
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

* The default relative tolerance halves the run time of this long record; a decision rests on
* some 20 mV at X, far above what it changes.
.option reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
save done code0 code1 code2 code3 code4 clk cmp xcol.x xcol.sl xcol.vbn xcol.xcore.mi
tran 0.1n 1213.500n
let x = v(xcol.x)
let sl = v(xcol.sl)
let vbn = v(xcol.vbn)
let mi = v(xcol.xcore.mi)
wrdata column.txt done code0 code1 code2 code3 code4 clk cmp x sl vbn mi
.endc
.end
