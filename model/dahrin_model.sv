// Dahrin real-number model

`timescale 1ns / 1fs

module dahrin_model (
    input  logic        EN,
    output logic        CLK_REF,
    output logic        CLK_PTAT,
    output logic        ANALOG_EN,
    output logic        WINDOW,
    output logic        DONE,
    output logic [11:0] CODE
);

  localparam int REF = 0;
  localparam int PTAT = 1;
  localparam int PARAMETER_COUNT = 31;
  localparam real NOISE_SCALE = 1.0e6;
  localparam real WAKE_FLOOR = 0.1;

  // Condition
  real temperature_c = 27.0;
  real supply_v = 1.2;

  // Parameter file
  string parameter_names[PARAMETER_COUNT] = '{
      "ref_i0", "ref_c1", "ref_c2", "ref_c3", "ref_s1",
      "ptat_i0", "ptat_c1", "ptat_c2", "ptat_c3", "ptat_s1",
      "ref_a_1p08", "ref_a_1p20", "ref_a_1p32", "ref_b_1p08", "ref_b_1p20", "ref_b_1p32",
      "ptat_a_1p08", "ptat_a_1p20", "ptat_a_1p32", "ptat_b_1p08", "ptat_b_1p20", "ptat_b_1p32",
      "ref_wake_error", "ref_wake_tau", "ptat_wake_error", "ptat_wake_tau",
      "ref_start_delay", "ptat_start_fraction", "ref_noise_sigma", "ptat_noise_sigma", "seed"
  };
  real parameter_values[PARAMETER_COUNT];
  bit parameter_seen[PARAMETER_COUNT];
  bit loaded = 1'b0;

  // Channel parameters, indexed by REF and PTAT
  string channel_names[2] = '{"ref", "ptat"};
  real i0[2], c1[2], c2[2], c3[2], s1[2];
  real a[2][3], b[2][3];
  real wake_error[2], wake_tau[2], noise_sigma[2];
  real ref_start_delay, ptat_start_fraction;
  integer noise_state;

  // Conversion state
  real t_enable_ns = 0.0;
  real noise[2] = '{0.0, 0.0};
  bit noise_held = 1'b0;

  dahrin_logic u_logic (
      .EN       (EN),
      .CLK_REF  (CLK_REF),
      .CLK_PTAT (CLK_PTAT),
      .ANALOG_EN(ANALOG_EN),
      .WINDOW   (WINDOW),
      .DONE     (DONE),
      .CODE     (CODE)
  );

  // Set the die temperature and supply
  task automatic set_condition(input real temperature, input real supply);
    temperature_c = temperature;
    supply_v = supply;
  endtask

  // Draw both rings' noise
  // $dist_normal returns integers, so it draws in millionths.
  task automatic draw_noise();
    noise[REF] = $dist_normal(noise_state, 0, 1000000) / NOISE_SCALE;
    noise[PTAT] = $dist_normal(noise_state, 0, 1000000) / NOISE_SCALE;
  endtask

  // Draw the noise once and hold it over the wakes that follow
  // The noise term is mostly flicker, which does not average over conversions
  // in a row, so a runner holds one draw over an insertion's conversions and
  // calls this again for the next insertion or reading. Until a runner first
  // calls it, each wake draws its own.
  task automatic hold_noise();
    if (!loaded) $fatal(1, "model: noise drawn before the parameters were loaded");
    draw_noise();
    noise_held = 1'b1;
  endtask

  // Look up a parameter by name
  function automatic int parameter_index(input string name);
    for (int i = 0; i < PARAMETER_COUNT; i++) if (parameter_names[i] == name) return i;
    return -1;
  endfunction

  function automatic real value_of(input string name);
    return parameter_values[parameter_index(name)];
  endfunction

  // Read the parameter file
  // Icarus's case statement on strings compares wrongly, so names are found by
  // a loop of string compares.
  task automatic load_parameters(input string path);
    int file, index, fields, line_number;
    string line, name, text, extra;
    real value;
    integer seed_override;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open parameter file %s", path);
    foreach (parameter_seen[i]) parameter_seen[i] = 1'b0;
    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      name = "";
      text = "";
      extra = "";
      fields = $sscanf(line, "%s %s %s", name, text, extra);
      if (fields <= 0 || name.substr(0, 0) == "#") continue;
      if (fields != 2) $fatal(1, "model: %s line %0d is not a name and a value: %s", path, line_number, line);
      index = parameter_index(name);
      if (index < 0) $fatal(1, "model: %s line %0d names an unknown parameter %s", path, line_number, name);
      if (parameter_seen[index]) $fatal(1, "model: %s line %0d repeats parameter %s", path, line_number, name);
      if ($sscanf(text, "%f%s", value, extra) != 1)
        $fatal(1, "model: %s line %0d has an unreadable value for %s: %s", path, line_number, name, text);
      parameter_values[index] = value;
      parameter_seen[index] = 1'b1;
    end
    $fclose(file);
    foreach (parameter_seen[i])
      if (!parameter_seen[i]) $fatal(1, "model: %s lacks parameter %s", path, parameter_names[i]);

    // Copy into the channels
    for (int channel = REF; channel <= PTAT; channel++) begin
      i0[channel] = value_of({channel_names[channel], "_i0"});
      c1[channel] = value_of({channel_names[channel], "_c1"});
      c2[channel] = value_of({channel_names[channel], "_c2"});
      c3[channel] = value_of({channel_names[channel], "_c3"});
      s1[channel] = value_of({channel_names[channel], "_s1"});
      a[channel][0] = value_of({channel_names[channel], "_a_1p08"});
      a[channel][1] = value_of({channel_names[channel], "_a_1p20"});
      a[channel][2] = value_of({channel_names[channel], "_a_1p32"});
      b[channel][0] = value_of({channel_names[channel], "_b_1p08"});
      b[channel][1] = value_of({channel_names[channel], "_b_1p20"});
      b[channel][2] = value_of({channel_names[channel], "_b_1p32"});
      wake_error[channel] = value_of({channel_names[channel], "_wake_error"});
      wake_tau[channel] = value_of({channel_names[channel], "_wake_tau"});
      noise_sigma[channel] = value_of({channel_names[channel], "_noise_sigma"});
      if (!(wake_tau[channel] > 0.0)) $fatal(1, "model: %s_wake_tau must be positive", channel_names[channel]);
    end
    ref_start_delay = value_of("ref_start_delay");
    ptat_start_fraction = value_of("ptat_start_fraction");
    if (ref_start_delay < 0.0) $fatal(1, "model: ref_start_delay must not be negative");
    if (ptat_start_fraction < 0.0) $fatal(1, "model: ptat_start_fraction must not be negative");

    // Take the seed, which +seed=N overrides
    value = value_of("seed");
    if (value != $rtoi(value)) $fatal(1, "model: seed %g is not an integer", value);
    noise_state = $rtoi(value);
    if ($value$plusargs("seed=%d", seed_override)) noise_state = seed_override;
    loaded = 1'b1;
  endtask

  // Current at the condition, I_X(T, V)
  function automatic real settled_current(input int channel);
    real dt;
    dt = temperature_c - 50.0;
    return i0[channel] * (1.0 + c1[channel] * dt + c2[channel] * dt ** 2 + c3[channel] * dt ** 3)
        * (1.0 + s1[channel] * (supply_v - 1.2));
  endfunction

  // Current during the wake, I_X(t)
  // The wake is fitted from the window on. A steep rise fitted there can run
  // below zero near the enable, so the factor is held at WAKE_FLOOR, which
  // moves only the settle and the time to DONE.
  function automatic real current(input int channel, input real t_ns);
    real factor;
    factor = 1.0 + wake_error[channel] * $exp(-(t_ns - t_enable_ns) * 1.0e-9 / wake_tau[channel]);
    return settled_current(channel) * (factor > WAKE_FLOOR ? factor : WAKE_FLOOR);
  endfunction

  // Parabola through the values at 1.08, 1.2 and 1.32 V
  function automatic real parabola(input real low, input real middle, input real high, input real v);
    return low * (v - 1.2) * (v - 1.32) / ((1.08 - 1.2) * (1.08 - 1.32))
        + middle * (v - 1.08) * (v - 1.32) / ((1.2 - 1.08) * (1.2 - 1.32))
        + high * (v - 1.08) * (v - 1.2) / ((1.32 - 1.08) * (1.32 - 1.2));
  endfunction

  // Ring period, T_X = a_X(V) / I_X + b_X(V)
  function automatic real period(input int channel, input real channel_current);
    real result;
    if (!(channel_current > 0.0))
      $fatal(1, "model: %s current %g A at %0.2f C and %0.3f V is not positive",
             channel_names[channel], channel_current, temperature_c, supply_v);
    result = parabola(a[channel][0], a[channel][1], a[channel][2], supply_v) / channel_current
        + parabola(b[channel][0], b[channel][1], b[channel][2], supply_v);
    if (!(result > 0.0))
      $fatal(1, "model: %s period %g s at %0.2f C and %0.3f V is not positive",
             channel_names[channel], result, temperature_c, supply_v);
    return result;
  endfunction

  // Half period now, with the noise drawn for this conversion, in ns
  function automatic real half_period_ns(input int channel);
    return 0.5e9 * period(channel, current(channel, $realtime)) / (1.0 + noise_sigma[channel] * noise[channel]);
  endfunction

  // Settled, noiseless code, 1024 f_PTAT / f_REF
  function automatic real ideal_code();
    return 1024.0 * period(REF, settled_current(REF)) / period(PTAT, settled_current(PTAT));
  endfunction

  // Run the REF ring while ANALOG_EN is high
  // Each wake also restarts the wake transient, and draws the noise unless a
  // held draw stands.
  initial CLK_REF = 1'b0;

  always @(posedge ANALOG_EN) begin
    if (ANALOG_EN === 1'b1) begin
      if (!loaded) $fatal(1, "model: ANALOG_EN rose before the parameters were loaded");
      t_enable_ns = $realtime;
      if (!noise_held) draw_noise();

      fork
        begin
          #(ref_start_delay * 1.0e9);
          forever begin
            CLK_REF = 1'b1;
            #(half_period_ns(REF));
            CLK_REF = 1'b0;
            #(half_period_ns(REF));
          end
        end
        wait (ANALOG_EN !== 1'b1);
      join_any
      disable fork;
      CLK_REF = 1'b0;
    end
  end

  // Run the PTAT ring while WINDOW is high
  initial CLK_PTAT = 1'b0;

  always @(posedge WINDOW) begin
    if (WINDOW === 1'b1) begin
      fork
        begin
          #(ptat_start_fraction * 2.0 * half_period_ns(PTAT));
          forever begin
            CLK_PTAT = 1'b1;
            #(half_period_ns(PTAT));
            CLK_PTAT = 1'b0;
            #(half_period_ns(PTAT));
          end
        end
        wait (WINDOW !== 1'b1);
      join_any
      disable fork;
      CLK_PTAT = 1'b0;
    end
  end

endmodule
