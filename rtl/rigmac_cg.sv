// Latch-based clock gate, mapped onto the kit cell sg13g2_lgcp_1 in synthesis.
module rigmac_cg (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 cell (
      .CLK (CLK),
      .GATE(GATE),
      .GCLK(GCLK)
  );
`else
  logic enable;

  always_latch if (!CLK) enable = GATE;

  assign GCLK = CLK & enable;
`endif

endmodule
