// ==============================================================================
// registers.sv  Control and status registers of the lane
// ==============================================================================

module registers
  import presets_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  address,
  input  logic [15:0] write_data,
  input  logic        write,
  output logic [15:0] read_data,

  // Control
  output logic        power_down,
  output logic        channel_8,
  output logic [1:0]  data_select,
  output logic        override_enable,
  output logic [4:0]  override_code,
  output logic        restart,
  output logic        check_clear,
  output logic [1:0]  pe_cur,
  output logic [1:0]  early,
  output logic [1:0]  late,
  output logic [15:0] bias_wait,
  output logic [15:0] cmfb_wait,
  output logic [15:0] settle_wait,
  output logic [15:0] duty_limit,

  // Status
  input  logic        load_preset,
  input  logic [2:0]  state,
  input  logic [4:0]  duty_code,
  input  logic [4:0]  straight_code,
  input  logic [4:0]  swapped_code,
  input  logic        straight_found,
  input  logic        swapped_found,
  input  logic        dcc_timeout,
  input  logic        locked,
  input  logic [15:0] errors,
  input  logic [15:0] lock_lost
);

  // ----------------------------------------------------------------------------
  // Map and defaults
  // ----------------------------------------------------------------------------

  localparam logic [3:0] CONTROL  = 4'h0;
  localparam logic [3:0] PRESETS  = 4'h1;
  localparam logic [3:0] BIAS     = 4'h2;
  localparam logic [3:0] CMFB     = 4'h3;
  localparam logic [3:0] SETTLE   = 4'h4;
  localparam logic [3:0] LIMIT    = 4'h5;
  localparam logic [3:0] STATUS   = 4'h8;
  localparam logic [3:0] FLIPS    = 4'h9;
  localparam logic [3:0] ERRORS   = 4'hA;
  localparam logic [3:0] LOSSES   = 4'hB;

  // Word-clock cycles at 78.125 MHz: 2 us, 4 us, 1.23 us for five time
  // constants of the slow-corner filter (228 ns) with margin, and room for two
  // full straight and swapped passes.
  localparam logic [15:0] BIAS_CYCLES   = 16'd157;
  localparam logic [15:0] CMFB_CYCLES   = 16'd313;
  localparam logic [15:0] SETTLE_CYCLES = 16'd96;
  localparam logic [15:0] LIMIT_CYCLES  = 16'd2500;

  // ----------------------------------------------------------------------------
  // Writes
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      power_down      <= 1'b0;
      channel_8       <= 1'b0;
      data_select     <= 2'd0;
      override_enable <= 1'b0;
      override_code   <= 5'd16;
      restart         <= 1'b0;
      check_clear     <= 1'b0;
      pe_cur          <= PE_CUR_24;
      early           <= EARLY_24;
      late            <= LATE_24;
      bias_wait       <= BIAS_CYCLES;
      cmfb_wait       <= CMFB_CYCLES;
      settle_wait     <= SETTLE_CYCLES;
      duty_limit      <= LIMIT_CYCLES;
    end else begin
      restart     <= 1'b0;
      check_clear <= 1'b0;

      if (load_preset) begin
        pe_cur <= channel_8 ? PE_CUR_8 : PE_CUR_24;
        early  <= channel_8 ? EARLY_8  : EARLY_24;
        late   <= channel_8 ? LATE_8   : LATE_24;
      end

      if (write) begin
        case (address)
          CONTROL: begin
            power_down      <= write_data[0];
            channel_8       <= write_data[1];
            data_select     <= write_data[3:2];
            override_enable <= write_data[4];
            override_code   <= write_data[9:5];
            check_clear     <= write_data[14];
            restart         <= write_data[15];
          end
          PRESETS: begin
            pe_cur <= write_data[1:0];
            early  <= write_data[3:2];
            late   <= write_data[5:4];
          end
          BIAS:    bias_wait   <= write_data;
          CMFB:    cmfb_wait   <= write_data;
          SETTLE:  settle_wait <= write_data;
          LIMIT:   duty_limit  <= write_data;
          default: ;
        endcase
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Reads, one cycle after the address
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_data <= '0;
    end else begin
      case (address)
        CONTROL: read_data <= {6'd0, override_code, override_enable, data_select, channel_8, power_down};
        PRESETS: read_data <= {10'd0, late, early, pe_cur};
        BIAS:    read_data <= bias_wait;
        CMFB:    read_data <= cmfb_wait;
        SETTLE:  read_data <= settle_wait;
        LIMIT:   read_data <= duty_limit;
        STATUS:  read_data <= {3'd0, duty_code, 1'b0, locked, swapped_found, straight_found, dcc_timeout, state};
        FLIPS:   read_data <= {3'd0, swapped_code, 3'd0, straight_code};
        ERRORS:  read_data <= errors;
        LOSSES:  read_data <= lock_lost;
        default: read_data <= '0;
      endcase
    end
  end

endmodule
