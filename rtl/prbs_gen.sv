// ==============================================================================
// prbs_gen.sv  PRBS7 and PRBS15 word generator
// ==============================================================================

module prbs_gen
  import prbs_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        long,
  output logic [31:0] word
);

  logic [14:0] history;

  assign word = next_word(history, long);

  // Hold the seed until run, so every send starts on the same word
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      history <= SEED_7;
    else if (!run)
      history <= long ? SEED_15 : SEED_7;
    else
      history <= history_of(word);
  end

endmodule
