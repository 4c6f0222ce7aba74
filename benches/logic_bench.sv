// Dahrin logic bench

`timescale 1ns / 1fs

module logic_bench;

  localparam int OPEN_EDGE = 128;
  localparam int CLOSE_EDGE = 1152;
  localparam int DONE_EDGE = 1154;
  localparam int FLOPS = 26;
  localparam real TIMEOUT_NS = 200.0e3;
  localparam real SETTLE_NS = 1.0;

  logic EN;
  logic CLK_REF, CLK_PTAT, ANALOG_EN, WINDOW, DONE;
  logic [11:0] CODE;

  dahrin_model u_model (
      .EN       (EN),
      .CLK_REF  (CLK_REF),
      .CLK_PTAT (CLK_PTAT),
      .ANALOG_EN(ANALOG_EN),
      .WINDOW   (WINDOW),
      .DONE     (DONE),
      .CODE     (CODE)
  );

  int checks = 0;
  int mismatches = 0;
  int conversions = 0;

  // Count one check, and one mismatch if it failed
  task automatic check(input bit passed, input string what);
    checks++;
    if (!passed) begin
      mismatches++;
      $display("mismatch at %0.3f us: %s", $realtime / 1.0e3, what);
    end
  endtask

  // Edges and events since EN rose
  int ref_edges = 0;
  int ptat_edges = 0;
  int ptat_edges_in_window = 0;
  int window_rises = 0;
  int window_falls = 0;
  int done_rises = 0;
  int open_edge = -1;
  int close_edge = -1;
  int done_edge = -1;
  bit open_on_edge = 1'b0;
  bit close_on_edge = 1'b0;
  bit done_on_edge = 1'b0;
  real t_ref_edge_ns = -1.0;
  real t_analog_fall_ns = -1.0;
  real t_window_fall_ns = -1.0;

  always @(posedge EN) begin
    ref_edges = 0;
    ptat_edges = 0;
    ptat_edges_in_window = 0;
    window_rises = 0;
    window_falls = 0;
    done_rises = 0;
    open_edge = -1;
    close_edge = -1;
    done_edge = -1;
    open_on_edge = 1'b0;
    close_on_edge = 1'b0;
    done_on_edge = 1'b0;
  end

  // Count the REF edges, and flag any while the ring is stopped
  always @(posedge CLK_REF) begin
    ref_edges++;
    t_ref_edge_ns = $realtime;
    if (ANALOG_EN !== 1'b1) check(1'b0, "REF edge while ANALOG_EN is low");
  end

  always @(negedge ANALOG_EN) t_analog_fall_ns = $realtime;

  always @(negedge CLK_REF)
    if (ANALOG_EN !== 1'b1 && $realtime != t_analog_fall_ns) check(1'b0, "REF falls while the ring is stopped");

  // Count the PTAT edges, and flag any while the ring is stopped
  always @(posedge CLK_PTAT) begin
    ptat_edges++;
    if (WINDOW === 1'b1) ptat_edges_in_window++;
    else check(1'b0, "PTAT edge while WINDOW is low");
  end

  always @(negedge CLK_PTAT)
    if (WINDOW !== 1'b1 && $realtime != t_window_fall_ns) check(1'b0, "PTAT falls while the ring is stopped");

  // Note the REF edge of each window and DONE event
  always @(posedge WINDOW) begin
    window_rises++;
    open_edge = ref_edges;
    open_on_edge = $realtime == t_ref_edge_ns;
  end

  always @(negedge WINDOW) begin
    window_falls++;
    t_window_fall_ns = $realtime;
    close_edge = ref_edges;
    close_on_edge = $realtime == t_ref_edge_ns;
  end

  always @(posedge DONE) begin
    done_rises++;
    done_edge = ref_edges;
    done_on_edge = $realtime == t_ref_edge_ns;
  end

  // Watch CODE and DONE while they must hold
  bit holding = 1'b0;
  int hold_changes = 0;

  always @(CODE or DONE) if (holding) hold_changes++;

  // Check the idle state after EN falls
  task automatic check_idle(input string label);
    #(SETTLE_NS);
    check(ANALOG_EN === 1'b0, $sformatf("%s: ANALOG_EN is %b with EN low", label, ANALOG_EN));
    check(WINDOW === 1'b0, $sformatf("%s: WINDOW is %b with EN low", label, WINDOW));
    check(DONE === 1'b0, $sformatf("%s: DONE is %b with EN low", label, DONE));
    check(CODE === 12'd0, $sformatf("%s: CODE is %b with EN low", label, CODE));
    check(CLK_REF === 1'b0 && CLK_PTAT === 1'b0, $sformatf("%s: a ring output is high with EN low", label));
  endtask

  // Wait for a REF edge count, with a time-out
  task automatic wait_for_edges(input int count, input string label);
    fork
      wait (ref_edges >= count);
      #(TIMEOUT_NS);
    join_any
    disable fork;
    check(ref_edges >= count, $sformatf("%s: REF edge %0d never came", label, count));
  endtask

  // Run one conversion and check what the logic did
  task automatic convert(input real temperature, input real supply, input real hold_ns, input string label);
    real ideal;
    int code_at_done, edges_at_done, ptat_at_done;

    u_model.set_condition(temperature, supply);
    ideal = u_model.ideal_code();
    conversions++;
    EN = 1'b1;
    #(SETTLE_NS);
    check(ANALOG_EN === 1'b1, $sformatf("%s: ANALOG_EN is %b after EN rose", label, ANALOG_EN));

    // Wait for DONE
    fork
      wait (DONE === 1'b1);
      #(TIMEOUT_NS);
    join_any
    disable fork;
    check(DONE === 1'b1, $sformatf("%s: no DONE within %0.0f us", label, TIMEOUT_NS / 1.0e3));
    if (DONE !== 1'b1) begin
      EN = 1'b0;
      #(2.0e3);
      return;
    end
    #(SETTLE_NS);

    // Check the window and DONE against the REF edges
    check(window_rises == 1 && window_falls == 1,
          $sformatf("%s: WINDOW rose %0d and fell %0d times", label, window_rises, window_falls));
    check(open_edge == OPEN_EDGE && open_on_edge,
          $sformatf("%s: WINDOW opened at REF edge %0d (on an edge: %b), not %0d", label, open_edge, open_on_edge, OPEN_EDGE));
    check(close_edge == CLOSE_EDGE && close_on_edge,
          $sformatf("%s: WINDOW closed at REF edge %0d (on an edge: %b), not %0d", label, close_edge, close_on_edge, CLOSE_EDGE));
    check(close_edge - open_edge == 1024,
          $sformatf("%s: window of %0d REF periods, not 1024", label, close_edge - open_edge));
    check(done_edge == close_edge + 2 && done_on_edge,
          $sformatf("%s: DONE at REF edge %0d (on an edge: %b), not two after the window at %0d", label, done_edge,
                    done_on_edge, close_edge));
    check(done_rises == 1, $sformatf("%s: DONE rose %0d times", label, done_rises));
    check(ANALOG_EN === 1'b0, $sformatf("%s: ANALOG_EN is %b after DONE", label, ANALOG_EN));

    // Check CODE against the PTAT edges and the ideal code
    check(CODE == ptat_edges_in_window,
          $sformatf("%s: CODE %0d against %0d PTAT edges in the window", label, CODE, ptat_edges_in_window));
    check(ptat_edges == ptat_edges_in_window,
          $sformatf("%s: %0d PTAT edges outside the window", label, ptat_edges - ptat_edges_in_window));
    check(CODE >= ideal - 1.0 && CODE <= ideal + 1.0,
          $sformatf("%s: CODE %0d is more than one count from the ideal %0.3f", label, CODE, ideal));
    $display("logic_bench: %s (%0.1f C, %0.2f V), CODE %0d, ideal %0.3f, DONE at %0.3f us", label, temperature, supply,
             CODE, ideal, $realtime / 1.0e3);

    // Hold EN high and check that CODE and DONE hold with no clock
    code_at_done = CODE;
    edges_at_done = ref_edges;
    ptat_at_done = ptat_edges;
    hold_changes = 0;
    holding = 1'b1;
    #(hold_ns);
    holding = 1'b0;
    check(hold_changes == 0 && CODE == code_at_done && DONE === 1'b1,
          $sformatf("%s: CODE or DONE changed %0d times in the hold", label, hold_changes));
    check(ref_edges == edges_at_done && ptat_edges == ptat_at_done,
          $sformatf("%s: %0d REF and %0d PTAT edges in the hold", label, ref_edges - edges_at_done,
                    ptat_edges - ptat_at_done));

    // Power down
    EN = 1'b0;
    check_idle(label);
    #(2.0e3 - SETTLE_NS);
  endtask

  // Deposit random states into every flop of the logic
  // Generate scopes take only constant indices, so each stage has its own
  // deposit process, started by the event. A force and release leaves a flop
  // at the deposited value until its next clock or reset.
  event deposit;
  logic [FLOPS-1:0] deposit_bits;

  for (genvar i = 0; i < 11; i++) begin : g_divider_deposit
    always @(deposit) begin
      force u_model.u_logic.u_reference_divider.u_counter.g_stage[i].state = deposit_bits[i];
      release u_model.u_logic.u_reference_divider.u_counter.g_stage[i].state;
    end
  end

  for (genvar i = 0; i < 12; i++) begin : g_counter_deposit
    always @(deposit) begin
      force u_model.u_logic.u_ptat_counter.u_counter.g_stage[i].state = deposit_bits[11+i];
      release u_model.u_logic.u_ptat_counter.u_counter.g_stage[i].state;
    end
  end

  always @(deposit) begin
    force u_model.u_logic.u_conversion_control.window = deposit_bits[23];
    force u_model.u_logic.u_conversion_control.closed = deposit_bits[24];
    force u_model.u_logic.u_conversion_control.done = deposit_bits[25];
    release u_model.u_logic.u_conversion_control.window;
    release u_model.u_logic.u_conversion_control.closed;
    release u_model.u_logic.u_conversion_control.done;
  end

  // Start from a random state, then one EN low of 1 us
  // With EN high the random state runs on, and the rings run if it says so.
  task automatic power_up(input int seed, input logic level, input real wait_ns);
    int state;
    state = seed;
    EN = level;
    for (int i = 0; i < FLOPS; i++) deposit_bits[i] = $random(state);
    ->deposit;
    #(wait_ns);
    $display("logic_bench: power-up seed %0d, EN %b, state %b, after %0.1f us ANALOG_EN %b WINDOW %b DONE %b", seed,
             level, deposit_bits, wait_ns / 1.0e3, ANALOG_EN, WINDOW, DONE);
    EN = 1'b0;
    check_idle($sformatf("power-up seed %0d", seed));
    #(1.0e3 - SETTLE_NS);
  endtask

  real temperatures[5] = '{0.0, 25.0, 50.0, 85.0, 100.0};

  initial begin
    string parameters;

    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "logic_bench: give +parameters=FILE");
    u_model.load_parameters(parameters);

    // Reset from the unknown start
    #1;
    EN = 1'b0;
    #(2.0e3);

    // Convert over temperature and supply
    foreach (temperatures[i]) convert(temperatures[i], 1.2, 2.0e3, $sformatf("conversion at %0.0f C", temperatures[i]));
    convert(27.0, 1.08, 2.0e3, "conversion at 1.08 V");
    convert(27.0, 1.32, 2.0e3, "conversion at 1.32 V");

    // Start from random states
    for (int seed = 1; seed <= 4; seed++) begin
      power_up(seed, 1'b1, 1.0e3 * seed);
      convert(27.0, 1.2, 2.0e3, $sformatf("conversion after power-up seed %0d", seed));
    end
    for (int seed = 5; seed <= 6; seed++) begin
      power_up(seed, 1'bx, 100.0);
      convert(27.0, 1.2, 2.0e3, $sformatf("conversion after power-up seed %0d", seed));
    end

    // Abort in the settle and in the window, then restart 10 us later
    u_model.set_condition(60.0, 1.2);
    EN = 1'b1;
    wait_for_edges(64, "abort in the settle");
    EN = 1'b0;
    check_idle("abort in the settle");
    #(10.0e3 - SETTLE_NS);
    EN = 1'b1;
    wait_for_edges(600, "abort in the window");
    check(WINDOW === 1'b1, $sformatf("abort in the window: WINDOW is %b at REF edge 600", WINDOW));
    EN = 1'b0;
    check_idle("abort in the window");
    #(10.0e3 - SETTLE_NS);
    convert(60.0, 1.2, 2.0e3, "conversion after the aborts");

    // Hold EN high long after DONE
    convert(40.0, 1.2, 30.0e3, "conversion with a long hold");

    check(conversions == 15, $sformatf("%0d conversions ran, not 15", conversions));
    $display("logic_bench: %0d conversions, %0d checks, %0d mismatches", conversions, checks, mismatches);
    $finish;
  end

endmodule
