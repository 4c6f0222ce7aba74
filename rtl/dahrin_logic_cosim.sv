// Dahrin logic for d_cosim

module dahrin_logic_cosim (
    input  logic [ 2:0] inputs,
    output logic [14:0] outputs
);

  // Pack the ports into one vector each
  // vlnggen reorders separate ports, and d_cosim lists each vector from its
  // most significant bit, so the vectors keep the subcircuit's pin order.
  dahrin_logic u_dahrin_logic (
      .EN       (inputs[2]),
      .CLK_REF  (inputs[1]),
      .CLK_PTAT (inputs[0]),
      .ANALOG_EN(outputs[14]),
      .WINDOW   (outputs[13]),
      .DONE     (outputs[12]),
      .CODE     (outputs[11:0])
  );

endmodule
