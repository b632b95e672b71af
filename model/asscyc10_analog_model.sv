`timescale 1ns / 1ps

module asscyc10_analog_model (
  input  logic       rst_n,
  input  real        vin,
  input  logic       a_top,
  input  logic       a_in,
  input  logic       a_out,
  input  logic       a_fb,
  input  logic [7:0] a_dacp,
  input  logic       b_top,
  input  logic       b_out,
  input  logic       b_fb,
  input  logic [7:0] b_dacp,
  input  logic       cmp_in,
  input  logic       cmp_out,
  input  logic       cmp_sample,
  input  logic       cmp_strobe,
  output logic [7:0] cmp
);

  localparam int NAMES = 34;

  string names [0:NAMES-1];
  real   values [0:NAMES-1];

  real gain_a, gain_b, offset_a, offset_b;
  real level_a [0:8];
  real level_b [0:8];
  real threshold [0:7];
  real tau, slew, noise_sample, noise_step;

  int noise_on;
  int seed;

  // parameter file
  function automatic int lookup(input string name);
    for (int i = 0; i < NAMES; i++)
      if (names[i] == name)
        return i;
    return -1;
  endfunction

  task automatic read_parameters(input string path);
    int    file, count, index, number;
    string line, name, rest;
    real   value;
    bit    seen [0:NAMES-1];

    for (int i = 0; i < NAMES; i++)
      seen[i] = 1'b0;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open parameter file %s", path);
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      count = $sscanf(line, "%s %f %s", name, value, rest);
      if (count <= 0)
        continue;
      if (count != 2)
        $fatal(1, "%s:%0d: expected 'name value', got %s", path, number, line);
      index = lookup(name);
      if (index < 0)
        $fatal(1, "%s:%0d: unknown parameter %s", path, number, name);
      if (seen[index])
        $fatal(1, "%s:%0d: parameter %s given twice", path, number, name);
      if (value != value || value > 1e300 || value < -1e300)
        $fatal(1, "%s:%0d: %s is not finite", path, number, name);
      seen[index] = 1'b1;
      values[index] = value;
    end
    $fclose(file);
    for (int i = 0; i < NAMES; i++)
      if (!seen[i])
        $fatal(1, "%s: parameter %s is missing", path, names[i]);
  endtask

  function automatic real parameter_value(input string name);
    return values[lookup(name)];
  endfunction

  initial begin
    string path;

    names[0] = "gain_a";
    names[1] = "gain_b";
    names[2] = "offset_a";
    names[3] = "offset_b";
    for (int k = 0; k < 9; k++) begin
      names[4 + k]  = $sformatf("level_a_%0d", k);
      names[13 + k] = $sformatf("level_b_%0d", k);
    end
    names[22] = "tau_s";
    names[23] = "slew_v_per_s";
    for (int j = 0; j < 8; j++)
      names[24 + j] = $sformatf("threshold_%0d", j);
    names[32] = "noise_sample_v";
    names[33] = "noise_step_v";

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "no parameter file: +params=FILE");
    read_parameters(path);
    if (!$value$plusargs("noise=%d", noise_on) || (noise_on != 0 && noise_on != 1))
      $fatal(1, "noise switch missing or not 0 or 1: +noise=0|1");
    if (!$value$plusargs("seed=%d", seed))
      $fatal(1, "no noise seed: +seed=N");

    gain_a       = parameter_value("gain_a");
    gain_b       = parameter_value("gain_b");
    offset_a     = parameter_value("offset_a");
    offset_b     = parameter_value("offset_b");
    tau          = parameter_value("tau_s");
    slew         = parameter_value("slew_v_per_s");
    noise_sample = parameter_value("noise_sample_v");
    noise_step   = parameter_value("noise_step_v");
    for (int k = 0; k < 9; k++) begin
      level_a[k] = parameter_value($sformatf("level_a_%0d", k));
      level_b[k] = parameter_value($sformatf("level_b_%0d", k));
    end
    for (int j = 0; j < 8; j++)
      threshold[j] = parameter_value($sformatf("threshold_%0d", j));

    if (tau <= 0.0 || slew <= 0.0)
      $fatal(1, "%s: tau_s and slew_v_per_s must be positive", path);
    if (noise_sample < 0.0 || noise_step < 0.0)
      $fatal(1, "%s: a noise figure is negative", path);
  end

  // noise
  function real normal(input real sigma);
    if (noise_on == 0 || sigma == 0.0)
      return 0.0;
    return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic int ones(input logic [7:0] bits);
    int total = 0;
    for (int j = 0; j < 8; j++)
      total += bits[j];
    return total;
  endfunction

  // ota output, slewing then settling
  real phase_start, start_value, target;

  function automatic real settle(input real from, input real to, input real elapsed);
    real step, linear, slewing, direction;
    step = to - from;
    direction = step < 0.0 ? -1.0 : 1.0;
    linear = slew * tau;
    if (step * direction <= linear)
      return to - step * $exp(-elapsed / tau);
    slewing = (step * direction - linear) / slew;
    if (elapsed < slewing)
      return from + direction * slew * elapsed;
    return to - direction * linear * $exp(-(elapsed - slewing) / tau);
  endfunction

  function real output_now();
    return settle(start_value, target, $realtime * 1.0e-9 - phase_start);
  endfunction

  task begin_phase();
    start_value = output_now();
    phase_start = $realtime * 1.0e-9;
    target = start_value;
  endtask

  // sampled charges
  real held_a, held_b, compared;

  initial begin
    phase_start = 0.0;
    start_value = 0.0;
    target      = 0.0;
    held_a      = 0.0;
    held_b      = 0.0;
    compared    = 0.0;
    cmp         = '0;
  end

  always @(negedge rst_n) begin
    phase_start = $realtime * 1.0e-9;
    start_value = 0.0;
    target      = 0.0;
    held_a      = 0.0;
    held_b      = 0.0;
    compared    = 0.0;
    cmp         = '0;
  end

  always @(negedge a_top)
    if (a_in)
      held_a = vin + normal(noise_sample);
    else if (a_out)
      held_a = output_now();
    else
      held_a = 0.0;

  always @(negedge b_top)
    held_b = b_out ? output_now() : 0.0;

  // residue steps
  // The dac enables change on the same edge as the feedback switch, so the target is taken a
  // picosecond later, once every register of that edge holds its new value.
  always @(posedge a_fb) begin
    begin_phase();
    #0.001;
    target = gain_a * (held_a - level_a[ones(a_dacp)]) + offset_a + normal(noise_step);
  end

  always @(posedge b_fb) begin
    begin_phase();
    #0.001;
    target = gain_b * (held_b - level_b[ones(b_dacp)]) + offset_b + normal(noise_step);
  end

  // the output stops moving once the feedback opens
  always @(negedge a_fb or negedge b_fb)
    begin_phase();

  // comparators
  always @(negedge cmp_sample)
    if (cmp_in)
      compared = vin;
    else if (cmp_out)
      compared = output_now();

  always @(posedge cmp_strobe)
    for (int j = 0; j < 8; j++)
      cmp[j] = compared > threshold[j];

endmodule
