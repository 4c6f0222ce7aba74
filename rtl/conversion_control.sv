// Conversion control

module conversion_control (
    input  logic enable,
    input  logic window_clock,
    input  logic finish_clock,
    output logic analog_enable,
    output logic window,
    output logic done
);

  logic phase;
  logic ended;

  // Step the window phase
  // window_clock is divider bit 8, rising at counts 256, 768 and 1280. The
  // Gray sequence 00, 01, 11, 10 stops in 10, and window is a flop output,
  // so it rises at 256 and falls at 1280 without a glitch.
  always_ff @(posedge window_clock or negedge enable) begin
    if (!enable) begin
      window <= 1'b0;
      phase  <= 1'b0;
    end else begin
      window <= ~phase;
      phase  <= phase | window;
    end
  end

  assign ended = phase & ~window;

  // Finish two periods after the window
  // finish_clock is divider bit 1, whose next rise after count 1280 is at 1282.
  always_ff @(posedge finish_clock or negedge enable) begin
    if (!enable) done <= 1'b0;
    else if (ended) done <= 1'b1;
  end

  assign analog_enable = enable & ~done;

endmodule
