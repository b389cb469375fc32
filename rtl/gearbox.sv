// ==============================================================================
// gearbox.sv  32-bit word to 16 bits on ck_par
// ==============================================================================

module gearbox (
  input  logic        ck_par,
  input  logic        ck_word,
  input  logic        rst_n,
  input  logic [31:0] word,
  output logic [15:0] d
);

  logic first_half;

  // ck_word toggles one divider delay after a rising ck_par edge, so it is
  // sampled on the falling edge, where it is stable. High there means a
  // word was launched on the rising edge just before.
  always_ff @(negedge ck_par or negedge rst_n) begin
    if (!rst_n)
      first_half <= 1'b0;
    else
      first_half <= ck_word;
  end

  always_ff @(posedge ck_par or negedge rst_n) begin
    if (!rst_n)
      d <= '0;
    else
      d <= first_half ? word[15:0] : word[31:16];
  end

endmodule
