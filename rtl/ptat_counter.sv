// PTAT counter

module ptat_counter #(
    parameter int WIDTH = 12
) (
    input  logic             clock,
    input  logic             reset_n,
    output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] count_n;
  logic [WIDTH-1:0] stage_clock;

  // Chain the stages
  // The ring is stopped by WINDOW in the analog, so the counter needs no gate.
  assign count_n     = ~count;
  assign stage_clock = {count_n[WIDTH-2:0], clock};

  for (genvar i = 0; i < WIDTH; i++) begin : g_stage
    logic state;

    always_ff @(posedge stage_clock[i] or negedge reset_n) begin
      if (!reset_n) state <= 1'b0;
      else state <= count_n[i];
    end

    assign count[i] = state;
  end

endmodule
