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

  initial begin
    string parameters, conditions, line, extra;
    int file, fields, line_number, conversions;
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
    file = $fopen(conditions, "r");
    if (file == 0) $fatal(1, "runner: cannot open conditions file %s", conditions);
    line_number = 0;
    conversions = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      extra = "";
      fields = $sscanf(line, "%s", extra);
      if (fields <= 0 || extra.substr(0, 0) == "#") continue;
      extra = "";
      fields = $sscanf(line, "%f %f %s", temperature, supply, extra);
      if (fields != 2) $fatal(1, "runner: %s line %0d is not a temperature and a supply: %s", conditions, line_number, line);
      convert(temperature, supply);
      conversions++;
    end
    $fclose(file);
    if (conversions == 0) $fatal(1, "runner: %s holds no condition", conditions);
    $display("runner: %0d conversions", conversions);
    $finish;
  end

endmodule
