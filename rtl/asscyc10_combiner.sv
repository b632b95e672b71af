module asscyc10_combiner (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        capture,
  input  logic        finish,
  input  logic [7:0]  decision,
  input  logic [5:0]  trim,
  output logic [9:0]  code,
  output logic [23:0] raw,
  output logic        done
);

  // q = (1 + trim / 1024) / 4, and its powers carry 20 fractional bits
  localparam int FRACTION = 20;

  logic [3:0]         count;
  logic signed [4:0]  step_code;
  logic [10:0]        stage;
  logic [20:0]        power;
  logic signed [24:0] sum;
  logic [2:0]         index;
  logic [31:0]        power_next;
  logic signed [24:0] rounded;

  always_comb begin
    count = '0;
    for (int bit_index = 0; bit_index < 8; bit_index++)
      count = count + {3'b000, decision[bit_index]};
  end

  assign step_code  = $signed({1'b0, count}) - 5'sd4;
  assign stage      = 11'd1024 + {{5{trim[5]}}, trim};
  assign power_next = power * stage;

  // round half up, then clip to the code range
  assign rounded = (sum + 25'sd4096) >>> 13;

  // clock gates: the step registers move only on clear and capture, the code only on finish
  logic finishing, step_clock, finish_clock;

  assign finishing = finish && !clear && !capture;

  asscyc10_clock_gate step_gate (.clk, .enable(clear || capture), .gated(step_clock));
  asscyc10_clock_gate finish_gate (.clk, .enable(finishing), .gated(finish_clock));

  always_ff @(posedge step_clock or negedge rst_n) begin
    if (!rst_n) begin
      power <= 21'd1 << FRACTION;
      sum   <= '0;
      index <= '0;
      raw   <= '0;
    end else if (clear) begin
      power <= 21'd1 << FRACTION;
      sum   <= '0;
      index <= '0;
    end else begin
      sum   <= sum + step_code * $signed({1'b0, power});
      power <= {1'b0, power_next[31:12]};
      index <= index + 3'd1;
      raw[index * 4 +: 4] <= count;
    end
  end

  always_ff @(posedge finish_clock or negedge rst_n) begin
    if (!rst_n)
      code <= 10'd512;
    else if (rounded < -25'sd512)
      code <= 10'd0;
    else if (rounded > 25'sd511)
      code <= 10'd1023;
    else
      code <= 10'(rounded + 25'sd512);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      done <= 1'b0;
    else
      done <= finishing;
  end

endmodule
