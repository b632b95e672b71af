`timescale 1ns / 1ps

module ctrl_gating_tb;

  localparam int RESET_CYCLES = 4;
  localparam int CONVERSIONS = 9;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b1;
  logic [5:0] trim = 6'b111011;
  logic [7:0] cmp = 8'h00;

  logic [85:0] ungated_out;
  logic [85:0] gated_out;

  asscyc10_ctrl_ungated ungated (
    .clk, .rst_n, .start, .trim, .cmp,
    .a_top (ungated_out[0]), .a_sum (ungated_out[1]), .a_in (ungated_out[2]), .a_out (ungated_out[3]),
    .a_fb (ungated_out[4]), .a_rst (ungated_out[5]), .a_dacp (ungated_out[13:6]), .a_dacn (ungated_out[21:14]),
    .b_top (ungated_out[22]), .b_sum (ungated_out[23]), .b_in (ungated_out[24]), .b_out (ungated_out[25]),
    .b_fb (ungated_out[26]), .b_rst (ungated_out[27]), .b_dacp (ungated_out[35:28]), .b_dacn (ungated_out[43:36]),
    .cmp_in (ungated_out[44]), .cmp_out (ungated_out[45]), .cmp_sample (ungated_out[46]),
    .cmp_tap (ungated_out[47]), .cmp_strobe (ungated_out[48]), .cmfb_p1 (ungated_out[49]),
    .cmfb_p2 (ungated_out[50]), .code (ungated_out[60:51]), .raw (ungated_out[84:61]), .done (ungated_out[85])
  );

  asscyc10_ctrl gated (
    .clk, .rst_n, .start, .trim, .cmp,
    .a_top (gated_out[0]), .a_sum (gated_out[1]), .a_in (gated_out[2]), .a_out (gated_out[3]),
    .a_fb (gated_out[4]), .a_rst (gated_out[5]), .a_dacp (gated_out[13:6]), .a_dacn (gated_out[21:14]),
    .b_top (gated_out[22]), .b_sum (gated_out[23]), .b_in (gated_out[24]), .b_out (gated_out[25]),
    .b_fb (gated_out[26]), .b_rst (gated_out[27]), .b_dacp (gated_out[35:28]), .b_dacn (gated_out[43:36]),
    .cmp_in (gated_out[44]), .cmp_out (gated_out[45]), .cmp_sample (gated_out[46]),
    .cmp_tap (gated_out[47]), .cmp_strobe (gated_out[48]), .cmfb_p1 (gated_out[49]),
    .cmfb_p2 (gated_out[50]), .code (gated_out[60:51]), .raw (gated_out[84:61]), .done (gated_out[85])
  );

  always #250 clk = ~clk;

  // decisions from a fixed-seed LFSR, applied 100 ns after each strobe, so every DAC bit moves
  logic [15:0] lfsr = 16'hACE1;
  always @(posedge ungated_out[48]) begin
    #100 cmp = lfsr[7:0];
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
  end

  // every change of either model is compared 1 ns later, so an output that moves on
  // another edge, or only in one model, is caught as well as a wrong value
  int changes = 0;
  int mismatches = 0;
  int unknowns = 0;
  int conversions = 0;

  // both models hold their power-up unknowns until the first edge in reset
  logic clocked = 1'b0;
  always @(posedge clk)
    clocked <= 1'b1;

  always @(ungated_out or gated_out) begin
    #1;
    changes++;
    if (clocked && $isunknown(gated_out)) begin
      if (unknowns < 5)
        $display("%0t ns: unknown gated output %b", $time, gated_out);
      unknowns++;
    end
    if (gated_out !== ungated_out) begin
      if (mismatches < 5)
        $display("%0t ns: gated %h, ungated %h", $time, gated_out, ungated_out);
      mismatches++;
    end
  end

  always @(negedge clk)
    if (ungated_out[85] === 1'b1)
      conversions++;

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  initial begin
    cycles(RESET_CYCLES);
    rst_n = 1'b1;

    // free-running conversions
    cycles(3 * 100 + 4);

    // a reset in step 2, asserted and released between edges
    cycles(45);
    #130 rst_n = 1'b0;
    cycles(3);
    #70 rst_n = 1'b1;

    // idle, then single conversions started on each phase of the idle refresh
    start = 1'b0;
    cycles(10);
    for (int phase = 0; phase < 4; phase++) begin
      cycles(1 + phase);
      start = 1'b1;
      cycles(4);
      start = 1'b0;
      cycles(105);
    end

    // trim changed, free-running again
    trim = 6'b000101;
    start = 1'b1;
    cycles(2 * 100 + 4);
    #1;

    $display("changes = %0d", changes);
    $display("conversions = %0d", conversions);
    $display("mismatches = %0d", mismatches);
    $display("unknowns = %0d", unknowns);
    if (conversions != CONVERSIONS || mismatches != 0 || unknowns != 0)
      $fatal(1, "clock-gated control logic differs from the ungated reference");
    $display("passed");
    $finish;
  end

endmodule
