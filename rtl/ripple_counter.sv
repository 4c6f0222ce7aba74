// Ripple counter

module ripple_counter #(
    parameter int WIDTH = 12
) (
    input  logic             clock,
    input  logic             reset_n,
    output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] count_n;
  logic [WIDTH-1:0] stage_clock;

  // Chain the stages
  // Each stage toggles on the falling edge of the one before, so one inverter
  // per stage gives both its own D and the next stage's clock.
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
