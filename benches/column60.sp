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
+ iref vclamp vcmp b0_a b1_a b2_a b3_a b4_a rstx_a latch_a cmp clk_in clk vdd vdd 0 rigmac_column

* CLOCK AND RESET
VCLK clk_pwl 0 pwl(0 0 0.975000n 0 1.025000n {vdd} 1.669444n {vdd} 1.719444n 0 2.363889n 0) r=0.975000n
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
VA0 ain0 0 pwl(0 {vdd} 57.9444n {vdd} 57.9944n 0 74.6111n 0 74.6611n {vdd} 91.2778n {vdd} 91.3278n 0 107.9444n 0 107.9944n {vdd} 141.2778n {vdd} 141.3278n 0 157.9444n 0 157.9944n {vdd} 174.6111n {vdd} 174.6611n 0 224.6111n 0 224.6611n {vdd} 241.2778n {vdd} 241.3278n 0 291.2778n 0 291.3278n {vdd} 324.6111n {vdd} 324.6611n 0 357.9444n 0 357.9944n {vdd} 374.6111n {vdd} 374.6611n 0 391.2778n 0 391.3278n {vdd} 407.9444n {vdd} 407.9944n 0 441.2778n 0 441.3278n {vdd} 457.9444n {vdd} 457.9944n 0 474.6111n 0 474.6611n {vdd} 507.9444n {vdd} 507.9944n 0 524.6111n 0 524.6611n {vdd})
XIA0 act0 ain0 vdd 0 sg13g2_inv_4
VA1 ain1 0 pwl(0 {vdd} 74.6111n {vdd} 74.6611n 0 107.9444n 0 107.9944n {vdd} 141.2778n {vdd} 141.3278n 0 157.9444n 0 157.9944n {vdd} 174.6111n {vdd} 174.6611n 0 224.6111n 0 224.6611n {vdd} 241.2778n {vdd} 241.3278n 0 291.2778n 0 291.3278n {vdd} 324.6111n {vdd} 324.6611n 0 391.2778n 0 391.3278n {vdd} 407.9444n {vdd} 407.9944n 0 441.2778n 0 441.3278n {vdd} 457.9444n {vdd} 457.9944n 0 474.6111n 0 474.6611n {vdd} 507.9444n {vdd} 507.9944n 0 524.6111n 0 524.6611n {vdd})
XIA1 act1 ain1 vdd 0 sg13g2_inv_4
VA2 ain2 0 pwl(0 {vdd} 57.9444n {vdd} 57.9944n 0 74.6111n 0 74.6611n {vdd} 91.2778n {vdd} 91.3278n 0 107.9444n 0 107.9944n {vdd} 141.2778n {vdd} 141.3278n 0 157.9444n 0 157.9944n {vdd} 174.6111n {vdd} 174.6611n 0 224.6111n 0 224.6611n {vdd} 241.2778n {vdd} 241.3278n 0 291.2778n 0 291.3278n {vdd} 307.9444n {vdd} 307.9944n 0 391.2778n 0 391.3278n {vdd} 407.9444n {vdd} 407.9944n 0 441.2778n 0 441.3278n {vdd} 457.9444n {vdd} 457.9944n 0 474.6111n 0 474.6611n {vdd} 507.9444n {vdd} 507.9944n 0 524.6111n 0 524.6611n {vdd})
XIA2 act2 ain2 vdd 0 sg13g2_inv_4
VA3 ain3 0 pwl(0 {vdd} 57.9444n {vdd} 57.9944n 0 74.6111n 0 74.6611n {vdd} 91.2778n {vdd} 91.3278n 0 107.9444n 0 107.9944n {vdd} 141.2778n {vdd} 141.3278n 0 157.9444n 0 157.9944n {vdd} 174.6111n {vdd} 174.6611n 0 207.9444n 0 207.9944n {vdd} 241.2778n {vdd} 241.3278n 0 274.6111n 0 274.6611n {vdd} 307.9444n {vdd} 307.9944n 0 374.6111n 0 374.6611n {vdd} 407.9444n {vdd} 407.9944n 0 424.6111n 0 424.6611n {vdd} 457.9444n {vdd} 457.9944n 0 474.6111n 0 474.6611n {vdd} 507.9444n {vdd} 507.9944n 0 541.2778n 0 541.3278n {vdd})
XIA3 act3 ain3 vdd 0 sg13g2_inv_4
VA4 ain4 0 pwl(0 {vdd} 74.6111n {vdd} 74.6611n 0 107.9444n 0 107.9944n {vdd} 141.2778n {vdd} 141.3278n 0 157.9444n 0 157.9944n {vdd} 174.6111n {vdd} 174.6611n 0 224.6111n 0 224.6611n {vdd} 241.2778n {vdd} 241.3278n 0 274.6111n 0 274.6611n {vdd} 307.9444n {vdd} 307.9944n 0 341.2778n 0 341.3278n {vdd} 357.9444n {vdd} 357.9944n 0 374.6111n 0 374.6611n {vdd} 407.9444n {vdd} 407.9944n 0 424.6111n 0 424.6611n {vdd} 457.9444n {vdd} 457.9944n 0 491.2778n 0 491.3278n {vdd} 507.9444n {vdd} 507.9944n 0 541.2778n 0 541.3278n {vdd})
XIA4 act4 ain4 vdd 0 sg13g2_inv_4
VA5 ain5 0 pwl(0 {vdd} 74.6111n {vdd} 74.6611n 0 107.9444n 0 107.9944n {vdd} 141.2778n {vdd} 141.3278n 0 157.9444n 0 157.9944n {vdd} 174.6111n {vdd} 174.6611n 0 224.6111n 0 224.6611n {vdd} 241.2778n {vdd} 241.3278n 0 274.6111n 0 274.6611n {vdd} 307.9444n {vdd} 307.9944n 0 341.2778n 0 341.3278n {vdd} 357.9444n {vdd} 357.9944n 0 374.6111n 0 374.6611n {vdd} 407.9444n {vdd} 407.9944n 0 441.2778n 0 441.3278n {vdd} 457.9444n {vdd} 457.9944n 0 491.2778n 0 491.3278n {vdd} 507.9444n {vdd} 507.9944n 0 541.2778n 0 541.3278n {vdd})
XIA5 act5 ain5 vdd 0 sg13g2_inv_4
VA6 ain6 0 pwl(0 {vdd} 57.9444n {vdd} 57.9944n 0 74.6111n 0 74.6611n {vdd} 91.2778n {vdd} 91.3278n 0 107.9444n 0 107.9944n {vdd} 141.2778n {vdd} 141.3278n 0 157.9444n 0 157.9944n {vdd} 174.6111n {vdd} 174.6611n 0 224.6111n 0 224.6611n {vdd} 241.2778n {vdd} 241.3278n 0 274.6111n 0 274.6611n {vdd} 307.9444n {vdd} 307.9944n 0 341.2778n 0 341.3278n {vdd} 374.6111n {vdd} 374.6611n 0 391.2778n 0 391.3278n {vdd} 407.9444n {vdd} 407.9944n 0 441.2778n 0 441.3278n {vdd} 474.6111n {vdd} 474.6611n 0 491.2778n 0 491.3278n {vdd} 507.9444n {vdd} 507.9944n 0 541.2778n 0 541.3278n {vdd})
XIA6 act6 ain6 vdd 0 sg13g2_inv_4
VA7 ain7 0 pwl(0 {vdd} 74.6111n {vdd} 74.6611n 0 107.9444n 0 107.9944n {vdd} 141.2778n {vdd} 141.3278n 0 157.9444n 0 157.9944n {vdd} 174.6111n {vdd} 174.6611n 0 224.6111n 0 224.6611n {vdd} 241.2778n {vdd} 241.3278n 0 274.6111n 0 274.6611n {vdd} 307.9444n {vdd} 307.9944n 0 341.2778n 0 341.3278n {vdd} 374.6111n {vdd} 374.6611n 0 391.2778n 0 391.3278n {vdd} 407.9444n {vdd} 407.9944n 0 441.2778n 0 441.3278n {vdd} 474.6111n {vdd} 474.6611n 0 491.2778n 0 491.3278n {vdd} 507.9444n {vdd} 507.9944n 0 541.2778n 0 541.3278n {vdd})
XIA7 act7 ain7 vdd 0 sg13g2_inv_4
VA8 ain8 0 pwl(0 {vdd} 74.6111n {vdd} 74.6611n 0 107.9444n 0 107.9944n {vdd} 141.2778n {vdd} 141.3278n 0 157.9444n 0 157.9944n {vdd} 174.6111n {vdd} 174.6611n 0 224.6111n 0 224.6611n {vdd} 241.2778n {vdd} 241.3278n 0 291.2778n 0 291.3278n {vdd} 307.9444n {vdd} 307.9944n 0 341.2778n 0 341.3278n {vdd} 374.6111n {vdd} 374.6611n 0 391.2778n 0 391.3278n {vdd} 407.9444n {vdd} 407.9944n 0 441.2778n 0 441.3278n {vdd} 474.6111n {vdd} 474.6611n 0 491.2778n 0 491.3278n {vdd} 524.6111n {vdd} 524.6611n 0)
XIA8 act8 ain8 vdd 0 sg13g2_inv_4
VA9 ain9 0 pwl(0 {vdd} 57.9444n {vdd} 57.9944n 0 74.6111n 0 74.6611n {vdd} 91.2778n {vdd} 91.3278n 0 107.9444n 0 107.9944n {vdd} 141.2778n {vdd} 141.3278n 0 157.9444n 0 157.9944n {vdd} 191.2778n {vdd} 191.3278n 0 224.6111n 0 224.6611n {vdd} 257.9444n {vdd} 257.9944n 0 291.2778n 0 291.3278n {vdd} 307.9444n {vdd} 307.9944n 0 341.2778n 0 341.3278n {vdd} 374.6111n {vdd} 374.6611n 0 391.2778n 0 391.3278n {vdd} 424.6111n {vdd} 424.6611n 0 441.2778n 0 441.3278n {vdd} 474.6111n {vdd} 474.6611n 0 507.9444n 0 507.9944n {vdd} 541.2778n {vdd} 541.3278n 0)
XIA9 act9 ain9 vdd 0 sg13g2_inv_4
VA10 ain10 0 pwl(0 {vdd} 57.9444n {vdd} 57.9944n 0 74.6111n 0 74.6611n {vdd} 91.2778n {vdd} 91.3278n 0 107.9444n 0 107.9944n {vdd} 141.2778n {vdd} 141.3278n 0 157.9444n 0 157.9944n {vdd} 174.6111n {vdd} 174.6611n 0 224.6111n 0 224.6611n {vdd} 257.9444n {vdd} 257.9944n 0 291.2778n 0 291.3278n {vdd} 324.6111n {vdd} 324.6611n 0 341.2778n 0 341.3278n {vdd} 374.6111n {vdd} 374.6611n 0 391.2778n 0 391.3278n {vdd} 424.6111n {vdd} 424.6611n 0 457.9444n 0 457.9944n {vdd} 474.6111n {vdd} 474.6611n 0 507.9444n 0 507.9944n {vdd} 541.2778n {vdd} 541.3278n 0)
XIA10 act10 ain10 vdd 0 sg13g2_inv_4
VA11 ain11 0 pwl(0 {vdd} 74.6111n {vdd} 74.6611n 0 107.9444n 0 107.9944n {vdd} 141.2778n {vdd} 141.3278n 0 157.9444n 0 157.9944n {vdd} 174.6111n {vdd} 174.6611n 0 224.6111n 0 224.6611n {vdd} 257.9444n {vdd} 257.9944n 0 291.2778n 0 291.3278n {vdd} 324.6111n {vdd} 324.6611n 0 341.2778n 0 341.3278n {vdd} 374.6111n {vdd} 374.6611n 0 407.9444n 0 407.9944n {vdd} 424.6111n {vdd} 424.6611n 0 441.2778n 0 441.3278n {vdd} 474.6111n {vdd} 474.6611n 0 507.9444n 0 507.9944n {vdd} 541.2778n {vdd} 541.3278n 0)
XIA11 act11 ain11 vdd 0 sg13g2_inv_4
VA12 ain12 0 pwl(0 {vdd} 57.9444n {vdd} 57.9944n 0 74.6111n 0 74.6611n {vdd} 91.2778n {vdd} 91.3278n 0 107.9444n 0 107.9944n {vdd} 141.2778n {vdd} 141.3278n 0 157.9444n 0 157.9944n {vdd} 174.6111n {vdd} 174.6611n 0 224.6111n 0 224.6611n {vdd} 257.9444n {vdd} 257.9944n 0 291.2778n 0 291.3278n {vdd} 324.6111n {vdd} 324.6611n 0 357.9444n 0 357.9944n {vdd} 374.6111n {vdd} 374.6611n 0 407.9444n 0 407.9944n {vdd} 424.6111n {vdd} 424.6611n 0 441.2778n 0 441.3278n {vdd} 474.6111n {vdd} 474.6611n 0 491.2778n 0 491.3278n {vdd})
XIA12 act12 ain12 vdd 0 sg13g2_inv_4
VA13 ain13 0 pwl(0 {vdd} 74.6111n {vdd} 74.6611n 0 107.9444n 0 107.9944n {vdd} 141.2778n {vdd} 141.3278n 0 157.9444n 0 157.9944n {vdd} 174.6111n {vdd} 174.6611n 0 224.6111n 0 224.6611n {vdd} 257.9444n {vdd} 257.9944n 0 291.2778n 0 291.3278n {vdd} 324.6111n {vdd} 324.6611n 0 357.9444n 0 357.9944n {vdd} 374.6111n {vdd} 374.6611n 0 391.2778n 0 391.3278n {vdd} 424.6111n {vdd} 424.6611n 0 441.2778n 0 441.3278n {vdd} 474.6111n {vdd} 474.6611n 0 491.2778n 0 491.3278n {vdd})
XIA13 act13 ain13 vdd 0 sg13g2_inv_4
VA14 ain14 0 pwl(0 {vdd} 74.6111n {vdd} 74.6611n 0 107.9444n 0 107.9944n {vdd} 141.2778n {vdd} 141.3278n 0 157.9444n 0 157.9944n {vdd} 174.6111n {vdd} 174.6611n 0 224.6111n 0 224.6611n {vdd} 241.2778n {vdd} 241.3278n 0 291.2778n 0 291.3278n {vdd} 324.6111n {vdd} 324.6611n 0 357.9444n 0 357.9944n {vdd} 374.6111n {vdd} 374.6611n 0 391.2778n 0 391.3278n {vdd} 424.6111n {vdd} 424.6611n 0 441.2778n 0 441.3278n {vdd} 474.6111n {vdd} 474.6611n 0 491.2778n 0 491.3278n {vdd} 507.9444n {vdd} 507.9944n 0 524.6111n 0 524.6611n {vdd})
XIA14 act14 ain14 vdd 0 sg13g2_inv_4
VA15 ain15 0 pwl(0 {vdd} 57.9444n {vdd} 57.9944n 0 74.6111n 0 74.6611n {vdd} 91.2778n {vdd} 91.3278n 0 107.9444n 0 107.9944n {vdd} 141.2778n {vdd} 141.3278n 0 157.9444n 0 157.9944n {vdd} 174.6111n {vdd} 174.6611n 0 224.6111n 0 224.6611n {vdd} 241.2778n {vdd} 241.3278n 0 291.2778n 0 291.3278n {vdd} 324.6111n {vdd} 324.6611n 0 357.9444n 0 357.9944n {vdd} 374.6111n {vdd} 374.6611n 0 391.2778n 0 391.3278n {vdd} 424.6111n {vdd} 424.6611n 0 441.2778n 0 441.3278n {vdd} 457.9444n {vdd} 457.9944n 0 491.2778n 0 491.3278n {vdd} 507.9444n {vdd} 507.9944n 0 524.6111n 0 524.6611n {vdd})
XIA15 act15 ain15 vdd 0 sg13g2_inv_4

