`timescale 1ns / 1ps

module asscyc10_model (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [5:0]  trim,
  input  real         vin,
  output logic [9:0]  code,
  output logic [23:0] raw,
  output logic        done
);

  logic       a_top, a_sum, a_in, a_out, a_fb, a_rst;
  logic       b_top, b_sum, b_in, b_out, b_fb, b_rst;
  logic [7:0] a_dacp, a_dacn, b_dacp, b_dacn;
  logic       cmp_in, cmp_out, cmp_sample, cmp_tap, cmp_strobe, cmfb_p1, cmfb_p2;
  logic [7:0] cmp;

  asscyc10_ctrl ctrl (.*);

  asscyc10_analog_model analog (
    .rst_n      (rst_n),
    .vin        (vin),
    .a_top      (a_top),
    .a_in       (a_in),
    .a_out      (a_out),
    .a_fb       (a_fb),
    .a_dacp     (a_dacp),
    .b_top      (b_top),
    .b_out      (b_out),
    .b_fb       (b_fb),
    .b_dacp     (b_dacp),
    .cmp_in     (cmp_in),
    .cmp_out    (cmp_out),
    .cmp_sample (cmp_sample),
    .cmp_strobe (cmp_strobe),
    .cmp        (cmp)
  );

endmodule
