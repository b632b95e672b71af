`timescale 1ns / 1ps

module combiner_tb;

  parameter real GAIN = 3.987;
  parameter int  TRIM = 3;
  localparam int  POINTS_PER_LSB = 32;
  localparam real LSB = 1.6 / 1024.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        clear = 1'b0;
  logic        capture = 1'b0;
  logic        finish = 1'b0;
  logic [7:0]  decision = '0;
  logic [5:0]  trim = 6'(TRIM);
  logic [9:0]  code;
  logic [23:0] raw;
  logic        done;

  asscyc10_combiner dut (.*);

  always #250 clk = ~clk;

  function automatic logic [7:0] decide(input real value);
    logic [7:0] bits;
    for (int j = 0; j < 8; j++)
      bits[j] = value > (2 * j - 7) * 0.1;
    return bits;
  endfunction

  function automatic int ones(input logic [7:0] bits);
    int total = 0;
    for (int j = 0; j < 8; j++)
      total += bits[j];
    return total;
  endfunction

  task automatic convert(input real input_v, output int result);
    real residue;
    logic [7:0] bits;
    residue = input_v;
    @(negedge clk) clear = 1'b1;
    @(negedge clk) clear = 1'b0;
    for (int step = 0; step < 6; step++) begin
      bits = decide(residue);
      residue = GAIN * (residue - (ones(bits) - 4) * 0.2);
      decision = bits;
      capture = 1'b1;
      @(negedge clk) capture = 1'b0;
    end
    finish = 1'b1;
    @(negedge clk) finish = 1'b0;
    result = code;
  endtask

  int  previous, result, failures, edges;
  real input_v, last_edge, width, widest, narrowest;

  initial begin
    failures = 0;
    edges = 0;
    widest = 0.0;
    narrowest = 10.0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // code edges over a fine ramp
    previous = -1;
    last_edge = 0.0;
    for (int point = -512 * POINTS_PER_LSB; point <= 512 * POINTS_PER_LSB; point++) begin
      input_v = point * LSB / POINTS_PER_LSB;
      convert(input_v, result);
      if (previous >= 0 && result != previous) begin
        if (result != previous + 1) begin
          $display("missing code between %0d and %0d at %f V", previous, result, input_v);
          failures++;
        end
        if (previous >= 1 && result <= 1022) begin
          width = (input_v - last_edge) / LSB;
          if (width > widest) widest = width;
          if (width < narrowest) narrowest = width;
          if (width < 0.8 || width > 1.2) begin
            $display("code %0d is %f LSB wide", previous, width);
            failures++;
          end
        end
        last_edge = input_v;
        edges++;
      end
      previous = result;
    end

    $display("gain %f trim %0d: %0d edges, widths %f to %f LSB", GAIN, TRIM, edges, narrowest, widest);
    $display("code widths %s", failures == 0 ? "within 1 +- 0.2 LSB" : "outside 1 +- 0.2 LSB");
    $finish;
  end

endmodule
