rigmac column at 60 MS/s: pattern written and read back, then the 17 counts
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
VCLK clk_pwl 0 pwl(0 0 0.975000n 0 1.025000n {vdd} 1.669444n {vdd} 1.719444n 0 2.363889n 0) r=0.975000n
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
VA0 ain0 0 pwl(0 {vdd} 56.5556n {vdd} 56.6056n 0 73.2222n 0 73.2722n {vdd} 323.2222n {vdd} 323.2722n 0 339.8889n 0 339.9389n {vdd} 389.8889n {vdd} 389.9389n 0 406.5556n 0 406.6056n {vdd} 423.2222n {vdd} 423.2722n 0 473.2222n 0 473.2722n {vdd} 506.5556n {vdd} 506.6056n 0 539.8889n 0 539.9389n {vdd} 573.2222n {vdd} 573.2722n 0 589.8889n 0 589.9389n {vdd} 623.2222n {vdd} 623.2722n 0 656.5556n 0 656.6056n {vdd} 673.2222n {vdd} 673.2722n 0 689.8889n 0 689.9389n {vdd} 723.2222n {vdd} 723.2722n 0 756.5556n 0 756.6056n {vdd} 789.8889n {vdd} 789.9389n 0)
XIA0 act0 ain0 vdd 0 sg13g2_inv_4
VA1 ain1 0 pwl(0 {vdd} 73.2222n {vdd} 73.2722n 0 89.8889n 0 89.9389n {vdd} 323.2222n {vdd} 323.2722n 0 339.8889n 0 339.9389n {vdd} 389.8889n {vdd} 389.9389n 0 406.5556n 0 406.6056n {vdd} 423.2222n {vdd} 423.2722n 0 473.2222n 0 473.2722n {vdd} 506.5556n {vdd} 506.6056n 0 539.8889n 0 539.9389n {vdd} 573.2222n {vdd} 573.2722n 0 606.5556n 0 606.6056n {vdd} 623.2222n {vdd} 623.2722n 0 656.5556n 0 656.6056n {vdd} 673.2222n {vdd} 673.2722n 0 689.8889n 0 689.9389n {vdd} 723.2222n {vdd} 723.2722n 0 739.8889n 0 739.9389n {vdd})
XIA1 act1 ain1 vdd 0 sg13g2_inv_4
VA2 ain2 0 pwl(0 {vdd} 89.8889n {vdd} 89.9389n 0 106.5556n 0 106.6056n {vdd} 323.2222n {vdd} 323.2722n 0 339.8889n 0 339.9389n {vdd} 389.8889n {vdd} 389.9389n 0 406.5556n 0 406.6056n {vdd} 423.2222n {vdd} 423.2722n 0 473.2222n 0 473.2722n {vdd} 506.5556n {vdd} 506.6056n 0 539.8889n 0 539.9389n {vdd} 573.2222n {vdd} 573.2722n 0 606.5556n 0 606.6056n {vdd} 623.2222n {vdd} 623.2722n 0 639.8889n 0 639.9389n {vdd} 673.2222n {vdd} 673.2722n 0 689.8889n 0 689.9389n {vdd} 723.2222n {vdd} 723.2722n 0 739.8889n 0 739.9389n {vdd})
XIA2 act2 ain2 vdd 0 sg13g2_inv_4
VA3 ain3 0 pwl(0 {vdd} 106.5556n {vdd} 106.6056n 0 123.2222n 0 123.2722n {vdd} 323.2222n {vdd} 323.2722n 0 339.8889n 0 339.9389n {vdd} 389.8889n {vdd} 389.9389n 0 406.5556n 0 406.6056n {vdd} 423.2222n {vdd} 423.2722n 0 473.2222n 0 473.2722n {vdd} 489.8889n {vdd} 489.9389n 0 539.8889n 0 539.9389n {vdd} 573.2222n {vdd} 573.2722n 0 606.5556n 0 606.6056n {vdd} 623.2222n {vdd} 623.2722n 0 639.8889n 0 639.9389n {vdd} 673.2222n {vdd} 673.2722n 0 689.8889n 0 689.9389n {vdd} 723.2222n {vdd} 723.2722n 0 739.8889n 0 739.9389n {vdd} 756.5556n {vdd} 756.6056n 0 773.2222n 0 773.2722n {vdd})
XIA3 act3 ain3 vdd 0 sg13g2_inv_4
VA4 ain4 0 pwl(0 {vdd} 123.2222n {vdd} 123.2722n 0 139.8889n 0 139.9389n {vdd} 323.2222n {vdd} 323.2722n 0 339.8889n 0 339.9389n {vdd} 389.8889n {vdd} 389.9389n 0 406.5556n 0 406.6056n {vdd} 423.2222n {vdd} 423.2722n 0 473.2222n 0 473.2722n {vdd} 489.8889n {vdd} 489.9389n 0 539.8889n 0 539.9389n {vdd} 573.2222n {vdd} 573.2722n 0 606.5556n 0 606.6056n {vdd} 623.2222n {vdd} 623.2722n 0 639.8889n 0 639.9389n {vdd} 673.2222n {vdd} 673.2722n 0 689.8889n 0 689.9389n {vdd} 706.5556n {vdd} 706.6056n 0 739.8889n 0 739.9389n {vdd} 756.5556n {vdd} 756.6056n 0 773.2222n 0 773.2722n {vdd})
XIA4 act4 ain4 vdd 0 sg13g2_inv_4
VA5 ain5 0 pwl(0 {vdd} 139.8889n {vdd} 139.9389n 0 156.5556n 0 156.6056n {vdd} 323.2222n {vdd} 323.2722n 0 339.8889n 0 339.9389n {vdd} 389.8889n {vdd} 389.9389n 0 406.5556n 0 406.6056n {vdd} 423.2222n {vdd} 423.2722n 0 473.2222n 0 473.2722n {vdd} 489.8889n {vdd} 489.9389n 0 539.8889n 0 539.9389n {vdd} 573.2222n {vdd} 573.2722n 0 606.5556n 0 606.6056n {vdd} 623.2222n {vdd} 623.2722n 0 639.8889n 0 639.9389n {vdd} 656.5556n {vdd} 656.6056n 0 689.8889n 0 689.9389n {vdd} 706.5556n {vdd} 706.6056n 0 723.2222n 0 723.2722n {vdd} 756.5556n {vdd} 756.6056n 0 773.2222n 0 773.2722n {vdd})
XIA5 act5 ain5 vdd 0 sg13g2_inv_4
VA6 ain6 0 pwl(0 {vdd} 156.5556n {vdd} 156.6056n 0 173.2222n 0 173.2722n {vdd} 323.2222n {vdd} 323.2722n 0 339.8889n 0 339.9389n {vdd} 389.8889n {vdd} 389.9389n 0 406.5556n 0 406.6056n {vdd} 423.2222n {vdd} 423.2722n 0 473.2222n 0 473.2722n {vdd} 489.8889n {vdd} 489.9389n 0 539.8889n 0 539.9389n {vdd} 573.2222n {vdd} 573.2722n 0 639.8889n 0 639.9389n {vdd} 656.5556n {vdd} 656.6056n 0 689.8889n 0 689.9389n {vdd} 706.5556n {vdd} 706.6056n 0 723.2222n 0 723.2722n {vdd} 756.5556n {vdd} 756.6056n 0 773.2222n 0 773.2722n {vdd})
XIA6 act6 ain6 vdd 0 sg13g2_inv_4
VA7 ain7 0 pwl(0 {vdd} 173.2222n {vdd} 173.2722n 0 189.8889n 0 189.9389n {vdd} 323.2222n {vdd} 323.2722n 0 339.8889n 0 339.9389n {vdd} 389.8889n {vdd} 389.9389n 0 406.5556n 0 406.6056n {vdd} 423.2222n {vdd} 423.2722n 0 473.2222n 0 473.2722n {vdd} 489.8889n {vdd} 489.9389n 0 539.8889n 0 539.9389n {vdd} 556.5556n {vdd} 556.6056n 0 639.8889n 0 639.9389n {vdd} 656.5556n {vdd} 656.6056n 0 689.8889n 0 689.9389n {vdd} 706.5556n {vdd} 706.6056n 0 723.2222n 0 723.2722n {vdd} 756.5556n {vdd} 756.6056n 0 773.2222n 0 773.2722n {vdd})
XIA7 act7 ain7 vdd 0 sg13g2_inv_4
VA8 ain8 0 pwl(0 {vdd} 189.8889n {vdd} 189.9389n 0 206.5556n 0 206.6056n {vdd} 323.2222n {vdd} 323.2722n 0 339.8889n 0 339.9389n {vdd} 389.8889n {vdd} 389.9389n 0 406.5556n 0 406.6056n {vdd} 423.2222n {vdd} 423.2722n 0 456.5556n 0 456.6056n {vdd} 489.8889n {vdd} 489.9389n 0 523.2222n 0 523.2722n {vdd} 556.5556n {vdd} 556.6056n 0 623.2222n 0 623.2722n {vdd} 656.5556n {vdd} 656.6056n 0 673.2222n 0 673.2722n {vdd} 706.5556n {vdd} 706.6056n 0 723.2222n 0 723.2722n {vdd} 756.5556n {vdd} 756.6056n 0 789.8889n 0 789.9389n {vdd})
XIA8 act8 ain8 vdd 0 sg13g2_inv_4
VA9 ain9 0 pwl(0 {vdd} 206.5556n {vdd} 206.6056n 0 223.2222n 0 223.2722n {vdd} 323.2222n {vdd} 323.2722n 0 339.8889n 0 339.9389n {vdd} 389.8889n {vdd} 389.9389n 0 406.5556n 0 406.6056n {vdd} 423.2222n {vdd} 423.2722n 0 473.2222n 0 473.2722n {vdd} 489.8889n {vdd} 489.9389n 0 523.2222n 0 523.2722n {vdd} 556.5556n {vdd} 556.6056n 0 589.8889n 0 589.9389n {vdd} 606.5556n {vdd} 606.6056n 0 623.2222n 0 623.2722n {vdd} 656.5556n {vdd} 656.6056n 0 673.2222n 0 673.2722n {vdd} 706.5556n {vdd} 706.6056n 0 739.8889n 0 739.9389n {vdd} 756.5556n {vdd} 756.6056n 0 789.8889n 0 789.9389n {vdd})
XIA9 act9 ain9 vdd 0 sg13g2_inv_4
VA10 ain10 0 pwl(0 {vdd} 223.2222n {vdd} 223.2722n 0 239.8889n 0 239.9389n {vdd} 323.2222n {vdd} 323.2722n 0 339.8889n 0 339.9389n {vdd} 389.8889n {vdd} 389.9389n 0 406.5556n 0 406.6056n {vdd} 423.2222n {vdd} 423.2722n 0 473.2222n 0 473.2722n {vdd} 489.8889n {vdd} 489.9389n 0 523.2222n 0 523.2722n {vdd} 556.5556n {vdd} 556.6056n 0 589.8889n 0 589.9389n {vdd} 606.5556n {vdd} 606.6056n 0 623.2222n 0 623.2722n {vdd} 656.5556n {vdd} 656.6056n 0 689.8889n 0 689.9389n {vdd} 706.5556n {vdd} 706.6056n 0 739.8889n 0 739.9389n {vdd} 756.5556n {vdd} 756.6056n 0 789.8889n 0 789.9389n {vdd})
XIA10 act10 ain10 vdd 0 sg13g2_inv_4
VA11 ain11 0 pwl(0 {vdd} 239.8889n {vdd} 239.9389n 0 256.5556n 0 256.6056n {vdd} 323.2222n {vdd} 323.2722n 0 339.8889n 0 339.9389n {vdd} 389.8889n {vdd} 389.9389n 0 406.5556n 0 406.6056n {vdd} 423.2222n {vdd} 423.2722n 0 473.2222n 0 473.2722n {vdd} 489.8889n {vdd} 489.9389n 0 523.2222n 0 523.2722n {vdd} 556.5556n {vdd} 556.6056n 0 589.8889n 0 589.9389n {vdd} 623.2222n {vdd} 623.2722n 0 639.8889n 0 639.9389n {vdd} 656.5556n {vdd} 656.6056n 0 689.8889n 0 689.9389n {vdd} 723.2222n {vdd} 723.2722n 0 739.8889n 0 739.9389n {vdd} 756.5556n {vdd} 756.6056n 0 789.8889n 0 789.9389n {vdd})
XIA11 act11 ain11 vdd 0 sg13g2_inv_4
VA12 ain12 0 pwl(0 {vdd} 256.5556n {vdd} 256.6056n 0 273.2222n 0 273.2722n {vdd} 323.2222n {vdd} 323.2722n 0 339.8889n 0 339.9389n {vdd} 389.8889n {vdd} 389.9389n 0 406.5556n 0 406.6056n {vdd} 423.2222n {vdd} 423.2722n 0 473.2222n 0 473.2722n {vdd} 489.8889n {vdd} 489.9389n 0 523.2222n 0 523.2722n {vdd} 556.5556n {vdd} 556.6056n 0 589.8889n 0 589.9389n {vdd} 623.2222n {vdd} 623.2722n 0 639.8889n 0 639.9389n {vdd} 656.5556n {vdd} 656.6056n 0 689.8889n 0 689.9389n {vdd} 723.2222n {vdd} 723.2722n 0 739.8889n 0 739.9389n {vdd} 756.5556n {vdd} 756.6056n 0 789.8889n 0 789.9389n {vdd})
XIA12 act12 ain12 vdd 0 sg13g2_inv_4
VA13 ain13 0 pwl(0 {vdd} 273.2222n {vdd} 273.2722n 0 289.8889n 0 289.9389n {vdd} 323.2222n {vdd} 323.2722n 0 339.8889n 0 339.9389n {vdd} 389.8889n {vdd} 389.9389n 0 406.5556n 0 406.6056n {vdd} 423.2222n {vdd} 423.2722n 0 473.2222n 0 473.2722n {vdd} 489.8889n {vdd} 489.9389n 0 539.8889n 0 539.9389n {vdd} 556.5556n {vdd} 556.6056n 0 589.8889n 0 589.9389n {vdd} 623.2222n {vdd} 623.2722n 0 639.8889n 0 639.9389n {vdd} 656.5556n {vdd} 656.6056n 0 689.8889n 0 689.9389n {vdd} 723.2222n {vdd} 723.2722n 0 739.8889n 0 739.9389n {vdd} 773.2222n {vdd} 773.2722n 0)
XIA13 act13 ain13 vdd 0 sg13g2_inv_4
VA14 ain14 0 pwl(0 {vdd} 289.8889n {vdd} 289.9389n 0 306.5556n 0 306.6056n {vdd} 323.2222n {vdd} 323.2722n 0 339.8889n 0 339.9389n {vdd} 389.8889n {vdd} 389.9389n 0 406.5556n 0 406.6056n {vdd} 439.8889n {vdd} 439.9389n 0 473.2222n 0 473.2722n {vdd} 506.5556n {vdd} 506.6056n 0 539.8889n 0 539.9389n {vdd} 556.5556n {vdd} 556.6056n 0 589.8889n 0 589.9389n {vdd} 623.2222n {vdd} 623.2722n 0 639.8889n 0 639.9389n {vdd} 673.2222n {vdd} 673.2722n 0 689.8889n 0 689.9389n {vdd} 723.2222n {vdd} 723.2722n 0 756.5556n 0 756.6056n {vdd} 789.8889n {vdd} 789.9389n 0)
XIA14 act14 ain14 vdd 0 sg13g2_inv_4
VA15 ain15 0 pwl(0 {vdd} 306.5556n {vdd} 306.6056n 0 339.8889n 0 339.9389n {vdd} 389.8889n {vdd} 389.9389n 0 406.5556n 0 406.6056n {vdd} 423.2222n {vdd} 423.2722n 0 473.2222n 0 473.2722n {vdd} 506.5556n {vdd} 506.6056n 0 539.8889n 0 539.9389n {vdd} 573.2222n {vdd} 573.2722n 0 589.8889n 0 589.9389n {vdd} 623.2222n {vdd} 623.2722n 0 639.8889n 0 639.9389n {vdd} 673.2222n {vdd} 673.2722n 0 706.5556n 0 706.6056n {vdd} 723.2222n {vdd} 723.2722n 0 756.5556n 0 756.6056n {vdd} 789.8889n {vdd} 789.9389n 0)
XIA15 act15 ain15 vdd 0 sg13g2_inv_4

