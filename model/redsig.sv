// time in seconds, rates in rad/s, voltages differential

module pole_pair (
  input  logic tick,
  input  real  step,
  input  real  leak,
  input  real  lag,
  input  real  rate,
  output real  x,
  output real  x_next
);

  // y' = rate - leak*y, then x' = lag*(y - x), rate held over the step
  real y, y_next;
  real decay_y, decay_x, charge_y, cross_y, cross_rate;

  always_comb begin
    decay_y  = $exp(-leak * step);
    charge_y = leak > 0.0 ? (1.0 - decay_y) / leak : step;
    decay_x  = lag > 0.0 ? $exp(-lag * step) : 0.0;
    if (lag > 0.0) begin
      cross_y    = lag * (decay_y - decay_x) / (lag - leak);
      cross_rate = (lag * charge_y - (1.0 - decay_x)) / (lag - leak);
    end else begin
      cross_y    = decay_y;
      cross_rate = charge_y;
    end
  end

  assign y_next = y * decay_y + rate * charge_y;
  assign x_next = x * decay_x + y * cross_y + rate * cross_rate;

  initial begin
    y = 0.0;
    x = 0.0;
  end

  always @(posedge tick) begin
    y <= y_next;
    x <= x_next;
  end

endmodule


module integrator1 (
  input  logic tick,
  input  real  step,
  input  real  gain_in,
  input  real  gain_dac,
  input  real  offset,
  input  real  leak,
  input  real  lag,
  input  real  vin,
  input  real  vdac,
  input  real  sum,
  input  real  sum_leak,
  output real  x1,
  output real  x1_next
);

  // The summing node drives current into x1 through r1s, where OTA1's finite
  // transconductance turns it into a virtual-ground error, and into the dac
  // nodes through r0, which the dac's on-resistance turns into a move of the
  // dac levels; the input and dac resistors integrate both, so the summing
  // node reaches the input.
  real rate;
  assign rate = gain_in * (vin + offset) + gain_dac * vdac - sum_leak * sum;

  pole_pair core (.tick, .step, .leak, .lag, .rate, .x(x1), .x_next(x1_next));

endmodule


module integrator2 (
  input  logic tick,
  input  real  step,
  input  real  gain,
  input  real  leak,
  input  real  lag,
  input  real  x1_mean,
  output real  x2,
  output real  x2_next
);

  real rate;
  assign rate = gain * x1_mean;

  pole_pair core (.tick, .step, .leak, .lag, .rate, .x(x2), .x_next(x2_next));

endmodule


module summer (
  input  logic tick,
  input  real  step,
  input  real  weight1,
  input  real  weight2,
  input  real  weight_dac,
  input  real  pole,
  input  real  x1_mean,
  input  real  x2_mean,
  input  real  vdac,
  output real  sum
);

  real target, decay;
  assign target = weight1 * x1_mean + weight2 * x2_mean + weight_dac * vdac;
  assign decay  = pole > 0.0 ? $exp(-pole * step) : 0.0;

  initial sum = 0.0;

  always @(posedge tick)
    sum <= sum * decay + target * (1.0 - decay);

endmodule


module comparator (
  input  logic rise,
  input  real  sum,
  output logic bit_out
);

  initial bit_out = 1'b0;

  always @(posedge rise)
    bit_out <= sum >= 0.0;

endmodule


module dac (
  input  logic fall,
  input  logic bit_in,
  input  real  high,
  input  real  low,
  output real  vdac
);

  initial vdac = 0.0;

  always @(posedge fall)
    vdac <= bit_in ? high : low;

endmodule


