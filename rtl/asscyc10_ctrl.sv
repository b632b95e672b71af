module asscyc10_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [5:0]  trim,
  input  logic [7:0]  cmp,

  output logic        a_top,
  output logic        a_sum,
  output logic        a_in,
  output logic        a_out,
  output logic        a_fb,
  output logic        a_rst,
  output logic [7:0]  a_dacp,
  output logic [7:0]  a_dacn,
  output logic        b_top,
  output logic        b_sum,
  output logic        b_in,
  output logic        b_out,
  output logic        b_fb,
  output logic        b_rst,
  output logic [7:0]  b_dacp,
  output logic [7:0]  b_dacn,
  output logic        cmp_in,
  output logic        cmp_out,
  output logic        cmp_sample,
  output logic        cmp_tap,
  output logic        cmp_strobe,
  output logic        cmfb_p1,
  output logic        cmfb_p2,

  output logic [9:0]  code,
  output logic [23:0] raw,
  output logic        done
);

  localparam int LAST = 99;

  // first cycle of each decide phase; its strobe comes three cycles later
  localparam int D1 = 12;
  localparam int D2 = 37;
  localparam int D3 = 53;
  localparam int D4 = 69;
  localparam int D5 = 85;
  localparam int D6 = 94;

  // bank B holds the OTA at k = 0 while idle
  localparam logic [7:0] IDLE_P = 8'hF0;
  localparam logic [7:0] IDLE_N = 8'h0F;

  logic       busy;
  logic [6:0] cycle;
  logic [1:0] refresh;
  logic       go;
  logic       waiting;
  logic       next_busy;
  logic [6:0] next;

  // cycle counter; a start from idle waits for the refresh phase that lines cycle 0 up
  // with cmfb_p1, and a conversion of 100 cycles keeps them lined up. a start pulse from
  // idle is kept until then, so a pulse of one cycle is never lost
  assign go        = busy ? (cycle != 7'(LAST) || start) : ((start || waiting) && refresh == 2'd3);
  assign next_busy = go;
  assign next      = (busy && cycle != 7'(LAST)) ? cycle + 7'd1 : 7'd0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy    <= 1'b0;
      waiting <= 1'b0;
      cycle   <= 7'd0;
      refresh <= 2'd0;
    end else begin
      busy    <= next_busy;
      waiting <= !busy && !go && (start || waiting);
      cycle   <= next_busy ? next : 7'd0;
      refresh <= refresh + 2'd1;
    end
  end

  // phase decode of the coming cycle
  function automatic logic spans(input logic [6:0] value, input int first, input int last);
    return value >= 7'(first) && value <= 7'(last);
  endfunction

  function automatic logic decide(input logic [6:0] value, input int offset);
    return value == 7'(D1 + offset) || value == 7'(D2 + offset) || value == 7'(D3 + offset) ||
           value == 7'(D4 + offset) || value == 7'(D5 + offset) || value == 7'(D6 + offset);
  endfunction

  logic active;
  logic n_strobe, n_capture, n_tap, n_sample, n_in, n_out;
  logic n_a_amp, n_b_amp, n_a_hold, n_b_hold, n_a_track, n_b_track;
  logic n_a_top, n_a_in, n_a_out, n_b_top, n_b_out, n_b_clear, n_b_idle;
  logic capture_a, capture_b;
  logic n_quiet;

  assign active = next_busy;

  always_comb begin
    n_strobe  = decide(next, 3);
    n_capture = decide(next, 4);
    n_tap     = decide(next, 2) || decide(next, 3);
    n_sample  = !(decide(next, 0) || decide(next, 1) || decide(next, 2) || decide(next, 3));
    n_in      = spans(next, 0, D1) || next == 7'(LAST);
    n_out     = spans(next, 17, D2) || spans(next, 42, D3) || spans(next, 58, D4) ||
                spans(next, 74, D5) || spans(next, 90, D6);

    // amplifying bank, released on the next strobe
    n_a_amp   = spans(next, 16, 39) || spans(next, 57, 71) || spans(next, 89, 96);
    n_b_amp   = spans(next, 41, 55) || spans(next, 73, 87);

    // bank B is cleared early in every sample phase, then holds the OTA at k = 0
    n_b_clear = spans(next, 1, 3) || next == 7'd96;
    n_b_idle  = spans(next, 5, 14) || spans(next, 98, 99);

    // banks sampling the OTA output
    n_a_track = spans(next, 41, 52) || spans(next, 73, 84);
    n_b_track = spans(next, 16, 36) || spans(next, 57, 68) || spans(next, 89, 93);
    n_a_top   = spans(next, 0, D1 - 1) || spans(next, 98, 99) || n_a_track;
    n_a_in    = spans(next, 0, D1);
    n_a_out   = spans(next, 42, D3) || spans(next, 74, D5);
    n_b_top   = n_b_clear || n_b_track;
    n_b_out   = spans(next, 17, D2) || spans(next, 58, D4) || spans(next, 90, D6);
    n_a_hold  = n_a_amp;
    n_b_hold  = n_b_amp || n_b_idle;

    // no cmfb charge sharing in the four cycles before any top plates open
    n_quiet   = decide(next, -4) || decide(next, -3) || decide(next, -2) || decide(next, -1);

    capture_a = n_capture && (next == 7'd16 || next == 7'd57 || next == 7'd89);
    capture_b = n_capture && (next == 7'd41 || next == 7'd73);
  end

  // next state of the registered enables; each group below is clocked only on the edges
  // where its next state differs, and the cmfb phases, which move on most cycles, run free
  logic [1:0]  cmfb_next;
  logic [4:0]  comparator, comparator_next;
  logic [3:0]  bank_a, bank_a_next;
  logic [2:0]  bank_b, bank_b_next;
  logic        refresh_odd;
  logic [15:0] dac_a, dac_a_next;
  logic [15:0] dac_b, dac_b_next;

  assign comparator = {cmp_in, cmp_out, cmp_sample, cmp_tap, cmp_strobe};
  assign bank_a     = {a_top, a_in, a_out, a_sum};
  assign bank_b     = {b_top, b_out, b_sum};
  assign dac_a      = {a_dacn, a_dacp};
  assign dac_b      = {b_dacn, b_dacp};
  assign refresh_odd = refresh[0];

  always_comb begin
    comparator_next = comparator;
    bank_a_next     = bank_a;
    bank_b_next     = bank_b;
    dac_a_next      = dac_a;
    dac_b_next      = dac_b;

    // a conversion refreshes every four cycles; idle alternates the phases every cycle,
    // so the common mode settles twice as fast after power-up and a reset
    if (active) begin
      cmfb_next       = {refresh == 2'd3, refresh == 2'd1 && !n_quiet};
      comparator_next = {n_in, n_out, n_sample, n_tap, n_strobe};
      bank_a_next     = {n_a_top, n_a_in, n_a_out, n_a_hold};
      bank_b_next     = {n_b_top, n_b_out, n_b_hold};

      if (capture_a)
        dac_a_next = {~cmp, cmp};
      else if (!n_a_amp)
        dac_a_next = '0;

      if (capture_b)
        dac_b_next = {~cmp, cmp};
      else if (spans(next, 0, 14) || spans(next, 96, 99))
        dac_b_next = {IDLE_N, IDLE_P};
      else if (!n_b_amp)
        dac_b_next = '0;
    end else begin
      cmfb_next = {refresh_odd, !refresh_odd};
    end
  end

  // clock gates
  logic comparator_clock, bank_a_clock, bank_b_clock, dac_a_clock, dac_b_clock;

  asscyc10_clock_gate comparator_gate (.clk, .enable(comparator_next != comparator), .gated(comparator_clock));
  asscyc10_clock_gate bank_a_gate (.clk, .enable(bank_a_next != bank_a), .gated(bank_a_clock));
  asscyc10_clock_gate bank_b_gate (.clk, .enable(bank_b_next != bank_b), .gated(bank_b_clock));
  asscyc10_clock_gate dac_a_gate (.clk, .enable(dac_a_next != dac_a), .gated(dac_a_clock));
  asscyc10_clock_gate dac_b_gate (.clk, .enable(dac_b_next != dac_b), .gated(dac_b_clock));

  // registered switch enables
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      // both refresh phases on tie the sense capacitors to vcm and the sinks' bias, so a
      // long reset leaves no leakage drift behind
      cmfb_p1 <= 1'b1;
      cmfb_p2 <= 1'b1;
    end else begin
      {cmfb_p1, cmfb_p2} <= cmfb_next;
    end
  end

  always_ff @(posedge comparator_clock or negedge rst_n) begin
    if (!rst_n) begin
      cmp_in     <= 1'b1;
      cmp_out    <= 1'b0;
      cmp_sample <= 1'b1;
      cmp_tap    <= 1'b0;
      cmp_strobe <= 1'b0;
    end else begin
      {cmp_in, cmp_out, cmp_sample, cmp_tap, cmp_strobe} <= comparator_next;
    end
  end

  always_ff @(posedge bank_a_clock or negedge rst_n) begin
    if (!rst_n) begin
      a_top <= 1'b1;
      a_in  <= 1'b0;
      a_out <= 1'b0;
      a_sum <= 1'b0;
    end else begin
      {a_top, a_in, a_out, a_sum} <= bank_a_next;
    end
  end

  always_ff @(posedge bank_b_clock or negedge rst_n) begin
    if (!rst_n) begin
      b_top <= 1'b0;
      b_out <= 1'b0;
      b_sum <= 1'b1;
    end else begin
      {b_top, b_out, b_sum} <= bank_b_next;
    end
  end

  always_ff @(posedge dac_a_clock or negedge rst_n) begin
    if (!rst_n) begin
      a_dacp <= 8'h00;
      a_dacn <= 8'h00;
    end else begin
      {a_dacn, a_dacp} <= dac_a_next;
    end
  end

  always_ff @(posedge dac_b_clock or negedge rst_n) begin
    if (!rst_n) begin
      b_dacp <= IDLE_P;
      b_dacn <= IDLE_N;
    end else begin
      {b_dacn, b_dacp} <= dac_b_next;
    end
  end

  // each bank's reset and feedback switches move with its top-plate and summing switches
  assign a_rst = a_top;
  assign a_fb  = a_sum;
  assign b_rst = b_top;
  assign b_fb  = b_sum;

  // bank B samples only the OTA output
  assign b_in = 1'b0;

  asscyc10_combiner combiner (
    .clk      (clk),
    .rst_n    (rst_n),
    .clear    (active && next == 7'd0),
    .capture  (active && n_capture),
    .finish   (active && next == 7'(LAST)),
    .decision (cmp),
    .trim     (trim),
    .code     (code),
    .raw      (raw),
    .done     (done)
  );

endmodule
