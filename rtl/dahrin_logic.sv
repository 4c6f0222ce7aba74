// Dahrin logic

module dahrin_logic (
    input  logic        EN,
    input  logic        CLK_REF,
    input  logic        CLK_PTAT,
    output logic        ANALOG_EN,
    output logic        WINDOW,
    output logic        DONE,
    output logic [11:0] CODE
);

  logic [10:0] divider_count;

  reference_divider #(
      .WIDTH(11)
  ) u_reference_divider (
      .clock  (CLK_REF),
      .reset_n(EN),
      .count  (divider_count)
  );

  conversion_control u_conversion_control (
      .enable       (EN),
      .window_clock (divider_count[7]),
      .window_end   (divider_count[10]),
      .finish_clock (divider_count[1]),
      .analog_enable(ANALOG_EN),
      .window       (WINDOW),
      .done         (DONE)
  );

  ptat_counter #(
      .WIDTH(12)
  ) u_ptat_counter (
      .clock  (CLK_PTAT),
      .reset_n(EN),
      .count  (CODE)
  );

endmodule
