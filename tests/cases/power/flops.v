module flops(clk, rst_n, d, q);
  input clk;
  input rst_n;
  input [3:0] d;
  output [3:0] q;
  wire clk;
  wire rst_n;
  wire [3:0] d;
  wire [3:0] q;

  sg13g2_dfrbpq_1 flop0 (.CLK(clk), .D(d[0]), .Q(q[0]), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 flop1 (.CLK(clk), .D(d[1]), .Q(q[1]), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 flop2 (.CLK(clk), .D(d[2]), .Q(q[2]), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 flop3 (.CLK(clk), .D(d[3]), .Q(q[3]), .RESET_B(rst_n));
endmodule
