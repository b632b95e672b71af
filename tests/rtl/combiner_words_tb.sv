`timescale 1ns / 1ps

module combiner_words_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        clear = 1'b0;
  logic        capture = 1'b0;
  logic        finish = 1'b0;
  logic [7:0]  decision = '0;
  logic [5:0]  trim = '0;
  logic [9:0]  code;
  logic [23:0] raw;
  logic        done;

  asscyc10_combiner dut (.*);

  always #250 clk = ~clk;

  string stimulus, results;
  integer input_file, output_file, fields, words;
  logic [23:0] word;
  integer trim_value;

  initial begin
    if (!$value$plusargs("words=%s", stimulus) || !$value$plusargs("codes=%s", results))
      $fatal(1, "usage: +words=FILE +codes=FILE");
    input_file = $fopen(stimulus, "r");
    if (input_file == 0)
      $fatal(1, "cannot read %s", stimulus);
    output_file = $fopen(results, "w");
    words = 0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // one conversion per line: raw word in hex, trim word in decimal
    while (!$feof(input_file)) begin
      fields = $fscanf(input_file, "%h %d\n", word, trim_value);
      if (fields != 2)
        $fatal(1, "unparsed line %0d of %s", words + 1, stimulus);
      trim = 6'(trim_value);
      @(negedge clk) clear = 1'b1;
      @(negedge clk) clear = 1'b0;
      for (int step = 0; step < 6; step++) begin
        decision = 8'((9'd1 << word[4 * step +: 4]) - 9'd1);
        capture = 1'b1;
        @(negedge clk) capture = 1'b0;
      end
      finish = 1'b1;
      @(negedge clk) finish = 1'b0;
      if (!done || raw !== word)
        $fatal(1, "conversion %0d: done %b, raw %h against %h", words + 1, done, raw, word);
      $fdisplay(output_file, "%h %0d %0d", raw, trim_value, code);
      words++;
    end
    $fclose(output_file);
    $display("words = %0d", words);
    $finish;
  end

endmodule
