// Successive-approximation control of the rigmac column, one conversion every twelve clock cycles.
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

  // Two clock gates see every clock edge and no flip-flop does. The active gate passes the edges of
  // c2 to c11, which the turn flag deals out to RSTX and LATCH; the frame gate passes those of c0 and
  // c1. The trial register holds the rest of the count: its trailing ones mark the bit under test.

  logic       turn;  // the next active edge is LATCH's
  logic       testing;  // set at c2, cleared in c0
  logic       busy;  // cleared in c0
  logic       armed;  // a whole conversion has ended since reset
  logic [1:0] sync;
  logic       reset_n;
  logic       run;
  logic       clear_n;
  logic       last;  // in c10 and c11, the test of bit 0
  logic       frame_open;
  logic       active_clock, frame_clock, code_clock, sync_clock;

  assign reset_n    = sync[1];
  assign run        = RST_N & reset_n;
  assign clear_n    = reset_n & busy;
  assign last       = testing & !B[0];
  assign frame_open = !run | !busy | (last & !turn);

  // CLOCK GATES
  // Each enable is latched in the low half of the cycle before the one it opens. The frame gate
  // also opens on every edge while reset holds, so that the synchroniser sees the clock.
  rigmac_cg gate_active (
      .CLK (CLK),
      .GATE(!frame_open),
      .GCLK(active_clock)
  );
  rigmac_cg gate_frame (
      .CLK (CLK),
      .GATE(frame_open),
      .GCLK(frame_clock)
  );
  rigmac_cg gate_code (
      .CLK (frame_clock),
      .GATE(armed & last),
      .GCLK(code_clock)
  );
  rigmac_cg gate_sync (
      .CLK (frame_clock),
      .GATE(!RST_N | !reset_n | !armed),
      .GCLK(sync_clock)
  );

  // RSTX AND LATCH
  // The turn flag flips on every falling edge of the active clock, so it is steady while that
  // clock is high and the AND gates below cannot glitch. Ten flips a conversion bring it back to 0
  // for c2; busy clears it in c0 all the same.
  always_ff @(negedge active_clock or negedge clear_n)
    if (!clear_n) turn <= 1'b0;
    else turn <= !turn;

  assign RSTX  = active_clock & !turn;
  assign LATCH = active_clock & turn;

  // RESET SYNCHRONISER AND ARMING
  // The gate stays open until the end of the first frame after the release, which arms DONE, and
  // then closes; RST_N clears the synchroniser and so opens it again.
  always_ff @(posedge sync_clock or negedge RST_N)
    if (!RST_N) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  always_ff @(posedge sync_clock or negedge reset_n)
    if (!reset_n) armed <= 1'b0;
    else armed <= armed | last;

  // TRIAL REGISTER
  // B holds b = T - 1: the bits already decided, a zero at the bit under test and ones below it.
  // It is clocked by RSTX, which rises at c2 and at every capture edge after it. A capture writes
  // the decision into the tested bit and moves the zero one place down. B is set to b = 15 at c0, so
  // that the groups of the first test switch while the sum settles and their kick on VBN has two
  // cycles to fade before the first integration.
  logic [4:0] tested;

  assign tested = ~B & {&B[3:0], &B[2:0], &B[1:0], B[0], 1'b1};

  always_ff @(posedge RSTX or negedge clear_n)
    if (!clear_n) begin
      B       <= 5'b01111;
      testing <= 1'b0;
    end else begin
      B       <= testing ? (B & ~(tested | tested >> 1)) | (tested & {5{CMP}}) : 5'b01111;
      testing <= 1'b1;
    end

  // FRAME, CODE AND DONE
  // The frame clock rises only at c0 and c1, where last tells the one from the other.
  always_ff @(posedge frame_clock or negedge reset_n)
    if (!reset_n) begin
      busy <= 1'b0;
      DONE <= 1'b0;
    end else begin
      busy <= !last;
      DONE <= armed & last;
    end

  always_ff @(posedge code_clock or negedge reset_n)
    if (!reset_n) CODE <= 5'b00000;
    else CODE <= {B[4:1], CMP};

endmodule
