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
VA0 ain0 0 pwl(0 {vdd} 57.9444n {vdd} 57.9944n 0 74.6111n 0 74.6611n {vdd} 324.6111n {vdd} 324.6611n 0 341.2778n 0 341.3278n {vdd} 391.2778n {vdd} 391.3278n 0 407.9444n 0 407.9944n {vdd} 424.6111n {vdd} 424.6611n 0 474.6111n 0 474.6611n {vdd} 507.9444n {vdd} 507.9944n 0 541.2778n 0 541.3278n {vdd} 574.6111n {vdd} 574.6611n 0 591.2778n 0 591.3278n {vdd} 624.6111n {vdd} 624.6611n 0 657.9444n 0 657.9944n {vdd} 674.6111n {vdd} 674.6611n 0 691.2778n 0 691.3278n {vdd} 724.6111n {vdd} 724.6611n 0 757.9444n 0 757.9944n {vdd} 791.2778n {vdd} 791.3278n 0)
XIA0 act0 ain0 vdd 0 sg13g2_inv_4
VA1 ain1 0 pwl(0 {vdd} 74.6111n {vdd} 74.6611n 0 91.2778n 0 91.3278n {vdd} 324.6111n {vdd} 324.6611n 0 341.2778n 0 341.3278n {vdd} 391.2778n {vdd} 391.3278n 0 407.9444n 0 407.9944n {vdd} 424.6111n {vdd} 424.6611n 0 474.6111n 0 474.6611n {vdd} 507.9444n {vdd} 507.9944n 0 541.2778n 0 541.3278n {vdd} 574.6111n {vdd} 574.6611n 0 607.9444n 0 607.9944n {vdd} 624.6111n {vdd} 624.6611n 0 657.9444n 0 657.9944n {vdd} 674.6111n {vdd} 674.6611n 0 691.2778n 0 691.3278n {vdd} 724.6111n {vdd} 724.6611n 0 741.2778n 0 741.3278n {vdd})
XIA1 act1 ain1 vdd 0 sg13g2_inv_4
VA2 ain2 0 pwl(0 {vdd} 91.2778n {vdd} 91.3278n 0 107.9444n 0 107.9944n {vdd} 324.6111n {vdd} 324.6611n 0 341.2778n 0 341.3278n {vdd} 391.2778n {vdd} 391.3278n 0 407.9444n 0 407.9944n {vdd} 424.6111n {vdd} 424.6611n 0 474.6111n 0 474.6611n {vdd} 507.9444n {vdd} 507.9944n 0 541.2778n 0 541.3278n {vdd} 574.6111n {vdd} 574.6611n 0 607.9444n 0 607.9944n {vdd} 624.6111n {vdd} 624.6611n 0 641.2778n 0 641.3278n {vdd} 674.6111n {vdd} 674.6611n 0 691.2778n 0 691.3278n {vdd} 724.6111n {vdd} 724.6611n 0 741.2778n 0 741.3278n {vdd})
XIA2 act2 ain2 vdd 0 sg13g2_inv_4
VA3 ain3 0 pwl(0 {vdd} 107.9444n {vdd} 107.9944n 0 124.6111n 0 124.6611n {vdd} 324.6111n {vdd} 324.6611n 0 341.2778n 0 341.3278n {vdd} 391.2778n {vdd} 391.3278n 0 407.9444n 0 407.9944n {vdd} 424.6111n {vdd} 424.6611n 0 474.6111n 0 474.6611n {vdd} 491.2778n {vdd} 491.3278n 0 541.2778n 0 541.3278n {vdd} 574.6111n {vdd} 574.6611n 0 607.9444n 0 607.9944n {vdd} 624.6111n {vdd} 624.6611n 0 641.2778n 0 641.3278n {vdd} 674.6111n {vdd} 674.6611n 0 691.2778n 0 691.3278n {vdd} 724.6111n {vdd} 724.6611n 0 741.2778n 0 741.3278n {vdd} 757.9444n {vdd} 757.9944n 0 774.6111n 0 774.6611n {vdd})
XIA3 act3 ain3 vdd 0 sg13g2_inv_4
VA4 ain4 0 pwl(0 {vdd} 124.6111n {vdd} 124.6611n 0 141.2778n 0 141.3278n {vdd} 324.6111n {vdd} 324.6611n 0 341.2778n 0 341.3278n {vdd} 391.2778n {vdd} 391.3278n 0 407.9444n 0 407.9944n {vdd} 424.6111n {vdd} 424.6611n 0 474.6111n 0 474.6611n {vdd} 491.2778n {vdd} 491.3278n 0 541.2778n 0 541.3278n {vdd} 574.6111n {vdd} 574.6611n 0 607.9444n 0 607.9944n {vdd} 624.6111n {vdd} 624.6611n 0 641.2778n 0 641.3278n {vdd} 674.6111n {vdd} 674.6611n 0 691.2778n 0 691.3278n {vdd} 707.9444n {vdd} 707.9944n 0 741.2778n 0 741.3278n {vdd} 757.9444n {vdd} 757.9944n 0 774.6111n 0 774.6611n {vdd})
XIA4 act4 ain4 vdd 0 sg13g2_inv_4
VA5 ain5 0 pwl(0 {vdd} 141.2778n {vdd} 141.3278n 0 157.9444n 0 157.9944n {vdd} 324.6111n {vdd} 324.6611n 0 341.2778n 0 341.3278n {vdd} 391.2778n {vdd} 391.3278n 0 407.9444n 0 407.9944n {vdd} 424.6111n {vdd} 424.6611n 0 474.6111n 0 474.6611n {vdd} 491.2778n {vdd} 491.3278n 0 541.2778n 0 541.3278n {vdd} 574.6111n {vdd} 574.6611n 0 607.9444n 0 607.9944n {vdd} 624.6111n {vdd} 624.6611n 0 641.2778n 0 641.3278n {vdd} 657.9444n {vdd} 657.9944n 0 691.2778n 0 691.3278n {vdd} 707.9444n {vdd} 707.9944n 0 724.6111n 0 724.6611n {vdd} 757.9444n {vdd} 757.9944n 0 774.6111n 0 774.6611n {vdd})
XIA5 act5 ain5 vdd 0 sg13g2_inv_4
VA6 ain6 0 pwl(0 {vdd} 157.9444n {vdd} 157.9944n 0 174.6111n 0 174.6611n {vdd} 324.6111n {vdd} 324.6611n 0 341.2778n 0 341.3278n {vdd} 391.2778n {vdd} 391.3278n 0 407.9444n 0 407.9944n {vdd} 424.6111n {vdd} 424.6611n 0 474.6111n 0 474.6611n {vdd} 491.2778n {vdd} 491.3278n 0 541.2778n 0 541.3278n {vdd} 574.6111n {vdd} 574.6611n 0 641.2778n 0 641.3278n {vdd} 657.9444n {vdd} 657.9944n 0 691.2778n 0 691.3278n {vdd} 707.9444n {vdd} 707.9944n 0 724.6111n 0 724.6611n {vdd} 757.9444n {vdd} 757.9944n 0 774.6111n 0 774.6611n {vdd})
XIA6 act6 ain6 vdd 0 sg13g2_inv_4
VA7 ain7 0 pwl(0 {vdd} 174.6111n {vdd} 174.6611n 0 191.2778n 0 191.3278n {vdd} 324.6111n {vdd} 324.6611n 0 341.2778n 0 341.3278n {vdd} 391.2778n {vdd} 391.3278n 0 407.9444n 0 407.9944n {vdd} 424.6111n {vdd} 424.6611n 0 474.6111n 0 474.6611n {vdd} 491.2778n {vdd} 491.3278n 0 541.2778n 0 541.3278n {vdd} 557.9444n {vdd} 557.9944n 0 641.2778n 0 641.3278n {vdd} 657.9444n {vdd} 657.9944n 0 691.2778n 0 691.3278n {vdd} 707.9444n {vdd} 707.9944n 0 724.6111n 0 724.6611n {vdd} 757.9444n {vdd} 757.9944n 0 774.6111n 0 774.6611n {vdd})
XIA7 act7 ain7 vdd 0 sg13g2_inv_4
VA8 ain8 0 pwl(0 {vdd} 191.2778n {vdd} 191.3278n 0 207.9444n 0 207.9944n {vdd} 324.6111n {vdd} 324.6611n 0 341.2778n 0 341.3278n {vdd} 391.2778n {vdd} 391.3278n 0 407.9444n 0 407.9944n {vdd} 424.6111n {vdd} 424.6611n 0 457.9444n 0 457.9944n {vdd} 491.2778n {vdd} 491.3278n 0 524.6111n 0 524.6611n {vdd} 557.9444n {vdd} 557.9944n 0 624.6111n 0 624.6611n {vdd} 657.9444n {vdd} 657.9944n 0 674.6111n 0 674.6611n {vdd} 707.9444n {vdd} 707.9944n 0 724.6111n 0 724.6611n {vdd} 757.9444n {vdd} 757.9944n 0 791.2778n 0 791.3278n {vdd})
XIA8 act8 ain8 vdd 0 sg13g2_inv_4
VA9 ain9 0 pwl(0 {vdd} 207.9444n {vdd} 207.9944n 0 224.6111n 0 224.6611n {vdd} 324.6111n {vdd} 324.6611n 0 341.2778n 0 341.3278n {vdd} 391.2778n {vdd} 391.3278n 0 407.9444n 0 407.9944n {vdd} 424.6111n {vdd} 424.6611n 0 474.6111n 0 474.6611n {vdd} 491.2778n {vdd} 491.3278n 0 524.6111n 0 524.6611n {vdd} 557.9444n {vdd} 557.9944n 0 591.2778n 0 591.3278n {vdd} 607.9444n {vdd} 607.9944n 0 624.6111n 0 624.6611n {vdd} 657.9444n {vdd} 657.9944n 0 674.6111n 0 674.6611n {vdd} 707.9444n {vdd} 707.9944n 0 741.2778n 0 741.3278n {vdd} 757.9444n {vdd} 757.9944n 0 791.2778n 0 791.3278n {vdd})
XIA9 act9 ain9 vdd 0 sg13g2_inv_4
VA10 ain10 0 pwl(0 {vdd} 224.6111n {vdd} 224.6611n 0 241.2778n 0 241.3278n {vdd} 324.6111n {vdd} 324.6611n 0 341.2778n 0 341.3278n {vdd} 391.2778n {vdd} 391.3278n 0 407.9444n 0 407.9944n {vdd} 424.6111n {vdd} 424.6611n 0 474.6111n 0 474.6611n {vdd} 491.2778n {vdd} 491.3278n 0 524.6111n 0 524.6611n {vdd} 557.9444n {vdd} 557.9944n 0 591.2778n 0 591.3278n {vdd} 607.9444n {vdd} 607.9944n 0 624.6111n 0 624.6611n {vdd} 657.9444n {vdd} 657.9944n 0 691.2778n 0 691.3278n {vdd} 707.9444n {vdd} 707.9944n 0 741.2778n 0 741.3278n {vdd} 757.9444n {vdd} 757.9944n 0 791.2778n 0 791.3278n {vdd})
XIA10 act10 ain10 vdd 0 sg13g2_inv_4
VA11 ain11 0 pwl(0 {vdd} 241.2778n {vdd} 241.3278n 0 257.9444n 0 257.9944n {vdd} 324.6111n {vdd} 324.6611n 0 341.2778n 0 341.3278n {vdd} 391.2778n {vdd} 391.3278n 0 407.9444n 0 407.9944n {vdd} 424.6111n {vdd} 424.6611n 0 474.6111n 0 474.6611n {vdd} 491.2778n {vdd} 491.3278n 0 524.6111n 0 524.6611n {vdd} 557.9444n {vdd} 557.9944n 0 591.2778n 0 591.3278n {vdd} 624.6111n {vdd} 624.6611n 0 641.2778n 0 641.3278n {vdd} 657.9444n {vdd} 657.9944n 0 691.2778n 0 691.3278n {vdd} 724.6111n {vdd} 724.6611n 0 741.2778n 0 741.3278n {vdd} 757.9444n {vdd} 757.9944n 0 791.2778n 0 791.3278n {vdd})
XIA11 act11 ain11 vdd 0 sg13g2_inv_4
VA12 ain12 0 pwl(0 {vdd} 257.9444n {vdd} 257.9944n 0 274.6111n 0 274.6611n {vdd} 324.6111n {vdd} 324.6611n 0 341.2778n 0 341.3278n {vdd} 391.2778n {vdd} 391.3278n 0 407.9444n 0 407.9944n {vdd} 424.6111n {vdd} 424.6611n 0 474.6111n 0 474.6611n {vdd} 491.2778n {vdd} 491.3278n 0 524.6111n 0 524.6611n {vdd} 557.9444n {vdd} 557.9944n 0 591.2778n 0 591.3278n {vdd} 624.6111n {vdd} 624.6611n 0 641.2778n 0 641.3278n {vdd} 657.9444n {vdd} 657.9944n 0 691.2778n 0 691.3278n {vdd} 724.6111n {vdd} 724.6611n 0 741.2778n 0 741.3278n {vdd} 757.9444n {vdd} 757.9944n 0 791.2778n 0 791.3278n {vdd})
XIA12 act12 ain12 vdd 0 sg13g2_inv_4
VA13 ain13 0 pwl(0 {vdd} 274.6111n {vdd} 274.6611n 0 291.2778n 0 291.3278n {vdd} 324.6111n {vdd} 324.6611n 0 341.2778n 0 341.3278n {vdd} 391.2778n {vdd} 391.3278n 0 407.9444n 0 407.9944n {vdd} 424.6111n {vdd} 424.6611n 0 474.6111n 0 474.6611n {vdd} 491.2778n {vdd} 491.3278n 0 541.2778n 0 541.3278n {vdd} 557.9444n {vdd} 557.9944n 0 591.2778n 0 591.3278n {vdd} 624.6111n {vdd} 624.6611n 0 641.2778n 0 641.3278n {vdd} 657.9444n {vdd} 657.9944n 0 691.2778n 0 691.3278n {vdd} 724.6111n {vdd} 724.6611n 0 741.2778n 0 741.3278n {vdd} 774.6111n {vdd} 774.6611n 0)
XIA13 act13 ain13 vdd 0 sg13g2_inv_4
VA14 ain14 0 pwl(0 {vdd} 291.2778n {vdd} 291.3278n 0 307.9444n 0 307.9944n {vdd} 324.6111n {vdd} 324.6611n 0 341.2778n 0 341.3278n {vdd} 391.2778n {vdd} 391.3278n 0 407.9444n 0 407.9944n {vdd} 441.2778n {vdd} 441.3278n 0 474.6111n 0 474.6611n {vdd} 507.9444n {vdd} 507.9944n 0 541.2778n 0 541.3278n {vdd} 557.9444n {vdd} 557.9944n 0 591.2778n 0 591.3278n {vdd} 624.6111n {vdd} 624.6611n 0 641.2778n 0 641.3278n {vdd} 674.6111n {vdd} 674.6611n 0 691.2778n 0 691.3278n {vdd} 724.6111n {vdd} 724.6611n 0 757.9444n 0 757.9944n {vdd} 791.2778n {vdd} 791.3278n 0)
XIA14 act14 ain14 vdd 0 sg13g2_inv_4
VA15 ain15 0 pwl(0 {vdd} 307.9444n {vdd} 307.9944n 0 341.2778n 0 341.3278n {vdd} 391.2778n {vdd} 391.3278n 0 407.9444n 0 407.9944n {vdd} 424.6111n {vdd} 424.6611n 0 474.6111n 0 474.6611n {vdd} 507.9444n {vdd} 507.9944n 0 541.2778n 0 541.3278n {vdd} 574.6111n {vdd} 574.6611n 0 591.2778n 0 591.3278n {vdd} 624.6111n {vdd} 624.6611n 0 641.2778n 0 641.3278n {vdd} 674.6111n {vdd} 674.6611n 0 707.9444n 0 707.9944n {vdd} 724.6111n {vdd} 724.6611n 0 757.9444n 0 757.9944n {vdd} 791.2778n {vdd} 791.3278n 0)
XIA15 act15 ain15 vdd 0 sg13g2_inv_4

