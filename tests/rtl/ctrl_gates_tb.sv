`timescale 1ns / 1ps

module ctrl_gates_tb;

  localparam int RESET_CYCLES = 4;
  localparam int CONVERSIONS = 2;
  localparam int RUN_CYCLES = CONVERSIONS * 100 + 4;

  // high decisions (k + 4) of both conversions, applied after each strobe
  localparam int STEPS = 12;
  localparam logic [4*STEPS-1:0] COUNTS = 48'h634705_281453;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b1;
  logic [5:0] trim = 6'b111011;
  logic [7:0] cmp = 8'h00;

  logic [85:0] rtl_out;
  logic [85:0] gate_out;

  asscyc10_ctrl rtl (
    .clk, .rst_n, .start, .trim, .cmp,
    .a_top (rtl_out[0]), .a_sum (rtl_out[1]), .a_in (rtl_out[2]), .a_out (rtl_out[3]),
    .a_fb (rtl_out[4]), .a_rst (rtl_out[5]), .a_dacp (rtl_out[13:6]), .a_dacn (rtl_out[21:14]),
    .b_top (rtl_out[22]), .b_sum (rtl_out[23]), .b_in (rtl_out[24]), .b_out (rtl_out[25]),
    .b_fb (rtl_out[26]), .b_rst (rtl_out[27]), .b_dacp (rtl_out[35:28]), .b_dacn (rtl_out[43:36]),
    .cmp_in (rtl_out[44]), .cmp_out (rtl_out[45]), .cmp_sample (rtl_out[46]), .cmp_tap (rtl_out[47]),
    .cmp_strobe (rtl_out[48]), .cmfb_p1 (rtl_out[49]), .cmfb_p2 (rtl_out[50]),
    .code (rtl_out[60:51]), .raw (rtl_out[84:61]), .done (rtl_out[85])
  );

  asscyc10_ctrl_gates gates (
    .clk, .rst_n, .start, .trim, .cmp,
    .a_top (gate_out[0]), .a_sum (gate_out[1]), .a_in (gate_out[2]), .a_out (gate_out[3]),
    .a_fb (gate_out[4]), .a_rst (gate_out[5]), .a_dacp (gate_out[13:6]), .a_dacn (gate_out[21:14]),
    .b_top (gate_out[22]), .b_sum (gate_out[23]), .b_in (gate_out[24]), .b_out (gate_out[25]),
    .b_fb (gate_out[26]), .b_rst (gate_out[27]), .b_dacp (gate_out[35:28]), .b_dacn (gate_out[43:36]),
    .cmp_in (gate_out[44]), .cmp_out (gate_out[45]), .cmp_sample (gate_out[46]), .cmp_tap (gate_out[47]),
    .cmp_strobe (gate_out[48]), .cmfb_p1 (gate_out[49]), .cmfb_p2 (gate_out[50]),
    .code (gate_out[60:51]), .raw (gate_out[84:61]), .done (gate_out[85])
  );

  always #250 clk = ~clk;

  int step = 0;
  always @(posedge rtl_out[48]) begin
    #100 cmp = 8'((9'd1 << COUNTS[4 * (STEPS - 1 - step % STEPS) +: 4]) - 9'd1);
    step++;
  end

  string vcd;
  initial begin
    if ($value$plusargs("vcd=%s", vcd)) begin
      $dumpfile(vcd);
      $dumpvars(0, gates);
    end
  end

  int cycles = 0;
  int mismatches = 0;
  int unknowns = 0;
  int conversions = 0;

  // cmfb refresh against the sampling edges: no charge sharing in the four cycles before
  // top plates open after tracking, and cycle 0 of every conversion on cmfb_p1
  int refresh_faults = 0;
  logic [3:0] shared_history = '0;
  int a_top_run = 0;
  int b_top_run = 0;
  logic a_in_before = 1'b0;

  always @(negedge clk) if (rst_n) begin
    if ((!rtl_out[0] && a_top_run >= 5 || !rtl_out[22] && b_top_run >= 5) && shared_history != 0) begin
      $display("cycle %0d: cmfb_p2 within four cycles of a sampling edge", cycles);
      refresh_faults++;
    end
    if (rtl_out[2] && !a_in_before && !rtl_out[49]) begin
      $display("cycle %0d: conversion starts off the cmfb_p1 phase", cycles);
      refresh_faults++;
    end
    a_top_run = rtl_out[0] ? a_top_run + 1 : 0;
    b_top_run = rtl_out[22] ? b_top_run + 1 : 0;
    a_in_before = rtl_out[2];
    shared_history = {shared_history[2:0], rtl_out[50]};
  end

  always @(negedge clk) begin
    cycles++;
    if ($isunknown(gate_out)) begin
      if (unknowns < 5)
        $display("cycle %0d: unknown gate-level output %b", cycles, gate_out);
      unknowns++;
    end
    if (gate_out !== rtl_out) begin
      if (mismatches < 5)
        $display("cycle %0d: gates %h, rtl %h", cycles, gate_out, rtl_out);
      mismatches++;
    end
    if (rtl_out[85] === 1'b1) begin
      conversions++;
      $display("conversion %0d: code %0d raw %h", conversions, rtl_out[60:51], rtl_out[84:61]);
    end
  end

  initial begin
    repeat (RESET_CYCLES) @(negedge clk);
    rst_n = 1'b1;
    repeat (RUN_CYCLES) @(negedge clk);
    #1;
    $display("cycles = %0d", cycles);
    $display("conversions = %0d", conversions);
    $display("mismatches = %0d", mismatches);
    $display("unknowns = %0d", unknowns);
    $display("refresh_faults = %0d", refresh_faults);
    if (conversions != CONVERSIONS || mismatches != 0 || unknowns != 0)
      $fatal(1, "gate-level model differs from the register-transfer model");
    if (refresh_faults != 0)
      $fatal(1, "cmfb refresh falls on a sampling edge or off the conversion's phase");
    $display("passed");
    $finish;
  end

endmodule
