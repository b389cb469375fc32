// ==============================================================================
// aalspur_logic.sv  Bring-up logic and data path of the lane
// ==============================================================================

module aalspur_logic (
  input  logic        ck_word,
  input  logic        ck_par,
  input  logic        rst_n,

  // Register port on ck_word
  input  logic [3:0]  reg_address,
  input  logic [15:0] reg_write_data,
  input  logic        reg_write,
  output logic [15:0] reg_read_data,

  // Data
  input  logic [31:0] user_word,
  input  logic [31:0] rx_word,
  output logic [15:0] d,

  // Analog controls
  output logic [4:0]  dcc,
  output logic        swap,
  output logic        cmp_clk,
  input  logic        cmp_out,
  output logic [1:0]  pe_cur,
  output logic [1:0]  early,
  output logic [1:0]  late,
  output logic        pd
);

  logic        power_down;
  logic        channel_8;
  logic [1:0]  data_select;
  logic        override_enable;
  logic [4:0]  override_code;
  logic        restart;
  logic        check_clear;
  logic [15:0] bias_wait;
  logic [15:0] cmfb_wait;
  logic [15:0] settle_wait;
  logic [15:0] duty_limit;
  logic        load_preset;
  logic [2:0]  state;
  logic [4:0]  duty_code;
  logic [4:0]  straight_code;
  logic [4:0]  swapped_code;
  logic        straight_found;
  logic        swapped_found;
  logic        dcc_timeout;
  logic        sending;
  logic        locked;
  logic [15:0] errors;
  logic [15:0] lock_lost;
  logic [31:0] prbs_word;
  logic [31:0] tx_word;
  logic        rst_word_n;
  logic        rst_par_n;

  // ----------------------------------------------------------------------------
  // Reset release
  // ----------------------------------------------------------------------------

  reset_sync word_reset (
    .clk        (ck_word),
    .rst_n      (rst_n),
    .rst_sync_n (rst_word_n)
  );

  reset_sync par_reset (
    .clk        (ck_par),
    .rst_n      (rst_n),
    .rst_sync_n (rst_par_n)
  );

  // ----------------------------------------------------------------------------
  // Registers and sequence
  // ----------------------------------------------------------------------------

  registers register_block (
    .clk             (ck_word),
    .rst_n           (rst_word_n),
    .address         (reg_address),
    .write_data      (reg_write_data),
    .write           (reg_write),
    .read_data       (reg_read_data),
    .power_down      (power_down),
    .channel_8       (channel_8),
    .data_select     (data_select),
    .override_enable (override_enable),
    .override_code   (override_code),
    .restart         (restart),
    .check_clear     (check_clear),
    .pe_cur          (pe_cur),
    .early           (early),
    .late            (late),
    .bias_wait       (bias_wait),
    .cmfb_wait       (cmfb_wait),
    .settle_wait     (settle_wait),
    .duty_limit      (duty_limit),
    .load_preset     (load_preset),
    .state           (state),
    .duty_code       (duty_code),
    .straight_code   (straight_code),
    .swapped_code    (swapped_code),
    .straight_found  (straight_found),
    .swapped_found   (swapped_found),
    .dcc_timeout     (dcc_timeout),
    .locked          (locked),
    .errors          (errors),
    .lock_lost       (lock_lost)
  );

  sequencer bring_up (
    .clk             (ck_word),
    .rst_n           (rst_word_n),
    .power_down      (power_down),
    .restart         (restart),
    .bias_wait       (bias_wait),
    .cmfb_wait       (cmfb_wait),
    .settle_wait     (settle_wait),
    .duty_limit      (duty_limit),
    .override_enable (override_enable),
    .override_code   (override_code),
    .cmp_out         (cmp_out),
    .state           (state),
    .pd              (pd),
    .swap            (swap),
    .cmp_clk         (cmp_clk),
    .dcc             (dcc),
    .duty_code       (duty_code),
    .straight_code   (straight_code),
    .swapped_code    (swapped_code),
    .straight_found  (straight_found),
    .swapped_found   (swapped_found),
    .dcc_timeout     (dcc_timeout),
    .load_preset     (load_preset),
    .sending         (sending)
  );

  // ----------------------------------------------------------------------------
  // Send and check
  // ----------------------------------------------------------------------------

  prbs_gen prbs_source (
    .clk   (ck_word),
    .rst_n (rst_word_n),
    .run   (sending),
    .long  (data_select[0]),
    .word  (prbs_word)
  );

  prbs_check prbs_checker (
    .clk       (ck_word),
    .rst_n     (rst_word_n),
    .clear     (check_clear),
    .long      (data_select[0]),
    .rx_word   (rx_word),
    .locked    (locked),
    .errors    (errors),
    .lock_lost (lock_lost)
  );

  // Data select 2 and 3 send the user word
  always_ff @(posedge ck_word or negedge rst_word_n) begin
    if (!rst_word_n)
      tx_word <= '0;
    else if (!sending)
      tx_word <= '0;
    else
      tx_word <= data_select[1] ? user_word : prbs_word;
  end

  gearbox word_gearbox (
    .ck_par  (ck_par),
    .ck_word (ck_word),
    .rst_n   (rst_par_n),
    .word    (tx_word),
    .d       (d)
  );

endmodule
