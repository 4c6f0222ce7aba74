// Dahrin logic reset test

`timescale 1ns / 1ps

module logic_reset;

  logic EN;
  logic CLK_REF = 1'b0;
  logic CLK_PTAT = 1'b0;
  wire ANALOG_EN, WINDOW, DONE;
  wire [11:0] CODE;

  dahrin_logic dut (
      .EN       (EN),
      .CLK_REF  (CLK_REF),
      .CLK_PTAT (CLK_PTAT),
      .ANALOG_EN(ANALOG_EN),
      .WINDOW   (WINDOW),
      .DONE     (DONE),
      .CODE     (CODE)
  );

  initial begin
    string view;
    logic [14:0] outputs;
    int unknowns;

    if (!$value$plusargs("view=%s", view)) $fatal(1, "logic_reset: give +view=NAME");

    // Hold EN low for 1 us with no clock
    // EN leaves x after time 0, so that the flops see its falling edge.
    #10;
    EN = 1'b0;
    #1000;

    // Count the unknown output bits
    outputs = {ANALOG_EN, WINDOW, DONE, CODE};
    unknowns = 0;
    foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknowns++;
    $display("logic_reset %s: ANALOG_EN %b WINDOW %b DONE %b CODE %b", view, ANALOG_EN, WINDOW, DONE, CODE);
    $display("logic_reset %s: %0d output bits, %0d unknown", view, $bits(outputs), unknowns);
    $finish;
  end

endmodule
