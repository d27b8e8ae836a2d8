rigmac SAR logic in d_cosim: CLK-to-LATCH delay and codes for a known CMP pattern

* 240 MHz clock (period 4.1667 ns) with rising edges k = 0, 1, ... at 1 ns + k T. RST_N rises
* before edge 2, the synchroniser releases at edge 3, conversions start at edges 9, 15, ... and each
* reports at the next. CMP changes in the middle of each LATCH half and spells the codes 16, 21, 10, 0, 31.

* SUPPLY
Vdd vdd 0 {vdd}

* STIMULUS
Vclk clk_pwl 0 PWL(0 0 1n 0 1.05n {vdd} 3.083333n {vdd} 3.133333n 0 5.166667n 0) r=1n
Vrst rst_pwl 0 PWL(0 0 6n 0 6.05n {vdd})
Vcmp cmp_pwl 0 PWL(0 0 45.7917n 0 45.8417n {vdd} 49.9583n {vdd} 50.0083n 0 70.7917n 0 70.8417n {vdd}
+ 74.9583n {vdd} 75.0083n 0 79.1250n 0 79.1750n {vdd} 83.2917n {vdd} 83.3417n 0 87.4583n 0 87.5083n {vdd}
+ 95.7917n {vdd} 95.8417n 0 99.9583n 0 100.0083n {vdd} 104.1250n {vdd} 104.1750n 0 108.2917n 0
+ 108.3417n {vdd} 112.4583n {vdd} 112.5083n 0 145.7917n 0 145.8417n {vdd})
Rclk clk_pwl clk_in 100
Rrst rst_pwl rst_in 100
Rcmp cmp_pwl cmp_in 100

* INPUT BUFFERS AND BRIDGES
Xclk_buffer clk clk_in vdd 0 sg13g2_buf_1
Xrst_buffer rst_n rst_in vdd 0 sg13g2_buf_1
Xcmp_buffer cmp cmp_in vdd 0 sg13g2_buf_1
Ainputs [cmp rst_n clk] [cmp_d rst_n_d clk_d] to_digital

* SAR LOGIC
* Vectors are listed MSB first: din = {CMP, RST_N, CLK}, dout = {DONE, CODE[4:0], LATCH, RSTX, B[4:0]}.
Asar [cmp_d rst_n_d clk_d]
+ [done_d code4_d code3_d code2_d code1_d code0_d latch_d rstx_d b4_d b3_d b2_d b1_d b0_d] sar_logic

* OUTPUT BRIDGES AND DRIVERS
Aoutputs [done_d code4_d code3_d code2_d code1_d code0_d latch_d rstx_d b4_d b3_d b2_d b1_d b0_d]
+ [done_a code4_a code3_a code2_a code1_a code0_a latch_a rstx_a b4_a b3_a b2_a b1_a b0_a] to_analog
Xdone_driver done done_a vdd 0 sg13g2_buf_4
Xcode4_driver code4 code4_a vdd 0 sg13g2_buf_4
Xcode3_driver code3 code3_a vdd 0 sg13g2_buf_4
Xcode2_driver code2 code2_a vdd 0 sg13g2_buf_4
Xcode1_driver code1 code1_a vdd 0 sg13g2_buf_4
Xcode0_driver code0 code0_a vdd 0 sg13g2_buf_4
Xlatch_driver latch latch_a vdd 0 sg13g2_buf_4
Xrstx_driver rstx rstx_a vdd 0 sg13g2_buf_4
Xb4_driver b4 b4_a vdd 0 sg13g2_buf_4
Xb3_driver b3 b3_a vdd 0 sg13g2_buf_4
Xb2_driver b2 b2_a vdd 0 sg13g2_buf_4
Xb1_driver b1 b1_a vdd 0 sg13g2_buf_4
Xb0_driver b0 b0_a vdd 0 sg13g2_buf_4

* LOADS
* about 20 fF of switch gates and wire on each line
Clatch latch 0 20f
Crstx rstx 0 20f
Cb4 b4 0 20f
Cb3 b3 0 20f
Cb2 b2 0 20f
Cb1 b1 0 20f
Cb0 b0 0 20f
Cdone done 0 5f
Ccode4 code4 0 5f
Ccode3 code3 0 5f
Ccode2 code2 0 5f
Ccode1 code1 0 5f
Ccode0 code0 0 5f

* MODELS
* Bridge and d_cosim delays default to 1 ns; the real delay comes from the kit buffers.
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=10p t_fall=10p
.model sar_logic d_cosim simulation="$ROOT/build/cosim/rigmac_sar_cosim.so" delay=10p

.control
set num_threads=1
tran 5p 170n

meas tran supply avg v(vdd) from=1n to=2n
let half = supply / 2

* CLK to LATCH at the falling edge of k1 and to RSTX at the rising edge of k2, in the first conversion
meas tran b_cycle_edge when v(clk_pwl)=$&half fall=11
meas tran latch_edge when v(latch)=$&half rise=1 td=$&b_cycle_edge
meas tran a_cycle_edge when v(clk_pwl)=$&half rise=12
meas tran rstx_edge when v(rstx)=$&half rise=1 td=$&a_cycle_edge
let clk_to_latch_ps = (latch_edge - b_cycle_edge) * 1e12
let clk_to_rstx_ps = (rstx_edge - a_cycle_edge) * 1e12
echo "clk_to_latch_ps = $&clk_to_latch_ps"
echo "clk_to_rstx_ps = $&clk_to_rstx_ps"

* codes read in the middle of each DONE pulse
let expected = vector(5)
let expected[0] = 16
let expected[1] = 21
let expected[2] = 10
let expected[3] = 0
let expected[4] = 31
let code_errors = 0
let conversion = 1
repeat 5
  meas tran done_edge when v(done)=$&half rise=$&conversion
  let sample = done_edge + 2.0833e-9
  meas tran level4 find v(code4) at=$&sample
  meas tran level3 find v(code3) at=$&sample
  meas tran level2 find v(code2) at=$&sample
  meas tran level1 find v(code1) at=$&sample
  meas tran level0 find v(code0) at=$&sample
  let code = 16 * (level4 gt half) + 8 * (level3 gt half) + 4 * (level2 gt half) + 2 * (level1 gt half) + (level0 gt half)
  echo "code_$&conversion = $&code"
  if code ne expected[conversion - 1]
    let code_errors = code_errors + 1
  end
  let conversion = conversion + 1
end

* every DONE pulse, so that one in the release frame counts as an error
let done_high = v(done) gt half
let last = length(done_high) - 1
let done_rises = done_high[1,$&last] gt done_high[0,$&last - 1]
let done_pulses = mean(done_rises) * length(done_rises)
let code_errors = code_errors + abs(done_pulses - 5)
echo "done_pulses = $&done_pulses"
echo "code_errors = $&code_errors"
.endc

.end
