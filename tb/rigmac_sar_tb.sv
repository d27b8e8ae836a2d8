// Self-checking testbench of rigmac_sar against a behavioural column and a cycle reference.
`timescale 1ns / 1ps

module rigmac_sar_tb;

  localparam realtime LOW = 1.041;
  localparam realtime HIGH = 1.042;  // 480 MHz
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
  // Trial b on B in the given cycle for count n: T - 1, with T = 16 from c0.
  function automatic int trial_at(int n, int cycle);
    int threshold = 16;
    for (int bit_index = 4; bit_index > 0; bit_index--) begin
      if (cycle < 2 * (6 - bit_index)) return threshold - 1;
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
  bit frame_valid = 1'b0;  // the frame began at a c0 edge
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
      cycle_ref = (cycle_ref + 1) % 12;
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
  // Sampled in the first half (0.3 ns after the rising edge) and in the second half of every cycle.
  bit a_cycle, b_cycle;

  always @(posedge CLK) begin
    #0.3;
    if (RST_N) begin
      a_cycle = cycle_ref >= 2 && cycle_ref % 2 == 0;
      b_cycle = cycle_ref >= 3 && cycle_ref % 2 == 1;
      if (RSTX !== a_cycle) fail($sformatf("RSTX %b in cycle %0d", RSTX, cycle_ref));
      if (LATCH !== b_cycle) fail($sformatf("LATCH %b in cycle %0d", LATCH, cycle_ref));
      if (DONE !== done_ref) fail($sformatf("DONE %b in cycle %0d", DONE, cycle_ref));
      if (CODE !== 5'(code_ref)) fail($sformatf("CODE %0d, expected %0d", CODE, code_ref));
      if (cycle_ref < 0 && B !== 5'd15) fail($sformatf("B %0d before release", B));
      if (frame_valid && B !== 5'(trial_at(count_now, cycle_ref)))
        fail($sformatf("B %0d in cycle %0d for N = %0d, expected %0d", B, cycle_ref, count_now,
                       trial_at(count_now, cycle_ref)));
    end else if (B !== 5'd15 || {RSTX, LATCH, CODE, DONE} !== '0) begin
      fail("outputs not at their reset values");
    end
    #1.2;
    if (RST_N) begin
      if (RSTX !== 1'b0) fail($sformatf("RSTX high in the second half of cycle %0d", cycle_ref));
      if (LATCH !== 1'b0) fail($sformatf("LATCH high in the second half of cycle %0d", cycle_ref));
      if (DONE !== done_ref) fail($sformatf("DONE %b late in cycle %0d", DONE, cycle_ref));
    end
  end

  // EDGE CHECKS
  // LATCH and RSTX rise with CLK and fall with it. DONE and CODE move only at a rising edge, CODE
  // only at the edge that raises DONE, both apart from reset.
  realtime rise_time, fall_time, done_time, code_time;

  always @(posedge LATCH or posedge RSTX) begin
    rise_time = $realtime;
    #0.001;
    if (rise_time != last_rise) fail("LATCH or RSTX rose away from a CLK rising edge");
  end

  always @(negedge LATCH or negedge RSTX) begin
    fall_time = $realtime;
    #0.001;
    if (fall_time != last_fall) fail("LATCH or RSTX fell away from a CLK falling edge");
  end

  always @(DONE) begin
    done_time = $realtime;
    #0.001;
    if (RST_N && done_time != last_rise) fail("DONE moved away from a CLK rising edge");
  end

  // B moves with RSTX's rise, or to b = 15 at the c0 edge.
  realtime trial_time;

  always @(B) begin
    trial_time = $realtime;
    #0.001;
    if (RST_N && !(trial_time == last_rise && (RSTX || cycle_ref == 0)))
      fail($sformatf("B moved away from RSTX's rise in cycle %0d", cycle_ref));
  end

  always @(CODE) begin
    code_time = $realtime;
    #0.001;
    if (RST_N && !(code_time == last_rise && done_ref))
      fail($sformatf("CODE moved in cycle %0d", cycle_ref));
  end

  // STIMULUS
  // RST_N moves in the middle of a low half, so the reference knows its release edge.
  task automatic wait_cycles(int cycles);
    repeat (cycles) @(posedge CLK);
    #1.5;
  endtask

  int requested = 0;  // conversions whose counts were queued and not cut by a reset

  task automatic convert(int list[]);
    foreach (list[i]) counts.push_back(list[i]);
    requested += list.size();
    while (counts.size() > 0) wait_cycles(1);
    wait_cycles(24);  // the last count in conversion, then reported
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
    @(posedge CLK);
    #1.5 reset_for(4);
    convert(ascending);
    convert(scrambled);
    convert(descending);
    convert(history);

    // reset in the middle of a conversion, for one cycle
    counts.push_back(9);
    counts.push_back(13);
    wait_cycles(18);
    reset_for(1);
    counts.delete();
    convert(scrambled);

    // reset in the last cycle of a conversion: the frame in flight must not report
    counts.push_back(5);
    counts.push_back(6);
    wait (cycle_ref == 11);
    #1.5 reset_for(3);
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
