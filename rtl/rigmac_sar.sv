// Successive-approximation control of the rigmac column, one conversion every six clock cycles.
module rigmac_sar (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CMP,
    output logic [4:0] B,
    output logic       RSTX,
    output logic       LATCH,
    output logic [4:0] CODE,
    output logic       DONE
);

  // Two clock gates and one gate input see every clock edge, and no flip-flop does. The test gate
  // passes the high halves of k1 to k5 as RSTX, the clock's low half while testing is set is LATCH,
  // and the frame gate passes the rising edge of k0. The trial register holds the rest of the
  // count: its trailing ones mark the bit under test.

  logic [2:0] sync;
  logic       reset_n;
  logic       armed;  // a whole conversion has ended since the release
  logic       run;
  logic       testing;  // set by RSTX at k1, cleared at k0
  logic       last;  // in k5, the test of bit 0
  logic       frame_open;
  logic       frame_clock;
  logic       load;  // B to 15, testing cleared
  logic       done_clear;

  assign reset_n    = sync[1];
  assign armed      = sync[2];
  assign run        = RST_N & reset_n;
  assign last       = testing & !B[0];
  assign frame_open = !run | last;
  assign load       = !reset_n | frame_clock;
  assign done_clear = !armed | RSTX;

  // CLOCK GATES
  // Each enable is latched in the low half of the cycle before the one it opens. The frame gate
  // also opens on every edge while reset holds, so that the synchroniser sees the clock.
  rigmac_cg gate_test (
      .CLK (CLK),
      .GATE(!frame_open),
      .GCLK(RSTX)
  );
  rigmac_cg gate_frame (
      .CLK (CLK),
      .GATE(frame_open),
      .GCLK(frame_clock)
  );

  // LATCH
  // testing moves only in high halves (RSTX's rise at k1, the frame clock's at k0), so this gate
  // cannot glitch. Both paths must settle within the high half, 2.08 ns at 40 MS/s.
  assign LATCH = !CLK & testing;

  // RESET SYNCHRONISER AND ARMING
  // The release edge is the first k0, and armed rises at the next, which ends the first frame.
  always_ff @(posedge frame_clock or negedge RST_N)
    if (!RST_N) sync <= 3'b000;
    else sync <= {sync[1:0], 1'b1};

  // TRIAL REGISTER
  // B holds b = T - 1: the bits already decided, a zero at the bit under test and ones below it.
  // The frame clock holds it at b = 15 through the high half of k0, so that the first test's
  // groups switch while the sum settles. RSTX's rise at k1 only sets testing; every later rise
  // writes the decision into the tested bit and moves the zero one place down.
  logic [4:0] tested;

  assign tested = ~B & {&B[3:0], &B[2:0], &B[1:0], B[0], 1'b1};

  always_ff @(posedge RSTX or posedge load)
    if (load) begin
      B       <= 5'b01111;
      testing <= 1'b0;
    end else begin
      B       <= testing ? (B & ~(tested | tested >> 1)) | (tested & {5{CMP}}) : 5'b01111;
      testing <= 1'b1;
    end

  // CODE AND DONE
  // After the release the frame clock rises only at k0. Until armed has risen, which happens just
  // after the k0 that ends the first frame, CODE and DONE are held clear, so that frame reports
  // nothing. RSTX clears DONE at k1.
  always_ff @(posedge frame_clock or negedge armed)
    if (!armed) CODE <= 5'b00000;
    else CODE <= {B[4:1], CMP};

  always_ff @(posedge frame_clock or posedge done_clear)
    if (done_clear) DONE <= 1'b0;
    else DONE <= last;

endmodule
