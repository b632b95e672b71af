`timescale 1ns / 1ps

module logic_reset_tb;

  localparam int WIDTH = 86;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic [5:0] trim = 6'b100000;
  logic [7:0] cmp = 8'h00;

  wire [WIDTH-1:0] rtl_out;
  wire [WIDTH-1:0] gate_out;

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

  // port name of each output bit
  string names [0:WIDTH-1];

  task automatic name_bits(input int first, input int width, input string port);
    for (int i = 0; i < width; i++)
      names[first + i] = width == 1 ? port : $sformatf("%s[%0d]", port, i);
  endtask

  initial begin
    name_bits(0, 1, "a_top");
    name_bits(1, 1, "a_sum");
    name_bits(2, 1, "a_in");
    name_bits(3, 1, "a_out");
    name_bits(4, 1, "a_fb");
    name_bits(5, 1, "a_rst");
    name_bits(6, 8, "a_dacp");
    name_bits(14, 8, "a_dacn");
    name_bits(22, 1, "b_top");
    name_bits(23, 1, "b_sum");
    name_bits(24, 1, "b_in");
    name_bits(25, 1, "b_out");
    name_bits(26, 1, "b_fb");
    name_bits(27, 1, "b_rst");
    name_bits(28, 8, "b_dacp");
    name_bits(36, 8, "b_dacn");
    name_bits(44, 1, "cmp_in");
    name_bits(45, 1, "cmp_out");
    name_bits(46, 1, "cmp_sample");
    name_bits(47, 1, "cmp_tap");
    name_bits(48, 1, "cmp_strobe");
    name_bits(49, 1, "cmfb_p1");
    name_bits(50, 1, "cmfb_p2");
    name_bits(51, 10, "code");
    name_bits(61, 24, "raw");
    name_bits(85, 1, "done");
  end

  // every comparator pattern in turn, whatever the sequencer does
  int ticks = 0;
  always @(negedge clk) begin
    cmp = 8'((9'd1 << (ticks % 9)) - 9'd1);
    ticks++;
  end

  // An output bit counts once, at its first unknown (x or z) value after the reset was first
  // asserted. $isunknown is applied bit by bit because Icarus misreads it on a concatenation.
  logic [WIDTH-1:0] rtl_unknown = '0;
  logic [WIDTH-1:0] gate_unknown = '0;
  int checks = 0;
  bit armed = 1'b0;

  task automatic check(input string when);
    checks++;
    for (int i = 0; i < WIDTH; i++) begin
      if ($isunknown(rtl_out[i]) && !rtl_unknown[i]) begin
        rtl_unknown[i] = 1'b1;
        $display("unknown: rtl %s is %b %s", names[i], rtl_out[i], when);
      end
      if ($isunknown(gate_out[i]) && !gate_unknown[i]) begin
        gate_unknown[i] = 1'b1;
        $display("unknown: gates %s is %b %s", names[i], gate_out[i], when);
      end
    end
  endtask

  always @(negedge clk)
    if (armed)
      check($sformatf("at %0d ns", $time));

  task automatic after_edge();
    @(posedge clk);
    #100;
  endtask

  // an asynchronous reset must clear every output before any clock edge
  task automatic reset(input int cycles);
    rst_n = 1'b0;
    armed = 1'b1;
    #1 check("as the reset is asserted");
    repeat (cycles) after_edge();
    rst_n = 1'b1;
  endtask

  int unknowns;

  initial begin
    // power-up without reset, start high: every register unknown
    start = 1'b1;
    repeat (3) after_edge();

    reset(3);
    start = 1'b0;
    repeat (9) after_edge();
    start = 1'b1;
    repeat (230) after_edge();

    // reset during a conversion, then conversions at the other trim extreme
    reset(2);
    trim = 6'b011111;
    repeat (110) after_edge();
    start = 1'b0;
    repeat (10) after_edge();

    unknowns = 0;
    for (int i = 0; i < WIDTH; i++)
      unknowns += rtl_unknown[i] + gate_unknown[i];
    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
