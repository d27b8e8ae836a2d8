// rigmac_sar with one input and one output vector, for d_cosim under Verilator.
module rigmac_sar_cosim (
    input  logic [ 2:0] din,  // {CMP, RST_N, CLK}
    output logic [12:0] dout  // {DONE, CODE[4:0], LATCH, RSTX, B[4:0]}
);

  rigmac_sar sar (
      .CLK  (din[0]),
      .RST_N(din[1]),
      .CMP  (din[2]),
      .B    (dout[4:0]),
      .RSTX (dout[5]),
      .LATCH(dout[6]),
      .CODE (dout[11:7]),
      .DONE (dout[12])
  );

endmodule
