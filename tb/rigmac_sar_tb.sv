// Self-checking testbench of rigmac_sar against a behavioural column and a cycle reference.
`timescale 1ns / 1ps

module rigmac_sar_tb;

  localparam realtime LOW = 2.083;
  localparam realtime HIGH = 2.084;  // 240 MHz
  localparam realtime DECIDE = 0.4;  // LATCH rise to CMP valid
  localparam realtime HOLD = 0.1;  // capture edge to CMP scrambled
  localparam int REPORT_LIMIT = 20;

  logic CLK = 1'b0;
  logic RST_N;
  logic CMP;
  logic [4:0] B, CODE;
  logic RSTX, LATCH, DONE;

  rigmac_sar dut (.*);

  always begin
    #LOW CLK = 1'b1;
    #HIGH CLK = 1'b0;
  end

  // FAILURE COUNT
  int failures = 0;
  int conversions = 0;

  function automatic void fail(string what);
    failures++;
    if (failures <= REPORT_LIMIT) $display("FAIL %0.0f ps: %s", $realtime * 1000, what);
  endfunction

  // REFERENCE SAR
  // Trial b on B in the given cycle for count n: T - 1, with T = 16 from k0. Bit i is decided at
  // the rising edge of cycle 6 - i.
  function automatic int trial_at(int n, int cycle);
    int threshold = 16;
    for (int bit_index = 4; bit_index > 0; bit_index--) begin
      if (cycle < 6 - bit_index) return threshold - 1;
      if (n < threshold) threshold -= 1 << bit_index;
      threshold += 1 << (bit_index - 1);
    end
    return threshold - 1;
  endfunction

  // CYCLE REFERENCE
  // cycle_ref is -1 in reset and until the synchroniser releases, which takes two rising edges.
  int cycle_ref = -1;
  int release_edges = 0;
  bit armed_ref = 1'b0;
  bit frame_valid = 1'b0;  // the frame began at a k0 edge
  bit done_ref = 1'b0;
  int code_ref = 0;
  int count_now = 0;  // N of the frame in conversion
  int counts[$];
  realtime last_rise = 0, last_fall = 0;

  always @(negedge CLK) last_fall = $realtime;

  always @(posedge CLK) begin
    last_rise = $realtime;
    done_ref  = 1'b0;
    if (!RST_N) begin
      cycle_ref = -1;
      release_edges = 0;
      armed_ref = 1'b0;
      frame_valid = 1'b0;
      code_ref = 0;
    end else if (cycle_ref < 0) begin
      release_edges++;
      if (release_edges == 2) cycle_ref = 0;
    end else begin
      cycle_ref = (cycle_ref + 1) % 6;
      if (cycle_ref == 0) begin
        if (armed_ref) begin
          done_ref = 1'b1;
          code_ref = count_now;
          conversions++;
        end
        armed_ref   = 1'b1;
        frame_valid = 1'b1;
        count_now   = counts.size() > 0 ? counts.pop_front() : 0;
      end
    end
  end

  // BEHAVIOURAL COLUMN
  // CMP = 1 when N >= b + 1, decided while LATCH is high. The real latch holds CMP until the next
  // decision; here it is scrambled just after the capture edge so that a capture at any other edge fails.
  int unsigned scramble_seed = 32'd7;

  initial CMP = 1'b0;

  bit decision;

  always @(posedge LATCH) begin
    decision = count_now >= int'(B) + 1;
    #DECIDE CMP = decision;
    @(posedge CLK);
    #HOLD CMP = $urandom(scramble_seed) & 1;
    scramble_seed = scramble_seed * 1103515245 + 12345;
  end

  // CYCLE CHECKS
  // Sampled 0.3 ns into the high half and 0.3 ns into the low half of every cycle. RSTX fills the
  // high half and LATCH the low half of k1 to k5.
  bit testing_ref;

  always @(posedge CLK) begin
    #0.3;
    if (RST_N) begin
      testing_ref = cycle_ref >= 1;
      if (RSTX !== testing_ref) fail($sformatf("RSTX %b in the high half of k%0d", RSTX, cycle_ref));
      if (LATCH !== 1'b0) fail($sformatf("LATCH high in the high half of k%0d", cycle_ref));
      if (DONE !== done_ref) fail($sformatf("DONE %b in k%0d", DONE, cycle_ref));
      if (CODE !== 5'(code_ref)) fail($sformatf("CODE %0d, expected %0d", CODE, code_ref));
      if (cycle_ref < 0 && B !== 5'd15) fail($sformatf("B %0d before release", B));
      if (frame_valid && B !== 5'(trial_at(count_now, cycle_ref)))
        fail($sformatf("B %0d in k%0d for N = %0d, expected %0d", B, cycle_ref, count_now,
                       trial_at(count_now, cycle_ref)));
    end else if (B !== 5'd15 || {RSTX, LATCH, CODE, DONE} !== '0) begin
      fail("outputs not at their reset values");
    end
    #HIGH;
    if (RST_N) begin
      if (RSTX !== 1'b0) fail($sformatf("RSTX high in the low half of k%0d", cycle_ref));
      if (LATCH !== testing_ref)
        fail($sformatf("LATCH %b in the low half of k%0d", LATCH, cycle_ref));
      if (DONE !== done_ref) fail($sformatf("DONE %b late in k%0d", DONE, cycle_ref));
      if (CODE !== 5'(code_ref)) fail($sformatf("CODE %0d late, expected %0d", CODE, code_ref));
    end
  end

  // EDGE CHECKS
  // RSTX rises with CLK and falls with it, LATCH the other way round. DONE and CODE move only at a
  // rising edge, CODE only at the edge that raises DONE. A reset may cut LATCH short.
  realtime rstx_time, latch_time, done_time, code_time;

  always @(RSTX) begin
    rstx_time = $realtime;
    #0.001;
    if (RST_N && rstx_time != (RSTX ? last_rise : last_fall))
      fail($sformatf("RSTX moved to %b away from its CLK edge", RSTX));
  end

  always @(LATCH) begin
    latch_time = $realtime;
    #0.001;
    if (RST_N && latch_time != (LATCH ? last_fall : last_rise))
      fail($sformatf("LATCH moved to %b away from its CLK edge", LATCH));
  end

  always @(DONE) begin
    done_time = $realtime;
    #0.001;
    if (RST_N && done_time != last_rise) fail("DONE moved away from a CLK rising edge");
  end

  // B moves with RSTX's rise, or to b = 15 at the k0 edge.
  realtime trial_time;

  always @(B) begin
    trial_time = $realtime;
    #0.001;
    if (RST_N && !(trial_time == last_rise && (RSTX || cycle_ref == 0)))
      fail($sformatf("B moved away from RSTX's rise in k%0d", cycle_ref));
  end

  always @(CODE) begin
    code_time = $realtime;
    #0.001;
    if (RST_N && !(code_time == last_rise && done_ref))
      fail($sformatf("CODE moved in k%0d", cycle_ref));
  end

  // STIMULUS
  // RST_N moves in the middle of a low half, so the reference knows its release edge.
  task automatic wait_cycles(int cycles);
    repeat (cycles) @(posedge CLK);
    #(HIGH + LOW / 2);
  endtask

  int requested = 0;  // conversions whose counts were queued and not cut by a reset

  task automatic convert(int list[]);
    foreach (list[i]) counts.push_back(list[i]);
    requested += list.size();
    while (counts.size() > 0) wait_cycles(1);
    wait_cycles(12);  // the last count in conversion, then reported
  endtask

  task automatic reset_for(int cycles);
    RST_N = 1'b0;
    wait_cycles(cycles);
    RST_N = 1'b1;
  endtask

  int ascending[], descending[], scrambled[];
  int history[] = '{0, 11, 16, 11, 0, 8, 16, 8, 16, 15, 0, 15, 16, 16, 0, 0, 1, 15, 16};

  initial begin
    ascending  = new[17];
    descending = new[17];
    scrambled  = new[17];
    foreach (ascending[i]) begin
      ascending[i]  = i;
      descending[i] = 16 - i;
      scrambled[i]  = (7 * i + 3) % 17;  // 7 is a unit modulo 17, so every count once
    end

    RST_N = 1'b0;
    wait_cycles(1);
    reset_for(4);
    convert(ascending);
    convert(scrambled);
    convert(descending);
    convert(history);

    // reset in the middle of a conversion, for one cycle
    counts.push_back(9);
    counts.push_back(13);
    wait_cycles(9);
    reset_for(1);
    counts.delete();
    convert(scrambled);

    // reset in the last cycle of a conversion: the frame in flight must not report
    counts.push_back(5);
    counts.push_back(6);
    wait (cycle_ref == 5);
    #(HIGH + LOW / 2) reset_for(3);
    counts.delete();
    convert(history);

    if (conversions < requested)
      fail($sformatf("%0d conversions, expected at least %0d", conversions, requested));
    $display("rigmac_sar_tb: %0d conversions, %0d failures", conversions, failures);
    $display("bench failures %0d", failures);
    $finish;
  end

  initial begin
    #100us;
    fail("time limit");
    $display("bench failures %0d", failures);
    $finish;
  end

endmodule