* WRITES
* Word-line pulses of 1 ns, bit lines set 0.2 ns before and held high between writes.
VW0 win0 0 pwl(0 {vdd} 1.7000n {vdd} 1.7500n 0 2.7000n 0 2.7500n {vdd} 25.3111n {vdd} 25.3611n 0 26.3111n 0 26.3611n {vdd} 108.6444n {vdd} 108.6944n 0 109.6444n 0 109.6944n {vdd})
XIW0 wl0 win0 vdd 0 sg13g2_inv_1
VW1 win1 0 pwl(0 {vdd} 3.2000n {vdd} 3.2500n 0 4.2000n 0 4.2500n {vdd} 26.8111n {vdd} 26.8611n 0 27.8111n 0 27.8611n {vdd} 110.1444n {vdd} 110.1944n 0 111.1444n 0 111.1944n {vdd})
XIW1 wl1 win1 vdd 0 sg13g2_inv_1
VW2 win2 0 pwl(0 {vdd} 4.7000n {vdd} 4.7500n 0 5.7000n 0 5.7500n {vdd} 28.3111n {vdd} 28.3611n 0 29.3111n 0 29.3611n {vdd} 111.6444n {vdd} 111.6944n 0 112.6444n 0 112.6944n {vdd})
XIW2 wl2 win2 vdd 0 sg13g2_inv_1
VW3 win3 0 pwl(0 {vdd} 6.2000n {vdd} 6.2500n 0 7.2000n 0 7.2500n {vdd} 29.8111n {vdd} 29.8611n 0 30.8111n 0 30.8611n {vdd} 113.1444n {vdd} 113.1944n 0 114.1444n 0 114.1944n {vdd})
XIW3 wl3 win3 vdd 0 sg13g2_inv_1
VW4 win4 0 pwl(0 {vdd} 7.7000n {vdd} 7.7500n 0 8.7000n 0 8.7500n {vdd} 31.3111n {vdd} 31.3611n 0 32.3111n 0 32.3611n {vdd} 114.6444n {vdd} 114.6944n 0 115.6444n 0 115.6944n {vdd})
XIW4 wl4 win4 vdd 0 sg13g2_inv_1
VW5 win5 0 pwl(0 {vdd} 9.2000n {vdd} 9.2500n 0 10.2000n 0 10.2500n {vdd} 32.8111n {vdd} 32.8611n 0 33.8111n 0 33.8611n {vdd} 116.1444n {vdd} 116.1944n 0 117.1444n 0 117.1944n {vdd})
XIW5 wl5 win5 vdd 0 sg13g2_inv_1
VW6 win6 0 pwl(0 {vdd} 10.7000n {vdd} 10.7500n 0 11.7000n 0 11.7500n {vdd} 34.3111n {vdd} 34.3611n 0 35.3111n 0 35.3611n {vdd} 117.6444n {vdd} 117.6944n 0 118.6444n 0 118.6944n {vdd})
XIW6 wl6 win6 vdd 0 sg13g2_inv_1
VW7 win7 0 pwl(0 {vdd} 12.2000n {vdd} 12.2500n 0 13.2000n 0 13.2500n {vdd} 35.8111n {vdd} 35.8611n 0 36.8111n 0 36.8611n {vdd} 119.1444n {vdd} 119.1944n 0 120.1444n 0 120.1944n {vdd})
XIW7 wl7 win7 vdd 0 sg13g2_inv_1
VW8 win8 0 pwl(0 {vdd} 13.7000n {vdd} 13.7500n 0 14.7000n 0 14.7500n {vdd} 37.3111n {vdd} 37.3611n 0 38.3111n 0 38.3611n {vdd} 120.6444n {vdd} 120.6944n 0 121.6444n 0 121.6944n {vdd})
XIW8 wl8 win8 vdd 0 sg13g2_inv_1
VW9 win9 0 pwl(0 {vdd} 15.2000n {vdd} 15.2500n 0 16.2000n 0 16.2500n {vdd} 38.8111n {vdd} 38.8611n 0 39.8111n 0 39.8611n {vdd} 122.1444n {vdd} 122.1944n 0 123.1444n 0 123.1944n {vdd})
XIW9 wl9 win9 vdd 0 sg13g2_inv_1
VW10 win10 0 pwl(0 {vdd} 16.7000n {vdd} 16.7500n 0 17.7000n 0 17.7500n {vdd} 40.3111n {vdd} 40.3611n 0 41.3111n 0 41.3611n {vdd} 123.6444n {vdd} 123.6944n 0 124.6444n 0 124.6944n {vdd})
XIW10 wl10 win10 vdd 0 sg13g2_inv_1
VW11 win11 0 pwl(0 {vdd} 18.2000n {vdd} 18.2500n 0 19.2000n 0 19.2500n {vdd} 41.8111n {vdd} 41.8611n 0 42.8111n 0 42.8611n {vdd} 125.1444n {vdd} 125.1944n 0 126.1444n 0 126.1944n {vdd})
XIW11 wl11 win11 vdd 0 sg13g2_inv_1
VW12 win12 0 pwl(0 {vdd} 19.7000n {vdd} 19.7500n 0 20.7000n 0 20.7500n {vdd} 43.3111n {vdd} 43.3611n 0 44.3111n 0 44.3611n {vdd} 126.6444n {vdd} 126.6944n 0 127.6444n 0 127.6944n {vdd})
XIW12 wl12 win12 vdd 0 sg13g2_inv_1
VW13 win13 0 pwl(0 {vdd} 21.2000n {vdd} 21.2500n 0 22.2000n 0 22.2500n {vdd} 44.8111n {vdd} 44.8611n 0 45.8111n 0 45.8611n {vdd} 128.1444n {vdd} 128.1944n 0 129.1444n 0 129.1944n {vdd})
XIW13 wl13 win13 vdd 0 sg13g2_inv_1
VW14 win14 0 pwl(0 {vdd} 22.7000n {vdd} 22.7500n 0 23.7000n 0 23.7500n {vdd} 46.3111n {vdd} 46.3611n 0 47.3111n 0 47.3611n {vdd} 129.6444n {vdd} 129.6944n 0 130.6444n 0 130.6944n {vdd})
XIW14 wl14 win14 vdd 0 sg13g2_inv_1
VW15 win15 0 pwl(0 {vdd} 24.2000n {vdd} 24.2500n 0 25.2000n 0 25.2500n {vdd} 47.8111n {vdd} 47.8611n 0 48.8111n 0 48.8611n {vdd} 131.1444n {vdd} 131.1944n 0 132.1444n 0 132.1944n {vdd})
XIW15 wl15 win15 vdd 0 sg13g2_inv_1
VBL blin 0 pwl(0 0 1.5000n 0 1.5500n {vdd} 2.9000n {vdd} 2.9500n 0 4.5000n 0 4.5500n {vdd} 5.9000n {vdd} 5.9500n 0 6.0000n 0 6.0500n {vdd} 7.4000n {vdd} 7.4500n 0 10.5000n 0 10.5500n {vdd} 11.9000n {vdd} 11.9500n 0 15.0000n 0 15.0500n {vdd} 16.4000n {vdd} 16.4500n 0 16.5000n 0 16.5500n {vdd} 17.9000n {vdd} 17.9500n 0 19.5000n 0 19.5500n {vdd} 20.9000n {vdd} 20.9500n 0 24.0000n 0 24.0500n {vdd} 25.4000n {vdd} 25.4500n 0 26.6111n 0 26.6611n {vdd} 28.0111n {vdd} 28.0611n 0 31.1111n 0 31.1611n {vdd} 32.5111n {vdd} 32.5611n 0 32.6111n 0 32.6611n {vdd} 34.0111n {vdd} 34.0611n 0 35.6111n 0 35.6611n {vdd} 37.0111n {vdd} 37.0611n 0 37.1111n 0 37.1611n {vdd} 38.5111n {vdd} 38.5611n 0 41.6111n 0 41.6611n {vdd} 43.0111n {vdd} 43.0611n 0 44.6111n 0 44.6611n {vdd} 46.0111n {vdd} 46.0611n 0 46.1111n 0 46.1611n {vdd} 47.5111n {vdd} 47.5611n 0)
VBLB blbin 0 pwl(0 0 3.0000n 0 3.0500n {vdd} 4.4000n {vdd} 4.4500n 0 7.5000n 0 7.5500n {vdd} 8.9000n {vdd} 8.9500n 0 9.0000n 0 9.0500n {vdd} 10.4000n {vdd} 10.4500n 0 12.0000n 0 12.0500n {vdd} 13.4000n {vdd} 13.4500n 0 13.5000n 0 13.5500n {vdd} 14.9000n {vdd} 14.9500n 0 18.0000n 0 18.0500n {vdd} 19.4000n {vdd} 19.4500n 0 21.0000n 0 21.0500n {vdd} 22.4000n {vdd} 22.4500n 0 22.5000n 0 22.5500n {vdd} 23.9000n {vdd} 23.9500n 0 25.1111n 0 25.1611n {vdd} 26.5111n {vdd} 26.5611n 0 28.1111n 0 28.1611n {vdd} 29.5111n {vdd} 29.5611n 0 29.6111n 0 29.6611n {vdd} 31.0111n {vdd} 31.0611n 0 34.1111n 0 34.1611n {vdd} 35.5111n {vdd} 35.5611n 0 38.6111n 0 38.6611n {vdd} 40.0111n {vdd} 40.0611n 0 40.1111n 0 40.1611n {vdd} 41.5111n {vdd} 41.5611n 0 43.1111n 0 43.1611n {vdd} 44.5111n {vdd} 44.5611n 0 47.6111n 0 47.6611n {vdd} 49.0111n {vdd} 49.0611n 0 108.4444n 0 108.4944n {vdd} 109.8444n {vdd} 109.8944n 0 109.9444n 0 109.9944n {vdd} 111.3444n {vdd} 111.3944n 0 111.4444n 0 111.4944n {vdd} 112.8444n {vdd} 112.8944n 0 112.9444n 0 112.9944n {vdd} 114.3444n {vdd} 114.3944n 0 114.4444n 0 114.4944n {vdd} 115.8444n {vdd} 115.8944n 0 115.9444n 0 115.9944n {vdd} 117.3444n {vdd} 117.3944n 0 117.4444n 0 117.4944n {vdd} 118.8444n {vdd} 118.8944n 0 118.9444n 0 118.9944n {vdd} 120.3444n {vdd} 120.3944n 0 120.4444n 0 120.4944n {vdd} 121.8444n {vdd} 121.8944n 0 121.9444n 0 121.9944n {vdd} 123.3444n {vdd} 123.3944n 0 123.4444n 0 123.4944n {vdd} 124.8444n {vdd} 124.8944n 0 124.9444n 0 124.9944n {vdd} 126.3444n {vdd} 126.3944n 0 126.4444n 0 126.4944n {vdd} 127.8444n {vdd} 127.8944n 0 127.9444n 0 127.9944n {vdd} 129.3444n {vdd} 129.3944n 0 129.4444n 0 129.4944n {vdd} 130.8444n {vdd} 130.8944n 0 130.9444n 0 130.9944n {vdd} 132.3444n {vdd} 132.3944n 0)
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
tran 0.1n 560.722n
let x = v(xcol.x)
let sl = v(xcol.sl)
let vbn = v(xcol.vbn)
let mi = v(xcol.xcore.mi)
let rstx = v(xcol.rstx)
wrdata column.txt done code0 code1 code2 code3 code4 clk cmp x sl vbn mi rstx
.endc
.end
