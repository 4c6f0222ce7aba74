// PTAT counter

module ptat_counter #(
    parameter int WIDTH = 12
) (
    input  logic             clock,
    input  logic             reset_n,
    output logic [WIDTH-1:0] count
);

  // Count every PTAT edge
  // The ring is stopped by WINDOW in the analog, so the counter needs no gate.
  ripple_counter #(
      .WIDTH(WIDTH)
  ) u_counter (
      .clock  (clock),
      .reset_n(reset_n),
      .count  (count)
  );

endmodule
