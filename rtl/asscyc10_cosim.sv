`timescale 1ns / 1ps

// ngspice's Icarus bridge stalls on a port wider than 32 bits, so the outputs are split
module asscyc10_cosim (
  input  logic [16:0] in,
  output logic [21:0] bank_a,
  output logic [21:0] bank_b,
  output logic [6:0]  shared,
  output logic [10:0] result,
  output logic [23:0] raw
);

  asscyc10_ctrl ctrl (
    .clk        (in[0]),
    .rst_n      (in[1]),
    .start      (in[2]),
    .trim       (in[8:3]),
    .cmp        (in[16:9]),
    .a_top      (bank_a[0]),
    .a_sum      (bank_a[1]),
    .a_in       (bank_a[2]),
    .a_out      (bank_a[3]),
    .a_fb       (bank_a[4]),
    .a_rst      (bank_a[5]),
    .a_dacp     (bank_a[13:6]),
    .a_dacn     (bank_a[21:14]),
    .b_top      (bank_b[0]),
    .b_sum      (bank_b[1]),
    .b_in       (bank_b[2]),
    .b_out      (bank_b[3]),
    .b_fb       (bank_b[4]),
    .b_rst      (bank_b[5]),
    .b_dacp     (bank_b[13:6]),
    .b_dacn     (bank_b[21:14]),
    .cmp_in     (shared[0]),
    .cmp_out    (shared[1]),
    .cmp_sample (shared[2]),
    .cmp_tap    (shared[3]),
    .cmp_strobe (shared[4]),
    .cmfb_p1    (shared[5]),
    .cmfb_p2    (shared[6]),
    .code       (result[9:0]),
    .done       (result[10]),
    .raw        (raw)
  );

`ifdef RECORD
  integer record;
  initial record = $fopen("conversions.txt", "w");
  // sampled half a cycle after the edge, when every register of a gate-level netlist has settled
  always @(negedge in[0])
    if (result[10]) begin
      $fdisplay(record, "%0t %h %0d", $time, raw, result[9:0]);
      $fflush(record);
    end
`endif

`ifdef ACTIVITY
  // the activity window opens with the second conversion, as the analog current's does
  initial begin
    @(posedge result[10]);
    @(posedge bank_a[2]);
    $dumpfile("activity.vcd");
    $dumpvars(0, ctrl);
  end
`endif

endmodule
