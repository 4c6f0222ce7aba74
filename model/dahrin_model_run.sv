// Dahrin model runner

`timescale 1ns / 1fs

module dahrin_model_run;

  localparam real TIMEOUT_NS = 200.0e3;
  localparam real EN_LOW_NS = 2.0e3;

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

  // Run one conversion and print it
  task automatic convert(input real temperature, input real supply);
    real t_start_ns;
    u_model.set_condition(temperature, supply);
    t_start_ns = $realtime;
    EN = 1'b1;
    fork
      wait (DONE === 1'b1);
      begin
        #(TIMEOUT_NS);
        $fatal(1, "runner: no DONE within %0.0f us at %0.2f C and %0.3f V", TIMEOUT_NS / 1.0e3, temperature, supply);
      end
    join_any
    disable fork;
    $display("conversion %0.3f %0.4f %0d %0.6f %0.6f", temperature, supply, CODE,
             ($realtime - t_start_ns) / 1.0e3, u_model.ideal_code());
    EN = 1'b0;
    #(EN_LOW_NS);
  endtask

  // Check that a noise group is decimal digits
  // Icarus's %d also reads x and z, so a noise group is checked by hand.
  function automatic bit whole_number(input string text);
    if (text.len() == 0 || text.len() > 9) return 1'b0;
    for (int i = 0; i < text.len(); i++)
      if (text[i] < "0" || text[i] > "9") return 1'b0;
    return 1'b1;
  endfunction

  initial begin
    string parameters, conditions, line, group_text, extra;
    int file, fields, line_number, conversions, group, last_group;
    bit grouped;
    real temperature, supply;

    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "runner: give +parameters=FILE");
    if (!$value$plusargs("conditions=%s", conditions)) $fatal(1, "runner: give +conditions=FILE");
    u_model.load_parameters(parameters);

    // Reset the logic from its unknown start
    // EN is driven low after time 0, so that the flops see its falling edge.
    #1;
    EN = 1'b0;
    #(EN_LOW_NS);

    // Convert at each condition
    // A line is a temperature, a supply and an optional noise group. The
    // conversions of one group, on consecutive lines, hold one noise draw, and
    // a line without a group draws its own. Groups must rise, since a group
    // left behind keeps no draw to return to.
    file = $fopen(conditions, "r");
    if (file == 0) $fatal(1, "runner: cannot open conditions file %s", conditions);
    line_number = 0;
    conversions = 0;
    last_group = -1;
    grouped = 1'b0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      extra = "";
      fields = $sscanf(line, "%s", extra);
      if (fields <= 0 || extra.substr(0, 0) == "#") continue;
      group_text = "";
      extra = "";
      fields = $sscanf(line, "%f %f %s %s", temperature, supply, group_text, extra);
      if (fields != 2 && fields != 3)
        $fatal(1, "runner: %s line %0d is not a temperature, a supply and a noise group: %s",
               conditions, line_number, line);

      // Draw the noise for a new group or an ungrouped line
      if (fields == 2) begin
        u_model.hold_noise();
        grouped = 1'b0;
      end else begin
        if (!whole_number(group_text))
          $fatal(1, "runner: %s line %0d has an unreadable noise group %s", conditions, line_number, group_text);
        void'($sscanf(group_text, "%d", group));
        if (!grouped || group != last_group) begin
          if (group <= last_group)
            $fatal(1, "runner: %s line %0d returns to noise group %0d after group %0d",
                   conditions, line_number, group, last_group);
          u_model.hold_noise();
        end
        last_group = group;
        grouped = 1'b1;
      end

      convert(temperature, supply);
      conversions++;
    end
    $fclose(file);
    if (conversions == 0) $fatal(1, "runner: %s holds no condition", conditions);
    $display("runner: %0d conversions", conversions);
    $finish;
  end

endmodule
