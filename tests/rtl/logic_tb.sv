`timescale 1ns / 1ps

module logic_tb;

  localparam int FREE_RUNNING = 300;
  localparam int TRIM_WORDS = 12;
  localparam int RESET_CYCLES = 17;

  // trim extremes and words between, one a conversion in turn
  int trims [0:TRIM_WORDS-1] = '{-32, 31, 0, -1, 1, -16, 15, 5, -7, 22, -25, 9};

  // a reset in every phase of a conversion
  int resets [0:RESET_CYCLES-1] = '{0, 2, 6, 12, 13, 15, 25, 38, 45, 54, 60, 71, 79, 87, 91, 96, 99};

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [5:0] trim = '0;
  real        vin = 0.0;

  wire       a_top, a_sum, a_in, a_out, a_fb, a_rst;
  wire       b_top, b_sum, b_in, b_out, b_fb, b_rst;
  wire [7:0] a_dacp, a_dacn, b_dacp, b_dacn;
  wire       cmp_in, cmp_out, cmp_sample, cmp_tap, cmp_strobe, cmfb_p1, cmfb_p2;
  wire [7:0] cmp;
  wire [9:0] code;
  wire [23:0] raw;
  wire       done;

  asscyc10_ctrl ctrl (.*);

  asscyc10_analog_model analog (
    .rst_n, .vin, .a_top, .a_in, .a_out, .a_fb, .a_dacp, .b_top, .b_out, .b_fb, .b_dacp,
    .cmp_in, .cmp_out, .cmp_sample, .cmp_strobe, .cmp
  );

  always #250 clk = ~clk;

  // switch pattern of every conversion cycle
  // Columns: bank A top in out fb dac, bank B top out fb dac, comparator in out sample tap
  // strobe. a_rst and b_rst follow their bank's top plates, a_sum and b_sum its feedback, and
  // b_in stays off. A dac is o (every unit off), d (the last strobe's decisions) or i (k = 0).
  logic [11:0] switches [0:99];
  byte         a_dac [0:99];
  byte         b_dac [0:99];

  task automatic row(input int first, input int last, input string text);
    logic [11:0] bits;
    byte         dacs [0:1];
    int          count, column;
    count = 0;
    column = 0;
    for (int i = 0; i < text.len(); i++) begin
      if (text[i] == " ")
        continue;
      if (column == 4 || column == 8)
        dacs[column / 8] = text[i];
      else begin
        bits[11 - count] = text[i] == "1";
        count++;
      end
      column++;
    end
    if (column != 14)
      $fatal(1, "timing row %0d to %0d holds %0d columns", first, last, column);
    for (int cycle = first; cycle <= last; cycle++) begin
      switches[cycle] = bits;
      a_dac[cycle] = dacs[0];
      b_dac[cycle] = dacs[1];
    end
  endtask

  initial begin
    // sample, then decide 1
    row( 0,  0, "1100o 000i 10100");
    row( 1,  3, "1100o 100i 10100");
    row( 4,  4, "1100o 000i 10100");
    row( 5, 11, "1100o 001i 10100");
    row(12, 12, "0100o 001i 10000");
    row(13, 13, "0000o 001i 00000");
    row(14, 14, "0000o 001i 00010");

    // step 1: A amplifies, B samples the output
    row(15, 15, "0000o 000o 00011");
    row(16, 16, "0001d 100o 00100");
    row(17, 36, "0001d 110o 01100");
    row(37, 37, "0001d 010o 01000");
    row(38, 38, "0001d 000o 00000");
    row(39, 39, "0001d 000o 00010");

    // step 2: B amplifies, A samples the output
    row(40, 40, "0000o 000o 00011");
    row(41, 41, "1000o 001d 00100");
    row(42, 52, "1010o 001d 01100");
    row(53, 53, "0010o 001d 01000");
    row(54, 54, "0000o 001d 00000");
    row(55, 55, "0000o 001d 00010");

    // step 3
    row(56, 56, "0000o 000o 00011");
    row(57, 57, "0001d 100o 00100");
    row(58, 68, "0001d 110o 01100");
    row(69, 69, "0001d 010o 01000");
    row(70, 70, "0001d 000o 00000");
    row(71, 71, "0001d 000o 00010");

    // step 4
    row(72, 72, "0000o 000o 00011");
    row(73, 73, "1000o 001d 00100");
    row(74, 84, "1010o 001d 01100");
    row(85, 85, "0010o 001d 01000");
    row(86, 86, "0000o 001d 00000");
    row(87, 87, "0000o 001d 00010");

    // step 5, then the sixth decision; B is cleared and holds the OTA
    row(88, 88, "0000o 000o 00011");
    row(89, 89, "0001d 100o 00100");
    row(90, 93, "0001d 110o 01100");
    row(94, 94, "0001d 010o 01000");
    row(95, 95, "0001d 000o 00000");
    row(96, 96, "0001d 100i 00010");
    row(97, 97, "0000o 000i 00011");
    row(98, 98, "1000o 001i 00100");
    row(99, 99, "1000o 001i 10100");
  end

  // checks
  int         checks = 0;
  int         failures = 0;
  logic [9:0] last_code;
  int         file;

  task automatic fail(input string text);
    failures++;
    $display("failed: %s", text);
  endtask

  // expected sequencer state, from the edges since the reset was released
  int edges = 0;
  int cycle = -1;
  int started = 0;
  int converted = 0;
  int aborted = 0;

  bit waiting = 0;

  always @(posedge clk) if (rst_n) begin
    edges++;
    if (cycle >= 0 && cycle < 99) begin
      cycle++;
    end else if (cycle == 99) begin
      cycle = start ? 0 : -1;
    end else if ((start || waiting) && edges % 4 == 0) begin
      cycle = 0;
      waiting = 0;
    end else begin
      waiting = waiting || start;
    end
    if (cycle == 0)
      started++;
  end

  // decisions of each strobe, as the comparators gave them
  logic [7:0] decisions [0:5];
  int         strobes = 0;
  real        sampled_vin;
  int         sampled_trim;

  function automatic int ones(input logic [7:0] bits);
    int total = 0;
    for (int j = 0; j < 8; j++)
      total += bits[j];
    return total;
  endfunction

  function automatic string dac_fault(input string name, input byte kind, input logic [7:0] p,
                                      input logic [7:0] n, input logic [7:0] decided);
    if (kind == "o" && (p !== 8'h00 || n !== 8'h00))
      return $sformatf(" %s_dac %h/%h (off expected)", name, p, n);
    if (kind == "d" && (p !== decided || n !== ~decided))
      return $sformatf(" %s_dac %h/%h (%h expected)", name, p, n, decided);
    if (kind == "i" && ($isunknown(p) || ones(p) != 4 || n !== ~p))
      return $sformatf(" %s_dac %h/%h (four units high expected)", name, p, n);
    return "";
  endfunction

  function automatic string switch_fault(input logic [11:0] expected, input byte dac_a, input byte dac_b,
                                         input logic [7:0] decided, input logic p1, input logic p2,
                                         input logic done_expected);
    string wrong;
    logic [11:0] seen;
    string names [0:11];
    names = '{"a_top", "a_in", "a_out", "a_fb", "b_top", "b_out", "b_fb", "cmp_in", "cmp_out",
              "cmp_sample", "cmp_tap", "cmp_strobe"};
    seen = {a_top, a_in, a_out, a_fb, b_top, b_out, b_fb, cmp_in, cmp_out, cmp_sample, cmp_tap, cmp_strobe};
    wrong = "";
    for (int i = 0; i < 12; i++)
      if (seen[11 - i] !== expected[11 - i])
        wrong = {wrong, " ", names[i]};
    if (a_rst !== expected[11])
      wrong = {wrong, " a_rst"};
    if (a_sum !== expected[8])
      wrong = {wrong, " a_sum"};
    if (b_rst !== expected[7])
      wrong = {wrong, " b_rst"};
    if (b_sum !== expected[5])
      wrong = {wrong, " b_sum"};
    if (b_in !== 1'b0)
      wrong = {wrong, " b_in"};
    if (cmfb_p1 !== p1)
      wrong = {wrong, " cmfb_p1"};
    if (cmfb_p2 !== p2)
      wrong = {wrong, " cmfb_p2"};
    if (done !== done_expected)
      wrong = {wrong, " done"};
    wrong = {wrong, dac_fault("a", dac_a, a_dacp, a_dacn, decided)};
    wrong = {wrong, dac_fault("b", dac_b, b_dacp, b_dacn, decided)};
    return wrong;
  endfunction

  // reset and idle leave every switch as in cycle 99
  task automatic check_reset(input string when);
    string wrong;
    checks++;
    wrong = switch_fault(switches[99], a_dac[99], b_dac[99], 8'h00, 1'b1, 1'b1, 1'b0);
    if ($isunknown(code) || $isunknown(raw))
      wrong = {wrong, " code or raw unknown"};
    last_code = code;
    if (wrong != "")
      fail($sformatf("reset %s:%s", when, wrong));
  endtask

  // refresh: cmfb_p1 in cycles 0 mod 4, cmfb_p2 in cycles 2 mod 4 but for six listed cycles;
  // idle alternates the two, with cmfb_p1 on even edges after the reset
  function automatic logic quiet(input int number);
    return number == 10 || number == 34 || number == 50 || number == 66 || number == 82 || number == 90;
  endfunction

  task automatic check_cycle();
    string wrong;
    logic [7:0] decided;
    checks++;
    decided = strobes > 0 ? decisions[strobes - 1] : 8'h00;
    if (cycle < 0) begin
      if (edges == 0)
        wrong = switch_fault(switches[99], a_dac[99], b_dac[99], decided, 1'b1, 1'b1, 1'b0);
      else
        wrong = switch_fault(switches[99], a_dac[99], b_dac[99], decided, edges % 2 == 0,
                             edges % 2 == 1, 1'b0);
    end else
      wrong = switch_fault(switches[cycle], a_dac[cycle], b_dac[cycle], decided, cycle % 4 == 0,
                           cycle % 4 == 2 && !quiet(cycle), cycle == 99);
    if (!done && code !== last_code)
      wrong = {wrong, " code changed without done"};
    last_code = code;
    if (wrong != "") begin
      if (cycle < 0)
        fail($sformatf("idle, edge %0d after reset:%s", edges, wrong));
      else
        fail($sformatf("cycle %0d of conversion %0d:%s", cycle, started, wrong));
    end
  endtask

  always @(negedge clk) begin
    if (!rst_n)
      check_reset($sformatf("held, conversion %0d", started));
    else begin
      if (cycle == 0) begin
        strobes = 0;
        sampled_vin = vin;
        sampled_trim = $signed(trim);
      end
      if (cycle >= 0 && cmp_strobe === 1'b1 && strobes < 6) begin
        decisions[strobes] = cmp;
        strobes++;
      end
      check_cycle();
      if (cycle == 99)
        record();
    end
  end

  // raw against the decisions, then the conversion for the code check in python
  task automatic record();
    string wrong;
    checks++;
    wrong = "";
    if (strobes != 6)
      wrong = $sformatf(" %0d strobes", strobes);
    else
      for (int step = 0; step < 6; step++)
        if (raw[4 * step +: 4] !== 4'(ones(decisions[step])))
          wrong = {wrong, $sformatf(" step %0d raw %h, %0d decisions high", step + 1, raw[4 * step +: 4],
                                    ones(decisions[step]))};
    if (wrong != "")
      fail($sformatf("conversion %0d:%s", started, wrong));
    $fdisplay(file, "%016h %06h %0d %0d", $realtobits(sampled_vin), raw, code, sampled_trim);
    converted++;
  endtask

  // stimulus moves a fifth of a period after the rising edge
  task automatic after_edge();
    @(posedge clk);
    #100;
  endtask

  int inputs = 0;

  function automatic real next_input();
    real fraction;
    inputs++;
    case (inputs)
      1: return 0.0;
      2: return 0.1;
      3: return -0.1;
      4: return 0.8;
      5: return -0.8;
      6: return 0.3125;
      default: begin
        fraction = 0.5 + inputs * 0.6180339887498949;
        return -0.85 + 1.7 * (fraction - $floor(fraction));
      end
    endcase
  endfunction

  task automatic next_conversion();
    vin = next_input();
    trim = 6'(trims[inputs % TRIM_WORDS]);
  endtask

  task automatic wait_cycle(input int number);
    int waited = 0;
    do begin
      after_edge();
      waited++;
      if (waited > 200)
        $fatal(1, "cycle %0d not reached in 200 edges", number);
    end while (cycle != number);
  endtask

  // raise start so that the edge it meets first is phase edges mod 4
  task automatic start_on_phase(input int phase, input int width);
    while ((edges + 1) % 4 != phase)
      after_edge();
    start = 1'b1;
    repeat (width) after_edge();
    start = 1'b0;
  endtask

  task automatic reset_now(input int cycles);
    rst_n = 1'b0;
    edges = 0;
    waiting = 0;
    if (cycle >= 0)
      aborted++;
    cycle = -1;
    #1 check_reset($sformatf("asserted, conversion %0d", started));
    repeat (cycles) after_edge();
    rst_n = 1'b1;
  endtask

  initial begin
    string path;
    if (!$value$plusargs("conversions=%s", path))
      $fatal(1, "no output file: +conversions=FILE");
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "cannot write %s", path);
    last_code = 'x;

    // reset from power-up, then idle
    repeat (2) after_edge();
    check_reset("from power-up");
    reset_now(1);
    repeat (9) after_edge();

    // a start from idle on each phase of the refresh, held until the conversion begins
    for (int phase = 0; phase < 4; phase++) begin
      next_conversion();
      start_on_phase(phase, phase == 0 ? 1 : 4 - phase + 1);
      wait_cycle(99);
      repeat (3 + phase) after_edge();
    end

    // a start pulse of one cycle from idle on each phase of the refresh
    for (int phase = 0; phase < 4; phase++) begin
      next_conversion();
      start_on_phase(phase, 1);
      wait_cycle(99);
      repeat (3 + phase) after_edge();
    end

    // start pulsed for one aligned edge, and held over four edges
    next_conversion();
    start_on_phase(0, 1);
    wait_cycle(99);
    repeat (6) after_edge();
    next_conversion();
    start_on_phase(2, 4);
    wait_cycle(99);
    after_edge();

    // a pulse in cycle 99 runs the next conversion back to back
    next_conversion();
    start_on_phase(0, 1);
    wait_cycle(99);
    start = 1'b1;
    next_conversion();
    after_edge();
    start = 1'b0;
    wait_cycle(99);
    repeat (5) after_edge();

    // free running over the trim words
    start = 1'b1;
    next_conversion();
    repeat (FREE_RUNNING) begin
      wait_cycle(99);
      next_conversion();
    end

    // reset in every phase, then the conversions after it
    for (int i = 0; i < RESET_CYCLES; i++) begin
      wait_cycle(resets[i]);
      reset_now(1 + i % 3);
      next_conversion();
    end
    wait_cycle(99);
    start = 1'b0;
    after_edge();
    reset_now(2);
    repeat (6) after_edge();

    $fclose(file);
    if (started != converted + aborted)
      fail($sformatf("%0d conversions started, %0d finished and %0d reset", started, converted, aborted));
    $display("checks = %0d", checks);
    $display("conversions = %0d", converted);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