* WRITES
* Word-line pulses of 1.2 ns, bit lines set 0.3 ns before and held high between writes.
VW0 win0 0 pwl(0 {vdd} 1.8000n {vdd} 1.8500n 0 3.0000n 0 3.0500n {vdd} 25.4111n {vdd} 25.4611n 0 26.6111n 0 26.6611n {vdd} 342.0778n {vdd} 342.1278n 0 343.2778n 0 343.3278n {vdd})
XIW0 wl0 win0 vdd 0 sg13g2_inv_1
VW1 win1 0 pwl(0 {vdd} 3.8000n {vdd} 3.8500n 0 5.0000n 0 5.0500n {vdd} 27.4111n {vdd} 27.4611n 0 28.6111n 0 28.6611n {vdd} 344.0778n {vdd} 344.1278n 0 345.2778n 0 345.3278n {vdd})
XIW1 wl1 win1 vdd 0 sg13g2_inv_1
VW2 win2 0 pwl(0 {vdd} 5.8000n {vdd} 5.8500n 0 7.0000n 0 7.0500n {vdd} 29.4111n {vdd} 29.4611n 0 30.6111n 0 30.6611n {vdd} 346.0778n {vdd} 346.1278n 0 347.2778n 0 347.3278n {vdd})
XIW2 wl2 win2 vdd 0 sg13g2_inv_1
VW3 win3 0 pwl(0 {vdd} 7.8000n {vdd} 7.8500n 0 9.0000n 0 9.0500n {vdd} 31.4111n {vdd} 31.4611n 0 32.6111n 0 32.6611n {vdd} 348.0778n {vdd} 348.1278n 0 349.2778n 0 349.3278n {vdd})
XIW3 wl3 win3 vdd 0 sg13g2_inv_1
VW4 win4 0 pwl(0 {vdd} 9.8000n {vdd} 9.8500n 0 11.0000n 0 11.0500n {vdd} 33.4111n {vdd} 33.4611n 0 34.6111n 0 34.6611n {vdd} 350.0778n {vdd} 350.1278n 0 351.2778n 0 351.3278n {vdd})
XIW4 wl4 win4 vdd 0 sg13g2_inv_1
VW5 win5 0 pwl(0 {vdd} 11.8000n {vdd} 11.8500n 0 13.0000n 0 13.0500n {vdd} 35.4111n {vdd} 35.4611n 0 36.6111n 0 36.6611n {vdd} 352.0778n {vdd} 352.1278n 0 353.2778n 0 353.3278n {vdd})
XIW5 wl5 win5 vdd 0 sg13g2_inv_1
VW6 win6 0 pwl(0 {vdd} 13.8000n {vdd} 13.8500n 0 15.0000n 0 15.0500n {vdd} 37.4111n {vdd} 37.4611n 0 38.6111n 0 38.6611n {vdd} 354.0778n {vdd} 354.1278n 0 355.2778n 0 355.3278n {vdd})
XIW6 wl6 win6 vdd 0 sg13g2_inv_1
VW7 win7 0 pwl(0 {vdd} 15.8000n {vdd} 15.8500n 0 17.0000n 0 17.0500n {vdd} 39.4111n {vdd} 39.4611n 0 40.6111n 0 40.6611n {vdd} 356.0778n {vdd} 356.1278n 0 357.2778n 0 357.3278n {vdd})
XIW7 wl7 win7 vdd 0 sg13g2_inv_1
VW8 win8 0 pwl(0 {vdd} 17.8000n {vdd} 17.8500n 0 19.0000n 0 19.0500n {vdd} 41.4111n {vdd} 41.4611n 0 42.6111n 0 42.6611n {vdd} 358.0778n {vdd} 358.1278n 0 359.2778n 0 359.3278n {vdd})
XIW8 wl8 win8 vdd 0 sg13g2_inv_1
VW9 win9 0 pwl(0 {vdd} 19.8000n {vdd} 19.8500n 0 21.0000n 0 21.0500n {vdd} 43.4111n {vdd} 43.4611n 0 44.6111n 0 44.6611n {vdd} 360.0778n {vdd} 360.1278n 0 361.2778n 0 361.3278n {vdd})
XIW9 wl9 win9 vdd 0 sg13g2_inv_1
VW10 win10 0 pwl(0 {vdd} 21.8000n {vdd} 21.8500n 0 23.0000n 0 23.0500n {vdd} 45.4111n {vdd} 45.4611n 0 46.6111n 0 46.6611n {vdd} 362.0778n {vdd} 362.1278n 0 363.2778n 0 363.3278n {vdd})
XIW10 wl10 win10 vdd 0 sg13g2_inv_1
VW11 win11 0 pwl(0 {vdd} 23.8000n {vdd} 23.8500n 0 25.0000n 0 25.0500n {vdd} 47.4111n {vdd} 47.4611n 0 48.6111n 0 48.6611n {vdd} 364.0778n {vdd} 364.1278n 0 365.2778n 0 365.3278n {vdd})
XIW11 wl11 win11 vdd 0 sg13g2_inv_1
VW12 win12 0 pwl(0 {vdd} 25.8000n {vdd} 25.8500n 0 27.0000n 0 27.0500n {vdd} 49.4111n {vdd} 49.4611n 0 50.6111n 0 50.6611n {vdd} 366.0778n {vdd} 366.1278n 0 367.2778n 0 367.3278n {vdd})
XIW12 wl12 win12 vdd 0 sg13g2_inv_1
VW13 win13 0 pwl(0 {vdd} 27.8000n {vdd} 27.8500n 0 29.0000n 0 29.0500n {vdd} 51.4111n {vdd} 51.4611n 0 52.6111n 0 52.6611n {vdd} 368.0778n {vdd} 368.1278n 0 369.2778n 0 369.3278n {vdd})
XIW13 wl13 win13 vdd 0 sg13g2_inv_1
VW14 win14 0 pwl(0 {vdd} 29.8000n {vdd} 29.8500n 0 31.0000n 0 31.0500n {vdd} 53.4111n {vdd} 53.4611n 0 54.6111n 0 54.6611n {vdd} 370.0778n {vdd} 370.1278n 0 371.2778n 0 371.3278n {vdd})
XIW14 wl14 win14 vdd 0 sg13g2_inv_1
VW15 win15 0 pwl(0 {vdd} 31.8000n {vdd} 31.8500n 0 33.0000n 0 33.0500n {vdd} 55.4111n {vdd} 55.4611n 0 56.6111n 0 56.6611n {vdd} 372.0778n {vdd} 372.1278n 0 373.2778n 0 373.3278n {vdd})
XIW15 wl15 win15 vdd 0 sg13g2_inv_1
VBL blin 0 pwl(0 0 1.5000n 0 1.5500n {vdd} 3.3000n {vdd} 3.3500n 0 5.5000n 0 5.5500n {vdd} 7.3000n {vdd} 7.3500n 0 7.5000n 0 7.5500n {vdd} 9.3000n {vdd} 9.3500n 0 13.5000n 0 13.5500n {vdd} 15.3000n {vdd} 15.3500n 0 19.5000n 0 19.5500n {vdd} 21.3000n {vdd} 21.3500n 0 21.5000n 0 21.5500n {vdd} 23.3000n {vdd} 23.3500n 0 25.5000n 0 25.5500n {vdd} 27.3000n {vdd} 27.3500n 0 27.1111n 0 27.1611n {vdd} 28.9111n {vdd} 28.9611n 0 31.5000n 0 31.5500n {vdd} 33.3000n {vdd} 33.3500n 0 33.1111n 0 33.1611n {vdd} 34.9111n {vdd} 34.9611n 0 35.1111n 0 35.1611n {vdd} 36.9111n {vdd} 36.9611n 0 39.1111n 0 39.1611n {vdd} 40.9111n {vdd} 40.9611n 0 41.1111n 0 41.1611n {vdd} 42.9111n {vdd} 42.9611n 0 47.1111n 0 47.1611n {vdd} 48.9111n {vdd} 48.9611n 0 51.1111n 0 51.1611n {vdd} 52.9111n {vdd} 52.9611n 0 53.1111n 0 53.1611n {vdd} 54.9111n {vdd} 54.9611n 0)
VBLB blbin 0 pwl(0 0 3.5000n 0 3.5500n {vdd} 5.3000n {vdd} 5.3500n 0 9.5000n 0 9.5500n {vdd} 11.3000n {vdd} 11.3500n 0 11.5000n 0 11.5500n {vdd} 13.3000n {vdd} 13.3500n 0 15.5000n 0 15.5500n {vdd} 17.3000n {vdd} 17.3500n 0 17.5000n 0 17.5500n {vdd} 19.3000n {vdd} 19.3500n 0 23.5000n 0 23.5500n {vdd} 25.3000n {vdd} 25.3500n 0 25.1111n 0 25.1611n {vdd} 26.9111n {vdd} 26.9611n 0 27.5000n 0 27.5500n {vdd} 29.3000n {vdd} 29.3500n 0 29.1111n 0 29.1611n {vdd} 30.9111n {vdd} 30.9611n 0 29.5000n 0 29.5500n {vdd} 31.3000n {vdd} 31.3500n 0 31.1111n 0 31.1611n {vdd} 32.9111n {vdd} 32.9611n 0 37.1111n 0 37.1611n {vdd} 38.9111n {vdd} 38.9611n 0 43.1111n 0 43.1611n {vdd} 44.9111n {vdd} 44.9611n 0 45.1111n 0 45.1611n {vdd} 46.9111n {vdd} 46.9611n 0 49.1111n 0 49.1611n {vdd} 50.9111n {vdd} 50.9611n 0 55.1111n 0 55.1611n {vdd} 56.9111n {vdd} 56.9611n 0 341.7778n 0 341.8278n {vdd} 343.5778n {vdd} 343.6278n 0 343.7778n 0 343.8278n {vdd} 345.5778n {vdd} 345.6278n 0 345.7778n 0 345.8278n {vdd} 347.5778n {vdd} 347.6278n 0 347.7778n 0 347.8278n {vdd} 349.5778n {vdd} 349.6278n 0 349.7778n 0 349.8278n {vdd} 351.5778n {vdd} 351.6278n 0 351.7778n 0 351.8278n {vdd} 353.5778n {vdd} 353.6278n 0 353.7778n 0 353.8278n {vdd} 355.5778n {vdd} 355.6278n 0 355.7778n 0 355.8278n {vdd} 357.5778n {vdd} 357.6278n 0 357.7778n 0 357.8278n {vdd} 359.5778n {vdd} 359.6278n 0 359.7778n 0 359.8278n {vdd} 361.5778n {vdd} 361.6278n 0 361.7778n 0 361.8278n {vdd} 363.5778n {vdd} 363.6278n 0 363.7778n 0 363.8278n {vdd} 365.5778n {vdd} 365.6278n 0 365.7778n 0 365.8278n {vdd} 367.5778n {vdd} 367.6278n 0 367.7778n 0 367.8278n {vdd} 369.5778n {vdd} 369.6278n 0 369.7778n 0 369.8278n {vdd} 371.5778n {vdd} 371.6278n 0 371.7778n 0 371.8278n {vdd} 373.5778n {vdd} 373.6278n 0)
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
tran 0.1n 810.722n
let x = v(xcol.x)
let sl = v(xcol.sl)
let vbn = v(xcol.vbn)
let mi = v(xcol.xcore.mi)
wrdata column.txt done code0 code1 code2 code3 code4 clk cmp x sl vbn mi
.endc
.end
