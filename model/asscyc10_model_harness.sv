`timescale 1ns / 1ps

module asscyc10_model_harness;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [5:0]  trim = '0;
  real         vin = 0.0;
  logic [9:0]  code;
  logic [23:0] raw;
  logic        done;

  asscyc10_model model (.*);

  // A second combiner replays each conversion's step codes at another trim word, so one run
  // gives the codes at both words. The replay fits between two edges of the clock.
  logic        replay_clk = 1'b0;
  logic        replay_clear = 1'b0;
  logic        replay_capture = 1'b0;
  logic        replay_finish = 1'b0;
  logic [7:0]  replay_decision = '0;
  logic [5:0]  second_trim = '0;
  logic [9:0]  second_code;
  logic [23:0] second_raw;
  logic        second_done;

  asscyc10_combiner replay (
    .clk      (replay_clk),
    .rst_n    (rst_n),
    .clear    (replay_clear),
    .capture  (replay_capture),
    .finish   (replay_finish),
    .decision (replay_decision),
    .trim     (second_trim),
    .code     (second_code),
    .raw      (second_raw),
    .done     (second_done)
  );

  task automatic replay_edge();
    #1 replay_clk = 1'b1;
    #1 replay_clk = 1'b0;
  endtask

  task automatic replay_conversion(input logic [23:0] steps);
    replay_clear = 1'b1;
    replay_edge();
    replay_clear = 1'b0;
    for (int step = 0; step < 6; step++) begin
      replay_decision = 8'((9'd1 << steps[4 * step +: 4]) - 9'd1);
      replay_capture = 1'b1;
      replay_edge();
      replay_capture = 1'b0;
    end
    replay_finish = 1'b1;
    replay_edge();
    replay_finish = 1'b0;
    if (second_raw !== steps)
      $fatal(1, "replay holds %06h, the conversion %06h", second_raw, steps);
  endtask

  always #250 clk = ~clk;

  int inputs, out, conversions;

  task automatic next_input(input string path, output bit found, output real value);
    int count;
    count = $fscanf(inputs, "%f", value);
    found = count == 1;
    if (!found && !$feof(inputs))
      $fatal(1, "%s: input %0d is not a number", path, conversions + 1);
  endtask

  function automatic logic [5:0] word(input string name, input int value);
    if (value < -32 || value > 31)
      $fatal(1, "%s word %0d is outside -32 ... 31", name, value);
    return 6'(value);
  endfunction

  initial begin
    string input_path, out_path;
    int    trim_value, second_value;
    bit    second_on, found;
    real   value;

    if (!$value$plusargs("inputs=%s", input_path))
      $fatal(1, "no input file: +inputs=FILE");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "no output file: +out=FILE");
    if (!$value$plusargs("trim=%d", trim_value))
      $fatal(1, "no trim word: +trim=N");
    trim = word("trim", trim_value);
    second_on = $value$plusargs("second_trim=%d", second_value);
    if (second_on)
      second_trim = word("second trim", second_value);

    inputs = $fopen(input_path, "r");
    if (inputs == 0)
      $fatal(1, "cannot open %s", input_path);
    out = $fopen(out_path, "w");
    if (out == 0)
      $fatal(1, "cannot write %s", out_path);
    conversions = 0;
    next_input(input_path, found, value);
    if (!found)
      $fatal(1, "%s holds no input", input_path);
    vin = value;

    // free-running conversions, one input each
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    start = 1'b1;
    forever begin
      @(posedge done);
      @(negedge clk);
      if (second_on) begin
        replay_conversion(raw);
        $fdisplay(out, "%.9e %06h %0d %0d", vin, raw, code, second_code);
      end else
        $fdisplay(out, "%.9e %06h %0d", vin, raw, code);
      conversions++;
      next_input(input_path, found, value);
      if (!found)
        break;
      vin = value;
    end

    $fclose(out);
    $display("conversions = %0d", conversions);
    $finish;
  end

endmodule
