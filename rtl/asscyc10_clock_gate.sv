module asscyc10_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

  logic pass;

  // the latch is closed while the clock is high, so an enable that moves after the rising
  // edge neither cuts the pulse short nor adds one; synthesis puts sg13g2_lgcp_1 in its place
  always_latch
    if (!clk)
      pass <= enable;

  assign gated = clk && pass;

endmodule
