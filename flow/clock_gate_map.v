module asscyc10_clock_gate (
  input  clk,
  input  enable,
  output gated
);

  sg13g2_lgcp_1 _TECHMAP_REPLACE_ (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated)
  );

endmodule
