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
VCLK clk_pwl 0 pwl(0 0 0.975000n 0 1.025000n {vdd} 2.363889n {vdd} 2.413889n 0 3.752778n 0) r=0.975000n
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
VA0 ain0 0 pwl(0 {vdd} 59.3333n {vdd} 59.3833n 0 76.0000n 0 76.0500n {vdd} 92.6667n {vdd} 92.7167n 0 109.3333n 0 109.3833n {vdd} 142.6667n {vdd} 142.7167n 0 159.3333n 0 159.3833n {vdd} 176.0000n {vdd} 176.0500n 0 226.0000n 0 226.0500n {vdd} 242.6667n {vdd} 242.7167n 0 292.6667n 0 292.7167n {vdd} 326.0000n {vdd} 326.0500n 0 359.3333n 0 359.3833n {vdd} 376.0000n {vdd} 376.0500n 0 392.6667n 0 392.7167n {vdd} 409.3333n {vdd} 409.3833n 0 442.6667n 0 442.7167n {vdd} 459.3333n {vdd} 459.3833n 0 476.0000n 0 476.0500n {vdd} 509.3333n {vdd} 509.3833n 0 526.0000n 0 526.0500n {vdd})
XIA0 act0 ain0 vdd 0 sg13g2_inv_4
VA1 ain1 0 pwl(0 {vdd} 76.0000n {vdd} 76.0500n 0 109.3333n 0 109.3833n {vdd} 142.6667n {vdd} 142.7167n 0 159.3333n 0 159.3833n {vdd} 176.0000n {vdd} 176.0500n 0 226.0000n 0 226.0500n {vdd} 242.6667n {vdd} 242.7167n 0 292.6667n 0 292.7167n {vdd} 326.0000n {vdd} 326.0500n 0 392.6667n 0 392.7167n {vdd} 409.3333n {vdd} 409.3833n 0 442.6667n 0 442.7167n {vdd} 459.3333n {vdd} 459.3833n 0 476.0000n 0 476.0500n {vdd} 509.3333n {vdd} 509.3833n 0 526.0000n 0 526.0500n {vdd})
XIA1 act1 ain1 vdd 0 sg13g2_inv_4
VA2 ain2 0 pwl(0 {vdd} 59.3333n {vdd} 59.3833n 0 76.0000n 0 76.0500n {vdd} 92.6667n {vdd} 92.7167n 0 109.3333n 0 109.3833n {vdd} 142.6667n {vdd} 142.7167n 0 159.3333n 0 159.3833n {vdd} 176.0000n {vdd} 176.0500n 0 226.0000n 0 226.0500n {vdd} 242.6667n {vdd} 242.7167n 0 292.6667n 0 292.7167n {vdd} 309.3333n {vdd} 309.3833n 0 392.6667n 0 392.7167n {vdd} 409.3333n {vdd} 409.3833n 0 442.6667n 0 442.7167n {vdd} 459.3333n {vdd} 459.3833n 0 476.0000n 0 476.0500n {vdd} 509.3333n {vdd} 509.3833n 0 526.0000n 0 526.0500n {vdd})
XIA2 act2 ain2 vdd 0 sg13g2_inv_4
VA3 ain3 0 pwl(0 {vdd} 59.3333n {vdd} 59.3833n 0 76.0000n 0 76.0500n {vdd} 92.6667n {vdd} 92.7167n 0 109.3333n 0 109.3833n {vdd} 142.6667n {vdd} 142.7167n 0 159.3333n 0 159.3833n {vdd} 176.0000n {vdd} 176.0500n 0 209.3333n 0 209.3833n {vdd} 242.6667n {vdd} 242.7167n 0 276.0000n 0 276.0500n {vdd} 309.3333n {vdd} 309.3833n 0 376.0000n 0 376.0500n {vdd} 409.3333n {vdd} 409.3833n 0 426.0000n 0 426.0500n {vdd} 459.3333n {vdd} 459.3833n 0 476.0000n 0 476.0500n {vdd} 509.3333n {vdd} 509.3833n 0 542.6667n 0 542.7167n {vdd})
XIA3 act3 ain3 vdd 0 sg13g2_inv_4
VA4 ain4 0 pwl(0 {vdd} 76.0000n {vdd} 76.0500n 0 109.3333n 0 109.3833n {vdd} 142.6667n {vdd} 142.7167n 0 159.3333n 0 159.3833n {vdd} 176.0000n {vdd} 176.0500n 0 226.0000n 0 226.0500n {vdd} 242.6667n {vdd} 242.7167n 0 276.0000n 0 276.0500n {vdd} 309.3333n {vdd} 309.3833n 0 342.6667n 0 342.7167n {vdd} 359.3333n {vdd} 359.3833n 0 376.0000n 0 376.0500n {vdd} 409.3333n {vdd} 409.3833n 0 426.0000n 0 426.0500n {vdd} 459.3333n {vdd} 459.3833n 0 492.6667n 0 492.7167n {vdd} 509.3333n {vdd} 509.3833n 0 542.6667n 0 542.7167n {vdd})
XIA4 act4 ain4 vdd 0 sg13g2_inv_4
VA5 ain5 0 pwl(0 {vdd} 76.0000n {vdd} 76.0500n 0 109.3333n 0 109.3833n {vdd} 142.6667n {vdd} 142.7167n 0 159.3333n 0 159.3833n {vdd} 176.0000n {vdd} 176.0500n 0 226.0000n 0 226.0500n {vdd} 242.6667n {vdd} 242.7167n 0 276.0000n 0 276.0500n {vdd} 309.3333n {vdd} 309.3833n 0 342.6667n 0 342.7167n {vdd} 359.3333n {vdd} 359.3833n 0 376.0000n 0 376.0500n {vdd} 409.3333n {vdd} 409.3833n 0 442.6667n 0 442.7167n {vdd} 459.3333n {vdd} 459.3833n 0 492.6667n 0 492.7167n {vdd} 509.3333n {vdd} 509.3833n 0 542.6667n 0 542.7167n {vdd})
XIA5 act5 ain5 vdd 0 sg13g2_inv_4
VA6 ain6 0 pwl(0 {vdd} 59.3333n {vdd} 59.3833n 0 76.0000n 0 76.0500n {vdd} 92.6667n {vdd} 92.7167n 0 109.3333n 0 109.3833n {vdd} 142.6667n {vdd} 142.7167n 0 159.3333n 0 159.3833n {vdd} 176.0000n {vdd} 176.0500n 0 226.0000n 0 226.0500n {vdd} 242.6667n {vdd} 242.7167n 0 276.0000n 0 276.0500n {vdd} 309.3333n {vdd} 309.3833n 0 342.6667n 0 342.7167n {vdd} 376.0000n {vdd} 376.0500n 0 392.6667n 0 392.7167n {vdd} 409.3333n {vdd} 409.3833n 0 442.6667n 0 442.7167n {vdd} 476.0000n {vdd} 476.0500n 0 492.6667n 0 492.7167n {vdd} 509.3333n {vdd} 509.3833n 0 542.6667n 0 542.7167n {vdd})
XIA6 act6 ain6 vdd 0 sg13g2_inv_4
VA7 ain7 0 pwl(0 {vdd} 76.0000n {vdd} 76.0500n 0 109.3333n 0 109.3833n {vdd} 142.6667n {vdd} 142.7167n 0 159.3333n 0 159.3833n {vdd} 176.0000n {vdd} 176.0500n 0 226.0000n 0 226.0500n {vdd} 242.6667n {vdd} 242.7167n 0 276.0000n 0 276.0500n {vdd} 309.3333n {vdd} 309.3833n 0 342.6667n 0 342.7167n {vdd} 376.0000n {vdd} 376.0500n 0 392.6667n 0 392.7167n {vdd} 409.3333n {vdd} 409.3833n 0 442.6667n 0 442.7167n {vdd} 476.0000n {vdd} 476.0500n 0 492.6667n 0 492.7167n {vdd} 509.3333n {vdd} 509.3833n 0 542.6667n 0 542.7167n {vdd})
XIA7 act7 ain7 vdd 0 sg13g2_inv_4
VA8 ain8 0 pwl(0 {vdd} 76.0000n {vdd} 76.0500n 0 109.3333n 0 109.3833n {vdd} 142.6667n {vdd} 142.7167n 0 159.3333n 0 159.3833n {vdd} 176.0000n {vdd} 176.0500n 0 226.0000n 0 226.0500n {vdd} 242.6667n {vdd} 242.7167n 0 292.6667n 0 292.7167n {vdd} 309.3333n {vdd} 309.3833n 0 342.6667n 0 342.7167n {vdd} 376.0000n {vdd} 376.0500n 0 392.6667n 0 392.7167n {vdd} 409.3333n {vdd} 409.3833n 0 442.6667n 0 442.7167n {vdd} 476.0000n {vdd} 476.0500n 0 492.6667n 0 492.7167n {vdd} 526.0000n {vdd} 526.0500n 0)
XIA8 act8 ain8 vdd 0 sg13g2_inv_4
VA9 ain9 0 pwl(0 {vdd} 59.3333n {vdd} 59.3833n 0 76.0000n 0 76.0500n {vdd} 92.6667n {vdd} 92.7167n 0 109.3333n 0 109.3833n {vdd} 142.6667n {vdd} 142.7167n 0 159.3333n 0 159.3833n {vdd} 192.6667n {vdd} 192.7167n 0 226.0000n 0 226.0500n {vdd} 259.3333n {vdd} 259.3833n 0 292.6667n 0 292.7167n {vdd} 309.3333n {vdd} 309.3833n 0 342.6667n 0 342.7167n {vdd} 376.0000n {vdd} 376.0500n 0 392.6667n 0 392.7167n {vdd} 426.0000n {vdd} 426.0500n 0 442.6667n 0 442.7167n {vdd} 476.0000n {vdd} 476.0500n 0 509.3333n 0 509.3833n {vdd} 542.6667n {vdd} 542.7167n 0)
XIA9 act9 ain9 vdd 0 sg13g2_inv_4
VA10 ain10 0 pwl(0 {vdd} 59.3333n {vdd} 59.3833n 0 76.0000n 0 76.0500n {vdd} 92.6667n {vdd} 92.7167n 0 109.3333n 0 109.3833n {vdd} 142.6667n {vdd} 142.7167n 0 159.3333n 0 159.3833n {vdd} 176.0000n {vdd} 176.0500n 0 226.0000n 0 226.0500n {vdd} 259.3333n {vdd} 259.3833n 0 292.6667n 0 292.7167n {vdd} 326.0000n {vdd} 326.0500n 0 342.6667n 0 342.7167n {vdd} 376.0000n {vdd} 376.0500n 0 392.6667n 0 392.7167n {vdd} 426.0000n {vdd} 426.0500n 0 459.3333n 0 459.3833n {vdd} 476.0000n {vdd} 476.0500n 0 509.3333n 0 509.3833n {vdd} 542.6667n {vdd} 542.7167n 0)
XIA10 act10 ain10 vdd 0 sg13g2_inv_4
VA11 ain11 0 pwl(0 {vdd} 76.0000n {vdd} 76.0500n 0 109.3333n 0 109.3833n {vdd} 142.6667n {vdd} 142.7167n 0 159.3333n 0 159.3833n {vdd} 176.0000n {vdd} 176.0500n 0 226.0000n 0 226.0500n {vdd} 259.3333n {vdd} 259.3833n 0 292.6667n 0 292.7167n {vdd} 326.0000n {vdd} 326.0500n 0 342.6667n 0 342.7167n {vdd} 376.0000n {vdd} 376.0500n 0 409.3333n 0 409.3833n {vdd} 426.0000n {vdd} 426.0500n 0 442.6667n 0 442.7167n {vdd} 476.0000n {vdd} 476.0500n 0 509.3333n 0 509.3833n {vdd} 542.6667n {vdd} 542.7167n 0)
XIA11 act11 ain11 vdd 0 sg13g2_inv_4
VA12 ain12 0 pwl(0 {vdd} 59.3333n {vdd} 59.3833n 0 76.0000n 0 76.0500n {vdd} 92.6667n {vdd} 92.7167n 0 109.3333n 0 109.3833n {vdd} 142.6667n {vdd} 142.7167n 0 159.3333n 0 159.3833n {vdd} 176.0000n {vdd} 176.0500n 0 226.0000n 0 226.0500n {vdd} 259.3333n {vdd} 259.3833n 0 292.6667n 0 292.7167n {vdd} 326.0000n {vdd} 326.0500n 0 359.3333n 0 359.3833n {vdd} 376.0000n {vdd} 376.0500n 0 409.3333n 0 409.3833n {vdd} 426.0000n {vdd} 426.0500n 0 442.6667n 0 442.7167n {vdd} 476.0000n {vdd} 476.0500n 0 492.6667n 0 492.7167n {vdd})
XIA12 act12 ain12 vdd 0 sg13g2_inv_4
VA13 ain13 0 pwl(0 {vdd} 76.0000n {vdd} 76.0500n 0 109.3333n 0 109.3833n {vdd} 142.6667n {vdd} 142.7167n 0 159.3333n 0 159.3833n {vdd} 176.0000n {vdd} 176.0500n 0 226.0000n 0 226.0500n {vdd} 259.3333n {vdd} 259.3833n 0 292.6667n 0 292.7167n {vdd} 326.0000n {vdd} 326.0500n 0 359.3333n 0 359.3833n {vdd} 376.0000n {vdd} 376.0500n 0 392.6667n 0 392.7167n {vdd} 426.0000n {vdd} 426.0500n 0 442.6667n 0 442.7167n {vdd} 476.0000n {vdd} 476.0500n 0 492.6667n 0 492.7167n {vdd})
XIA13 act13 ain13 vdd 0 sg13g2_inv_4
VA14 ain14 0 pwl(0 {vdd} 76.0000n {vdd} 76.0500n 0 109.3333n 0 109.3833n {vdd} 142.6667n {vdd} 142.7167n 0 159.3333n 0 159.3833n {vdd} 176.0000n {vdd} 176.0500n 0 226.0000n 0 226.0500n {vdd} 242.6667n {vdd} 242.7167n 0 292.6667n 0 292.7167n {vdd} 326.0000n {vdd} 326.0500n 0 359.3333n 0 359.3833n {vdd} 376.0000n {vdd} 376.0500n 0 392.6667n 0 392.7167n {vdd} 426.0000n {vdd} 426.0500n 0 442.6667n 0 442.7167n {vdd} 476.0000n {vdd} 476.0500n 0 492.6667n 0 492.7167n {vdd} 509.3333n {vdd} 509.3833n 0 526.0000n 0 526.0500n {vdd})
XIA14 act14 ain14 vdd 0 sg13g2_inv_4
VA15 ain15 0 pwl(0 {vdd} 59.3333n {vdd} 59.3833n 0 76.0000n 0 76.0500n {vdd} 92.6667n {vdd} 92.7167n 0 109.3333n 0 109.3833n {vdd} 142.6667n {vdd} 142.7167n 0 159.3333n 0 159.3833n {vdd} 176.0000n {vdd} 176.0500n 0 226.0000n 0 226.0500n {vdd} 242.6667n {vdd} 242.7167n 0 292.6667n 0 292.7167n {vdd} 326.0000n {vdd} 326.0500n 0 359.3333n 0 359.3833n {vdd} 376.0000n {vdd} 376.0500n 0 392.6667n 0 392.7167n {vdd} 426.0000n {vdd} 426.0500n 0 442.6667n 0 442.7167n {vdd} 459.3333n {vdd} 459.3833n 0 492.6667n 0 492.7167n {vdd} 509.3333n {vdd} 509.3833n 0 526.0000n 0 526.0500n {vdd})
XIA15 act15 ain15 vdd 0 sg13g2_inv_4

