`timescale 1ns / 1ps

module asscyc10_cosim (
  input  logic [16:0] in,
  output logic [85:0] out
);

  asscyc10_ctrl ctrl (
    .clk        (in[0]),
    .rst_n      (in[1]),
    .start      (in[2]),
    .trim       (in[8:3]),
    .cmp        (in[16:9]),
    .a_top      (out[0]),
    .a_sum      (out[1]),
    .a_in       (out[2]),
    .a_out      (out[3]),
    .a_fb       (out[4]),
    .a_rst      (out[5]),
    .a_dacp     (out[13:6]),
    .a_dacn     (out[21:14]),
    .b_top      (out[22]),
    .b_sum      (out[23]),
    .b_in       (out[24]),
    .b_out      (out[25]),
    .b_fb       (out[26]),
    .b_rst      (out[27]),
    .b_dacp     (out[35:28]),
    .b_dacn     (out[43:36]),
    .cmp_in     (out[44]),
    .cmp_out    (out[45]),
    .cmp_sample (out[46]),
    .cmp_tap    (out[47]),
    .cmp_strobe (out[48]),
    .cmfb_p1    (out[49]),
    .cmfb_p2    (out[50]),
    .code       (out[60:51]),
    .raw        (out[84:61]),
    .done       (out[85])
  );

`ifdef ACTIVITY
  initial begin
    $dumpfile("activity.vcd");
    $dumpvars(0, ctrl);
  end
`endif

endmodule