module redsig_model;

  // parameters from the file given with +params=; the loop's own must be
  // there, and a zero lag, leak or pole leaves that pole out
  real period, gain_in, gain_dac, gain2, weight1, weight2, weight_dac, dac_high, dac_low;
  int  cycles;
  int  steps       = 50;
  int  high_steps  = 25;
  real offset      = 0.0;
  real leak1       = 0.0;
  real sum_leak1   = 0.0;
  real lag1        = 0.0;
  real leak2       = 0.0;
  real lag2        = 0.0;
  real summer_pole = 0.0;
  real vin_dc      = 0.0;
  real amplitude   = 0.0;
  real frequency   = 0.0;
  real phase       = 0.0;
  real x1_start    = 0.0;
  real x2_start    = 0.0;
  logic decision_start = 1'b0;

  localparam real PI = 3.14159265358979323846;

  logic tick = 1'b0, rise = 1'b0, fall = 1'b0;
  real  step, vin, noise, vdac, sum;
  real  x1, x1_next, x2, x2_next, x1_mean, x2_mean;
  logic bit_out;

  assign x1_mean = 0.5 * (x1 + x1_next);
  assign x2_mean = 0.5 * (x2 + x2_next);

  integrator1 first (.tick, .step, .gain_in, .gain_dac, .offset, .leak(leak1), .lag(lag1),
                     .vin(vin), .vdac, .sum, .sum_leak(sum_leak1), .x1, .x1_next);
  integrator2 second (.tick, .step, .gain(gain2), .leak(leak2), .lag(lag2), .x1_mean,
                      .x2, .x2_next);
  summer summing (.tick, .step, .weight1, .weight2, .weight_dac, .pole(summer_pole),
                  .x1_mean, .x2_mean, .vdac, .sum);
  comparator quantizer (.rise, .sum, .bit_out);
  dac feedback (.fall, .bit_in(bit_out), .high(dac_high), .low(dac_low), .vdac);

  // parameter file
  localparam string REQUIRED [10] = '{"period", "cycles", "gain_in", "gain_dac", "gain2",
                                        "weight1", "weight2", "weight_dac", "dac_high", "dac_low"};
  bit given [string];

  task automatic read_parameters(input string path);
    int file, count;
    string line, name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "redsig_model: cannot open %s", path);
    while ($fgets(line, file) > 0) begin
      if (line.len() < 2 || line[0] == "#") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) $fatal(1, "redsig_model: unreadable line in %s: %s", path, line);
      given[name] = 1'b1;
      case (name)
        "period":      period      = value;
        "steps":       steps       = int'(value);
        "high_steps":  high_steps  = int'(value);
        "cycles":      cycles      = int'(value);
        "gain_in":     gain_in     = value;
        "gain_dac":    gain_dac    = value;
        "offset":      offset      = value;
        "leak1":       leak1       = value;
        "sum_leak1":   sum_leak1   = value;
        "lag1":        lag1        = value;
        "gain2":       gain2       = value;
        "leak2":       leak2       = value;
        "lag2":        lag2        = value;
        "weight1":     weight1     = value;
        "weight2":     weight2     = value;
        "weight_dac":  weight_dac  = value;
        "summer_pole": summer_pole = value;
        "dac_high":    dac_high    = value;
        "dac_low":     dac_low     = value;
        "vin_dc":      vin_dc      = value;
        "amplitude":   amplitude   = value;
        "frequency":   frequency   = value;
        "phase":       phase       = value;
        "x1_start":    x1_start    = value;
        "x2_start":    x2_start    = value;
        "decision_start": begin
          if (value != 0.0 && value != 1.0) $fatal(1, "redsig_model: decision_start must be 0 or 1");
          decision_start = value != 0.0;
        end
        default: $fatal(1, "redsig_model: unknown parameter %s", name);
      endcase
    end
    $fclose(file);
    foreach (REQUIRED[index])
      if (!given.exists(REQUIRED[index]))
        $fatal(1, "redsig_model: %s gives no %s", path, REQUIRED[index]);
  endtask

  // input-referred noise, one value a clock period
  real noise_record[$];

  task automatic read_noise(input string path);
    int file;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "redsig_model: cannot open %s", path);
    while ($fscanf(file, "%f\n", value) == 1) noise_record.push_back(value);
    if (!$feof(file)) $fatal(1, "redsig_model: unreadable noise value in %s", path);
    $fclose(file);
  endtask

  initial begin
    string parameters, output_path, noise_path;
    int out;
    real x1_square, x2_square, time_now;
    bit running;

    if (!$value$plusargs("params=%s", parameters)) $fatal(1, "redsig_model: no +params=");
    if (!$value$plusargs("out=%s", output_path)) $fatal(1, "redsig_model: no +out=");
    read_parameters(parameters);
    if ($value$plusargs("noise=%s", noise_path)) begin
      read_noise(noise_path);
      if (noise_record.size() < cycles)
        $fatal(1, "redsig_model: %0d noise values for %0d cycles", noise_record.size(), cycles);
    end
    if (high_steps <= 0 || high_steps >= steps) $fatal(1, "redsig_model: high_steps out of range");

    step = period / steps;
    vin = vin_dc;
    noise = 0.0;
    out = $fopen(output_path, "w");
    if (out == 0) $fatal(1, "redsig_model: cannot write %s", output_path);

    // Start state, written over the blocks' own initial values once they are in.
    // A given start is a snapshot of a running loop: the summer settled, and each
    // integrator riding the ramp that the held decision drives. Without one the
    // loop starts at rest.
    #1;
    running = given.exists("x1_start") || given.exists("x2_start") || given.exists("decision_start");
    quantizer.bit_out = decision_start;
    if (running)
      summing.sum = weight1 * x1_start + weight2 * x2_start + weight_dac * (decision_start ? dac_high : dac_low);
    fall = 1'b1;
    #1 fall = 1'b0;
    first.core.x  = x1_start;
    first.core.y  = x1_start + (running && lag1 > 0.0 ? first.rate / lag1 : 0.0);
    second.core.x = x2_start;
    second.core.y = x2_start + (running && lag2 > 0.0 ? gain2 * x1_start / lag2 : 0.0);

    for (int cycle = 0; cycle < cycles; cycle++) begin
      if (noise_record.size() > 0) noise = noise_record[cycle];

      // rising edge: the comparator decides
      rise = 1'b1;
      #1 rise = 1'b0;
      $fwrite(out, "%.6e %.6e %0d", x1, x2, bit_out);

      x1_square = 0.0;
      x2_square = 0.0;
      for (int index = 0; index < steps; index++) begin
        // falling edge: the dac follows the decision
        if (index == high_steps) begin
          fall = 1'b1;
          #1 fall = 1'b0;
        end
        time_now = (cycle * steps + index + 0.5) * step;
        vin = vin_dc + amplitude * $sin(2.0 * PI * frequency * time_now + phase) + noise;
        #1 tick = 1'b1;
        #1 tick = 1'b0;
        x1_square += x1 * x1;
        x2_square += x2 * x2;
      end
      $fwrite(out, " %.6e %.6e\n", x1_square / steps, x2_square / steps);
    end

    $fclose(out);
    $finish;
  end

endmodule
