// Reference divider

module reference_divider #(
    parameter int WIDTH = 11
) (
    input  logic             clock,
    input  logic             reset_n,
    output logic [WIDTH-1:0] count
);

  ripple_counter #(
      .WIDTH(WIDTH)
  ) u_counter (
      .clock  (clock),
      .reset_n(reset_n),
      .count  (count)
  );

endmodule
