// Reset testbench of rigmac_sar: every output known from the first rising edge with RST_N low, and no DONE in the first frame.
`timescale 1ns / 1ps

module rigmac_sar_reset_tb;

  localparam realtime HALF = 2.0835;
  localparam realtime STEP = 0.05;  // output sampling interval

  // Two copies from the X state, their clocks starting low and high.
  logic clock_low = 1'b0, clock_high = 1'b1;
  logic RST_N = 1'b0;  // low before any process runs, so no negedge at time 0
  logic CMP;
  logic [12:0] outputs_low, outputs_high;

  rigmac_sar dut_low (
      .CLK  (clock_low),
      .RST_N(RST_N),
      .CMP  (CMP),
      .B    (outputs_low[4:0]),
      .RSTX (outputs_low[5]),
      .LATCH(outputs_low[6]),
      .CODE (outputs_low[11:7]),
      .DONE (outputs_low[12])
  );

  rigmac_sar dut_high (
      .CLK  (clock_high),
      .RST_N(RST_N),
      .CMP  (CMP),
      .B    (outputs_high[4:0]),
      .RSTX (outputs_high[5]),
      .LATCH(outputs_high[6]),
      .CODE (outputs_high[11:7]),
      .DONE (outputs_high[12])
  );

  always #HALF clock_low = !clock_low;
  always #HALF clock_high = !clock_high;

  // UNKNOWN COUNT
  // Each output bit found X or Z at a sample counts once; sampling starts at each copy's first
  // rising edge.
  int unknowns = 0;
  int samples = 0;
  bit started_low = 1'b0, started_high = 1'b0;

  always @(posedge clock_low) started_low <= 1'b1;
  always @(posedge clock_high) started_high <= 1'b1;

  function automatic int unknown_bits(logic [12:0] value);
    int total = 0;
    foreach (value[i]) if ($isunknown(value[i])) total++;
    return total;
  endfunction

  always #STEP begin
    if (started_low) begin
      samples++;
      if (unknown_bits(outputs_low) > 0 && unknowns < 20)
        $display("UNKNOWN %0.0f ps: clock starting low, outputs %b", $realtime * 1000, outputs_low);
      unknowns += unknown_bits(outputs_low);
    end
    if (started_high) begin
      samples++;
      if (unknown_bits(outputs_high) > 0 && unknowns < 20)
        $display("UNKNOWN %0.0f ps: clock starting high, outputs %b", $realtime * 1000, outputs_high);
      unknowns += unknown_bits(outputs_high);
    end
  end

  // FIRST FRAME
  // The synchroniser releases at the second rising edge after RST_N rises, which starts the first
  // frame. That frame is not reported, so DONE may rise only at the fourteenth, which ends the
  // second.
  localparam int FIRST_DONE_EDGE = 14;

  int failures = 0;
  int edges_low = 0, edges_high = 0;  // rising edges since RST_N rose

  always @(posedge clock_low) edges_low = RST_N === 1'b1 ? edges_low + 1 : 0;
  always @(posedge clock_high) edges_high = RST_N === 1'b1 ? edges_high + 1 : 0;

  always @(negedge RST_N) begin
    edges_low  = 0;
    edges_high = 0;
  end

  always @(negedge clock_low)
    if (started_low && edges_low < FIRST_DONE_EDGE && outputs_low[12] !== 1'b0) begin
      failures++;
      $display("FAIL %0.0f ps: clock starting low, DONE %b %0d edges after the release",
               $realtime * 1000, outputs_low[12], edges_low);
    end

  always @(negedge clock_high)
    if (started_high && edges_high < FIRST_DONE_EDGE && outputs_high[12] !== 1'b0) begin
      failures++;
      $display("FAIL %0.0f ps: clock starting high, DONE %b %0d edges after the release",
               $realtime * 1000, outputs_high[12], edges_high);
    end

  // COMPARATOR
  // Unknown while reset holds, then a seeded random decision each half cycle.
  int unsigned seed = 32'd11;

  always @(negedge clock_low)
    if (RST_N === 1'b1) CMP = $urandom(seed) & 1;
    else CMP = 1'bx;

  // STIMULUS
  initial begin
    #(7 * HALF + 0.2) RST_N = 1'b1;

    // one cycle low in the middle of a conversion
    #(2 * 17 * HALF + 0.5) RST_N = 1'b0;
    #(2 * HALF) RST_N = 1'b1;

    // a short pulse inside a high half, then a long reset
    #(2 * 29 * HALF + 0.3) RST_N = 1'b0;
    #(0.5) RST_N = 1'b1;
    #(2 * 13 * HALF) RST_N = 1'b0;
    #(2 * 5 * HALF) RST_N = 1'b1;

    #(2 * 40 * HALF);
    $display("rigmac_sar_reset_tb: %0d samples, %0d unknown output bits, %0d failures", samples,
             unknowns, failures);
    $display("bench unknowns %0d", unknowns);
    $display("bench failures %0d", failures);
    $finish;
  end

endmodule
