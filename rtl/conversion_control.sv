// Conversion control

module conversion_control (
    input  logic enable,
    input  logic window_clock,
    input  logic window_end,
    input  logic finish_clock,
    output logic analog_enable,
    output logic window,
    output logic done
);

  logic closed;

  // Open and close the window
  // window_clock is divider bit 7, rising at counts 128, 384, ..., 1152, and
  // window_end is bit 10, which is low at every rise before 1152 and settled
  // high at 1152. Both edges of window are flop edges 1024 periods apart, and
  // closed holds it low until EN falls, even if the divider wraps.
  always_ff @(posedge window_clock or negedge enable) begin
    if (!enable) begin
      window <= 1'b0;
      closed <= 1'b0;
    end else begin
      window <= ~window_end & ~closed;
      closed <= closed | window_end;
    end
  end

  // Finish two periods after the window
  // finish_clock is divider bit 1, which falls at count 1152 and next rises at
  // 1154, long after closed has settled.
  always_ff @(posedge finish_clock or negedge enable) begin
    if (!enable) done <= 1'b0;
    else done <= closed;
  end

  assign analog_enable = enable & ~done;

endmodule
