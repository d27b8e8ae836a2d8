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

  // RESET SYNCHRONISER
  // Its clock stops once the release has passed through, which saves two flip-flops' clock power
  // every cycle; RST_N clears it asynchronously and so opens the gate again.
  logic [1:0] sync;
  logic       reset_n;
  logic       sync_clock;

  rigmac_cg gate_sync (
      .CLK (CLK),
      .GATE(!sync[1]),
      .GCLK(sync_clock)
  );

  always_ff @(posedge sync_clock or negedge RST_N)
    if (!RST_N) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  assign reset_n = sync[1];

  // CYCLE COUNTER
  logic [3:0] cycle;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) cycle <= 4'd0;
    else if (cycle == 4'd11) cycle <= 4'd0;
    else cycle <= cycle + 4'd1;

  // GATE ENABLES
  // Each enable is latched in the low half of the cycle before the one it opens. RST_N itself shuts
  // every gate from power-up, before the synchroniser has seen a clock edge.
  logic run;
  logic armed;  // a whole conversion has started since reset
  logic open_rstx, open_latch, open_trial, open_code, open_done;

  assign run        = RST_N & reset_n;
  assign open_rstx  = run & cycle[0] & (cycle <= 4'd9);
  assign open_latch = run & !cycle[0] & (cycle >= 4'd2) & (cycle <= 4'd10);
  assign open_trial = run & cycle[0] & (cycle >= 4'd3) & (cycle <= 4'd11);
  assign open_code  = run & armed & (cycle == 4'd11);
  assign open_done  = run & ((cycle == 4'd11) | (cycle == 4'd0));

  // CLOCK GATES
  logic trial_clock, code_clock, done_clock;

  rigmac_cg gate_rstx (
      .CLK (CLK),
      .GATE(open_rstx),
      .GCLK(RSTX)
  );
  rigmac_cg gate_latch (
      .CLK (CLK),
      .GATE(open_latch),
      .GCLK(LATCH)
  );
  rigmac_cg gate_trial (
      .CLK (CLK),
      .GATE(open_trial),
      .GCLK(trial_clock)
  );
  rigmac_cg gate_code (
      .CLK (CLK),
      .GATE(open_code),
      .GCLK(code_clock)
  );
  rigmac_cg gate_done (
      .CLK (CLK),
      .GATE(open_done),
      .GCLK(done_clock)
  );

  // TRIAL REGISTER
  // B holds b = T - 1: the bits already decided, a zero at the bit under test and ones below it.
  // A capture writes the decision into the tested bit and moves the zero one place down.
  logic [4:0] tested;  // bit decided at this capture, none at the last
  logic [4:0] trial_next;

  assign tested = {cycle == 4'd3, cycle == 4'd5, cycle == 4'd7, cycle == 4'd9, 1'b0};
  assign trial_next = (cycle == 4'd11) ? 5'b01111
                    : (B & ~(tested | tested >> 1)) | (tested & {5{CMP}});

  always_ff @(posedge trial_clock or negedge reset_n)
    if (!reset_n) B <= 5'b00000;
    else B <= trial_next;

  // CODE AND DONE
  always_ff @(posedge code_clock or negedge reset_n)
    if (!reset_n) CODE <= 5'b00000;
    else CODE <= {B[4:1], CMP};

  always_ff @(posedge done_clock or negedge reset_n)
    if (!reset_n) begin
      DONE  <= 1'b0;
      armed <= 1'b0;
    end else begin
      DONE  <= armed & (cycle == 4'd11);
      armed <= armed | (cycle == 4'd11);
    end

endmodule