* WRITES
* Word-line pulses of 1 ns, bit lines set 0.2 ns before and held high between writes.
VW0 win0 0 pwl(0 {vdd} 1.7000n {vdd} 1.7500n 0 2.7000n 0 2.7500n {vdd} 26.7000n {vdd} 26.7500n 0 27.7000n 0 27.7500n {vdd} 110.0333n {vdd} 110.0833n 0 111.0333n 0 111.0833n {vdd})
XIW0 wl0 win0 vdd 0 sg13g2_inv_1
VW1 win1 0 pwl(0 {vdd} 3.2000n {vdd} 3.2500n 0 4.2000n 0 4.2500n {vdd} 28.2000n {vdd} 28.2500n 0 29.2000n 0 29.2500n {vdd} 111.5333n {vdd} 111.5833n 0 112.5333n 0 112.5833n {vdd})
XIW1 wl1 win1 vdd 0 sg13g2_inv_1
VW2 win2 0 pwl(0 {vdd} 4.7000n {vdd} 4.7500n 0 5.7000n 0 5.7500n {vdd} 29.7000n {vdd} 29.7500n 0 30.7000n 0 30.7500n {vdd} 113.0333n {vdd} 113.0833n 0 114.0333n 0 114.0833n {vdd})
XIW2 wl2 win2 vdd 0 sg13g2_inv_1
VW3 win3 0 pwl(0 {vdd} 6.2000n {vdd} 6.2500n 0 7.2000n 0 7.2500n {vdd} 31.2000n {vdd} 31.2500n 0 32.2000n 0 32.2500n {vdd} 114.5333n {vdd} 114.5833n 0 115.5333n 0 115.5833n {vdd})
XIW3 wl3 win3 vdd 0 sg13g2_inv_1
VW4 win4 0 pwl(0 {vdd} 7.7000n {vdd} 7.7500n 0 8.7000n 0 8.7500n {vdd} 32.7000n {vdd} 32.7500n 0 33.7000n 0 33.7500n {vdd} 116.0333n {vdd} 116.0833n 0 117.0333n 0 117.0833n {vdd})
XIW4 wl4 win4 vdd 0 sg13g2_inv_1
VW5 win5 0 pwl(0 {vdd} 9.2000n {vdd} 9.2500n 0 10.2000n 0 10.2500n {vdd} 34.2000n {vdd} 34.2500n 0 35.2000n 0 35.2500n {vdd} 117.5333n {vdd} 117.5833n 0 118.5333n 0 118.5833n {vdd})
XIW5 wl5 win5 vdd 0 sg13g2_inv_1
VW6 win6 0 pwl(0 {vdd} 10.7000n {vdd} 10.7500n 0 11.7000n 0 11.7500n {vdd} 35.7000n {vdd} 35.7500n 0 36.7000n 0 36.7500n {vdd} 119.0333n {vdd} 119.0833n 0 120.0333n 0 120.0833n {vdd})
XIW6 wl6 win6 vdd 0 sg13g2_inv_1
VW7 win7 0 pwl(0 {vdd} 12.2000n {vdd} 12.2500n 0 13.2000n 0 13.2500n {vdd} 37.2000n {vdd} 37.2500n 0 38.2000n 0 38.2500n {vdd} 120.5333n {vdd} 120.5833n 0 121.5333n 0 121.5833n {vdd})
XIW7 wl7 win7 vdd 0 sg13g2_inv_1
VW8 win8 0 pwl(0 {vdd} 13.7000n {vdd} 13.7500n 0 14.7000n 0 14.7500n {vdd} 38.7000n {vdd} 38.7500n 0 39.7000n 0 39.7500n {vdd} 122.0333n {vdd} 122.0833n 0 123.0333n 0 123.0833n {vdd})
XIW8 wl8 win8 vdd 0 sg13g2_inv_1
VW9 win9 0 pwl(0 {vdd} 15.2000n {vdd} 15.2500n 0 16.2000n 0 16.2500n {vdd} 40.2000n {vdd} 40.2500n 0 41.2000n 0 41.2500n {vdd} 123.5333n {vdd} 123.5833n 0 124.5333n 0 124.5833n {vdd})
XIW9 wl9 win9 vdd 0 sg13g2_inv_1
VW10 win10 0 pwl(0 {vdd} 16.7000n {vdd} 16.7500n 0 17.7000n 0 17.7500n {vdd} 41.7000n {vdd} 41.7500n 0 42.7000n 0 42.7500n {vdd} 125.0333n {vdd} 125.0833n 0 126.0333n 0 126.0833n {vdd})
XIW10 wl10 win10 vdd 0 sg13g2_inv_1
VW11 win11 0 pwl(0 {vdd} 18.2000n {vdd} 18.2500n 0 19.2000n 0 19.2500n {vdd} 43.2000n {vdd} 43.2500n 0 44.2000n 0 44.2500n {vdd} 126.5333n {vdd} 126.5833n 0 127.5333n 0 127.5833n {vdd})
XIW11 wl11 win11 vdd 0 sg13g2_inv_1
VW12 win12 0 pwl(0 {vdd} 19.7000n {vdd} 19.7500n 0 20.7000n 0 20.7500n {vdd} 44.7000n {vdd} 44.7500n 0 45.7000n 0 45.7500n {vdd} 128.0333n {vdd} 128.0833n 0 129.0333n 0 129.0833n {vdd})
XIW12 wl12 win12 vdd 0 sg13g2_inv_1
VW13 win13 0 pwl(0 {vdd} 21.2000n {vdd} 21.2500n 0 22.2000n 0 22.2500n {vdd} 46.2000n {vdd} 46.2500n 0 47.2000n 0 47.2500n {vdd} 129.5333n {vdd} 129.5833n 0 130.5333n 0 130.5833n {vdd})
XIW13 wl13 win13 vdd 0 sg13g2_inv_1
VW14 win14 0 pwl(0 {vdd} 22.7000n {vdd} 22.7500n 0 23.7000n 0 23.7500n {vdd} 47.7000n {vdd} 47.7500n 0 48.7000n 0 48.7500n {vdd} 131.0333n {vdd} 131.0833n 0 132.0333n 0 132.0833n {vdd})
XIW14 wl14 win14 vdd 0 sg13g2_inv_1
VW15 win15 0 pwl(0 {vdd} 24.2000n {vdd} 24.2500n 0 25.2000n 0 25.2500n {vdd} 49.2000n {vdd} 49.2500n 0 50.2000n 0 50.2500n {vdd} 132.5333n {vdd} 132.5833n 0 133.5333n 0 133.5833n {vdd})
XIW15 wl15 win15 vdd 0 sg13g2_inv_1
VBL blin 0 pwl(0 0 1.5000n 0 1.5500n {vdd} 2.9000n {vdd} 2.9500n 0 4.5000n 0 4.5500n {vdd} 5.9000n {vdd} 5.9500n 0 6.0000n 0 6.0500n {vdd} 7.4000n {vdd} 7.4500n 0 10.5000n 0 10.5500n {vdd} 11.9000n {vdd} 11.9500n 0 15.0000n 0 15.0500n {vdd} 16.4000n {vdd} 16.4500n 0 16.5000n 0 16.5500n {vdd} 17.9000n {vdd} 17.9500n 0 19.5000n 0 19.5500n {vdd} 20.9000n {vdd} 20.9500n 0 24.0000n 0 24.0500n {vdd} 25.4000n {vdd} 25.4500n 0 28.0000n 0 28.0500n {vdd} 29.4000n {vdd} 29.4500n 0 32.5000n 0 32.5500n {vdd} 33.9000n {vdd} 33.9500n 0 34.0000n 0 34.0500n {vdd} 35.4000n {vdd} 35.4500n 0 37.0000n 0 37.0500n {vdd} 38.4000n {vdd} 38.4500n 0 38.5000n 0 38.5500n {vdd} 39.9000n {vdd} 39.9500n 0 43.0000n 0 43.0500n {vdd} 44.4000n {vdd} 44.4500n 0 46.0000n 0 46.0500n {vdd} 47.4000n {vdd} 47.4500n 0 47.5000n 0 47.5500n {vdd} 48.9000n {vdd} 48.9500n 0)
VBLB blbin 0 pwl(0 0 3.0000n 0 3.0500n {vdd} 4.4000n {vdd} 4.4500n 0 7.5000n 0 7.5500n {vdd} 8.9000n {vdd} 8.9500n 0 9.0000n 0 9.0500n {vdd} 10.4000n {vdd} 10.4500n 0 12.0000n 0 12.0500n {vdd} 13.4000n {vdd} 13.4500n 0 13.5000n 0 13.5500n {vdd} 14.9000n {vdd} 14.9500n 0 18.0000n 0 18.0500n {vdd} 19.4000n {vdd} 19.4500n 0 21.0000n 0 21.0500n {vdd} 22.4000n {vdd} 22.4500n 0 22.5000n 0 22.5500n {vdd} 23.9000n {vdd} 23.9500n 0 26.5000n 0 26.5500n {vdd} 27.9000n {vdd} 27.9500n 0 29.5000n 0 29.5500n {vdd} 30.9000n {vdd} 30.9500n 0 31.0000n 0 31.0500n {vdd} 32.4000n {vdd} 32.4500n 0 35.5000n 0 35.5500n {vdd} 36.9000n {vdd} 36.9500n 0 40.0000n 0 40.0500n {vdd} 41.4000n {vdd} 41.4500n 0 41.5000n 0 41.5500n {vdd} 42.9000n {vdd} 42.9500n 0 44.5000n 0 44.5500n {vdd} 45.9000n {vdd} 45.9500n 0 49.0000n 0 49.0500n {vdd} 50.4000n {vdd} 50.4500n 0 109.8333n 0 109.8833n {vdd} 111.2333n {vdd} 111.2833n 0 111.3333n 0 111.3833n {vdd} 112.7333n {vdd} 112.7833n 0 112.8333n 0 112.8833n {vdd} 114.2333n {vdd} 114.2833n 0 114.3333n 0 114.3833n {vdd} 115.7333n {vdd} 115.7833n 0 115.8333n 0 115.8833n {vdd} 117.2333n {vdd} 117.2833n 0 117.3333n 0 117.3833n {vdd} 118.7333n {vdd} 118.7833n 0 118.8333n 0 118.8833n {vdd} 120.2333n {vdd} 120.2833n 0 120.3333n 0 120.3833n {vdd} 121.7333n {vdd} 121.7833n 0 121.8333n 0 121.8833n {vdd} 123.2333n {vdd} 123.2833n 0 123.3333n 0 123.3833n {vdd} 124.7333n {vdd} 124.7833n 0 124.8333n 0 124.8833n {vdd} 126.2333n {vdd} 126.2833n 0 126.3333n 0 126.3833n {vdd} 127.7333n {vdd} 127.7833n 0 127.8333n 0 127.8833n {vdd} 129.2333n {vdd} 129.2833n 0 129.3333n 0 129.3833n {vdd} 130.7333n {vdd} 130.7833n 0 130.8333n 0 130.8833n {vdd} 132.2333n {vdd} 132.2833n 0 132.3333n 0 132.3833n {vdd} 133.7333n {vdd} 133.7833n 0)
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
tran 0.1n 563.500n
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