* WRITES
* Word-line pulses of 1.2 ns, bit lines set 0.3 ns before and held high between writes.
VW0 win0 0 pwl(0 {vdd} 1.8000n {vdd} 1.8500n 0 3.0000n 0 3.0500n {vdd} 24.0222n {vdd} 24.0722n 0 25.2222n 0 25.2722n {vdd} 340.6889n {vdd} 340.7389n 0 341.8889n 0 341.9389n {vdd})
XIW0 wl0 win0 vdd 0 sg13g2_inv_1
VW1 win1 0 pwl(0 {vdd} 3.8000n {vdd} 3.8500n 0 5.0000n 0 5.0500n {vdd} 26.0222n {vdd} 26.0722n 0 27.2222n 0 27.2722n {vdd} 342.6889n {vdd} 342.7389n 0 343.8889n 0 343.9389n {vdd})
XIW1 wl1 win1 vdd 0 sg13g2_inv_1
VW2 win2 0 pwl(0 {vdd} 5.8000n {vdd} 5.8500n 0 7.0000n 0 7.0500n {vdd} 28.0222n {vdd} 28.0722n 0 29.2222n 0 29.2722n {vdd} 344.6889n {vdd} 344.7389n 0 345.8889n 0 345.9389n {vdd})
XIW2 wl2 win2 vdd 0 sg13g2_inv_1
VW3 win3 0 pwl(0 {vdd} 7.8000n {vdd} 7.8500n 0 9.0000n 0 9.0500n {vdd} 30.0222n {vdd} 30.0722n 0 31.2222n 0 31.2722n {vdd} 346.6889n {vdd} 346.7389n 0 347.8889n 0 347.9389n {vdd})
XIW3 wl3 win3 vdd 0 sg13g2_inv_1
VW4 win4 0 pwl(0 {vdd} 9.8000n {vdd} 9.8500n 0 11.0000n 0 11.0500n {vdd} 32.0222n {vdd} 32.0722n 0 33.2222n 0 33.2722n {vdd} 348.6889n {vdd} 348.7389n 0 349.8889n 0 349.9389n {vdd})
XIW4 wl4 win4 vdd 0 sg13g2_inv_1
VW5 win5 0 pwl(0 {vdd} 11.8000n {vdd} 11.8500n 0 13.0000n 0 13.0500n {vdd} 34.0222n {vdd} 34.0722n 0 35.2222n 0 35.2722n {vdd} 350.6889n {vdd} 350.7389n 0 351.8889n 0 351.9389n {vdd})
XIW5 wl5 win5 vdd 0 sg13g2_inv_1
VW6 win6 0 pwl(0 {vdd} 13.8000n {vdd} 13.8500n 0 15.0000n 0 15.0500n {vdd} 36.0222n {vdd} 36.0722n 0 37.2222n 0 37.2722n {vdd} 352.6889n {vdd} 352.7389n 0 353.8889n 0 353.9389n {vdd})
XIW6 wl6 win6 vdd 0 sg13g2_inv_1
VW7 win7 0 pwl(0 {vdd} 15.8000n {vdd} 15.8500n 0 17.0000n 0 17.0500n {vdd} 38.0222n {vdd} 38.0722n 0 39.2222n 0 39.2722n {vdd} 354.6889n {vdd} 354.7389n 0 355.8889n 0 355.9389n {vdd})
XIW7 wl7 win7 vdd 0 sg13g2_inv_1
VW8 win8 0 pwl(0 {vdd} 17.8000n {vdd} 17.8500n 0 19.0000n 0 19.0500n {vdd} 40.0222n {vdd} 40.0722n 0 41.2222n 0 41.2722n {vdd} 356.6889n {vdd} 356.7389n 0 357.8889n 0 357.9389n {vdd})
XIW8 wl8 win8 vdd 0 sg13g2_inv_1
VW9 win9 0 pwl(0 {vdd} 19.8000n {vdd} 19.8500n 0 21.0000n 0 21.0500n {vdd} 42.0222n {vdd} 42.0722n 0 43.2222n 0 43.2722n {vdd} 358.6889n {vdd} 358.7389n 0 359.8889n 0 359.9389n {vdd})
XIW9 wl9 win9 vdd 0 sg13g2_inv_1
VW10 win10 0 pwl(0 {vdd} 21.8000n {vdd} 21.8500n 0 23.0000n 0 23.0500n {vdd} 44.0222n {vdd} 44.0722n 0 45.2222n 0 45.2722n {vdd} 360.6889n {vdd} 360.7389n 0 361.8889n 0 361.9389n {vdd})
XIW10 wl10 win10 vdd 0 sg13g2_inv_1
VW11 win11 0 pwl(0 {vdd} 23.8000n {vdd} 23.8500n 0 25.0000n 0 25.0500n {vdd} 46.0222n {vdd} 46.0722n 0 47.2222n 0 47.2722n {vdd} 362.6889n {vdd} 362.7389n 0 363.8889n 0 363.9389n {vdd})
XIW11 wl11 win11 vdd 0 sg13g2_inv_1
VW12 win12 0 pwl(0 {vdd} 25.8000n {vdd} 25.8500n 0 27.0000n 0 27.0500n {vdd} 48.0222n {vdd} 48.0722n 0 49.2222n 0 49.2722n {vdd} 364.6889n {vdd} 364.7389n 0 365.8889n 0 365.9389n {vdd})
XIW12 wl12 win12 vdd 0 sg13g2_inv_1
VW13 win13 0 pwl(0 {vdd} 27.8000n {vdd} 27.8500n 0 29.0000n 0 29.0500n {vdd} 50.0222n {vdd} 50.0722n 0 51.2222n 0 51.2722n {vdd} 366.6889n {vdd} 366.7389n 0 367.8889n 0 367.9389n {vdd})
XIW13 wl13 win13 vdd 0 sg13g2_inv_1
VW14 win14 0 pwl(0 {vdd} 29.8000n {vdd} 29.8500n 0 31.0000n 0 31.0500n {vdd} 52.0222n {vdd} 52.0722n 0 53.2222n 0 53.2722n {vdd} 368.6889n {vdd} 368.7389n 0 369.8889n 0 369.9389n {vdd})
XIW14 wl14 win14 vdd 0 sg13g2_inv_1
VW15 win15 0 pwl(0 {vdd} 31.8000n {vdd} 31.8500n 0 33.0000n 0 33.0500n {vdd} 54.0222n {vdd} 54.0722n 0 55.2222n 0 55.2722n {vdd} 370.6889n {vdd} 370.7389n 0 371.8889n 0 371.9389n {vdd})
XIW15 wl15 win15 vdd 0 sg13g2_inv_1
VBL blin 0 pwl(0 0 1.5000n 0 1.5500n {vdd} 3.3000n {vdd} 3.3500n 0 5.5000n 0 5.5500n {vdd} 7.3000n {vdd} 7.3500n 0 7.5000n 0 7.5500n {vdd} 9.3000n {vdd} 9.3500n 0 13.5000n 0 13.5500n {vdd} 15.3000n {vdd} 15.3500n 0 19.5000n 0 19.5500n {vdd} 21.3000n {vdd} 21.3500n 0 21.5000n 0 21.5500n {vdd} 23.3000n {vdd} 23.3500n 0 25.5000n 0 25.5500n {vdd} 27.3000n {vdd} 27.3500n 0 25.7222n 0 25.7722n {vdd} 27.5222n {vdd} 27.5722n 0 31.5000n 0 31.5500n {vdd} 33.3000n {vdd} 33.3500n 0 31.7222n 0 31.7722n {vdd} 33.5222n {vdd} 33.5722n 0 33.7222n 0 33.7722n {vdd} 35.5222n {vdd} 35.5722n 0 37.7222n 0 37.7722n {vdd} 39.5222n {vdd} 39.5722n 0 39.7222n 0 39.7722n {vdd} 41.5222n {vdd} 41.5722n 0 45.7222n 0 45.7722n {vdd} 47.5222n {vdd} 47.5722n 0 49.7222n 0 49.7722n {vdd} 51.5222n {vdd} 51.5722n 0 51.7222n 0 51.7722n {vdd} 53.5222n {vdd} 53.5722n 0)
VBLB blbin 0 pwl(0 0 3.5000n 0 3.5500n {vdd} 5.3000n {vdd} 5.3500n 0 9.5000n 0 9.5500n {vdd} 11.3000n {vdd} 11.3500n 0 11.5000n 0 11.5500n {vdd} 13.3000n {vdd} 13.3500n 0 15.5000n 0 15.5500n {vdd} 17.3000n {vdd} 17.3500n 0 17.5000n 0 17.5500n {vdd} 19.3000n {vdd} 19.3500n 0 23.5000n 0 23.5500n {vdd} 25.3000n {vdd} 25.3500n 0 23.7222n 0 23.7722n {vdd} 25.5222n {vdd} 25.5722n 0 27.5000n 0 27.5500n {vdd} 29.3000n {vdd} 29.3500n 0 27.7222n 0 27.7722n {vdd} 29.5222n {vdd} 29.5722n 0 29.5000n 0 29.5500n {vdd} 31.3000n {vdd} 31.3500n 0 29.7222n 0 29.7722n {vdd} 31.5222n {vdd} 31.5722n 0 35.7222n 0 35.7722n {vdd} 37.5222n {vdd} 37.5722n 0 41.7222n 0 41.7722n {vdd} 43.5222n {vdd} 43.5722n 0 43.7222n 0 43.7722n {vdd} 45.5222n {vdd} 45.5722n 0 47.7222n 0 47.7722n {vdd} 49.5222n {vdd} 49.5722n 0 53.7222n 0 53.7722n {vdd} 55.5222n {vdd} 55.5722n 0 340.3889n 0 340.4389n {vdd} 342.1889n {vdd} 342.2389n 0 342.3889n 0 342.4389n {vdd} 344.1889n {vdd} 344.2389n 0 344.3889n 0 344.4389n {vdd} 346.1889n {vdd} 346.2389n 0 346.3889n 0 346.4389n {vdd} 348.1889n {vdd} 348.2389n 0 348.3889n 0 348.4389n {vdd} 350.1889n {vdd} 350.2389n 0 350.3889n 0 350.4389n {vdd} 352.1889n {vdd} 352.2389n 0 352.3889n 0 352.4389n {vdd} 354.1889n {vdd} 354.2389n 0 354.3889n 0 354.4389n {vdd} 356.1889n {vdd} 356.2389n 0 356.3889n 0 356.4389n {vdd} 358.1889n {vdd} 358.2389n 0 358.3889n 0 358.4389n {vdd} 360.1889n {vdd} 360.2389n 0 360.3889n 0 360.4389n {vdd} 362.1889n {vdd} 362.2389n 0 362.3889n 0 362.4389n {vdd} 364.1889n {vdd} 364.2389n 0 364.3889n 0 364.4389n {vdd} 366.1889n {vdd} 366.2389n 0 366.3889n 0 366.4389n {vdd} 368.1889n {vdd} 368.2389n 0 368.3889n 0 368.4389n {vdd} 370.1889n {vdd} 370.2389n 0 370.3889n 0 370.4389n {vdd} 372.1889n {vdd} 372.2389n 0)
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
tran 0.1n 809.333n
let x = v(xcol.x)
let sl = v(xcol.sl)
let vbn = v(xcol.vbn)
let mi = v(xcol.xcore.mi)
wrdata column.txt done code0 code1 code2 code3 code4 clk cmp x sl vbn mi
.endc
.end
