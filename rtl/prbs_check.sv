// ==============================================================================
// prbs_check.sv  Self-synchronising PRBS7 and PRBS15 checker
// ==============================================================================

module prbs_check
  import prbs_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        long,
  input  logic [31:0] rx_word,
  output logic        locked,
  output logic [15:0] errors,
  output logic [15:0] lock_lost
);

  localparam int LOCK_MATCHES = 2;
  localparam int HUNT_WORDS   = 64;
  localparam int LOSS_BITS    = 8;

  logic [31:0] expected;
  logic [1:0]  match_count;
  logic [5:0]  hunt_count;
  logic [5:0]  word_errors;
  logic        match;

  assign word_errors = bit_count(rx_word ^ expected);
  assign match       = (rx_word == expected) && (rx_word != '0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      expected   <= '0;
      match_count    <= '0;
      hunt_count <= '0;
      locked     <= 1'b0;
      errors     <= '0;
      lock_lost  <= '0;
    end else if (clear) begin
      expected   <= '0;
      match_count    <= '0;
      hunt_count <= '0;
      locked     <= 1'b0;
      errors     <= '0;
      lock_lost  <= '0;
    end else if (locked) begin
      // Flywheel on the expected word, so one bit error counts once
      expected <= next_word(history_of(expected), long);
      if (errors + 16'(word_errors) < errors)
        errors <= '1;
      else
        errors <= errors + 16'(word_errors);
      if (word_errors > 6'(LOSS_BITS)) begin
        locked     <= 1'b0;
        match_count    <= '0;
        hunt_count <= '0;
        if (lock_lost != '1)
          lock_lost <= lock_lost + 1'b1;
      end
    end else begin
      // Hunt: predict from the received word. An all-zero word never
      // match_count, so a dead lane cannot lock.
      expected <= next_word(history_of(rx_word), long);
      if (match && match_count == 2'(LOCK_MATCHES - 1)) begin
        locked     <= 1'b1;
        match_count    <= '0;
        hunt_count <= '0;
      end else begin
        match_count <= match ? match_count + 1'b1 : '0;

        // No lock within 64 words is one error
        if (hunt_count == 6'(HUNT_WORDS - 1)) begin
          hunt_count <= '0;
          if (errors != '1)
            errors <= errors + 1'b1;
        end else begin
          hunt_count <= hunt_count + 1'b1;
        end
      end
    end
  end

endmodule
