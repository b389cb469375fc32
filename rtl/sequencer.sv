// ==============================================================================
// sequencer.sv  Bring-up sequence and duty-code search
// ==============================================================================

module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        power_down,
  input  logic        restart,
  input  logic [15:0] bias_wait,
  input  logic [15:0] cmfb_wait,
  input  logic [15:0] settle_wait,
  input  logic [15:0] duty_limit,
  input  logic        override_enable,
  input  logic [4:0]  override_code,
  input  logic        cmp_out,
  output logic [2:0]  state,
  output logic        pd,
  output logic        swap,
  output logic        cmp_clk,
  output logic [4:0]  dcc,
  output logic [4:0]  duty_code,
  output logic [4:0]  straight_code,
  output logic [4:0]  swapped_code,
  output logic        straight_found,
  output logic        swapped_found,
  output logic        dcc_timeout,
  output logic        load_preset,
  output logic        sending
);

  // ----------------------------------------------------------------------------
  // States
  // ----------------------------------------------------------------------------

  localparam logic [2:0] OFF    = 3'd0;
  localparam logic [2:0] BIAS   = 3'd1;
  localparam logic [2:0] CMFB   = 3'd2;
  localparam logic [2:0] DUTY   = 3'd3;
  localparam logic [2:0] PRESET = 3'd4;
  localparam logic [2:0] SEND   = 3'd5;

  localparam logic [1:0] SETTLE = 2'd0;
  localparam logic [1:0] FIRE   = 2'd1;
  localparam logic [1:0] READ   = 2'd2;

  // cmp_out passes two synchroniser flops, so it is read three cycles
  // after the comparator clock rises.
  localparam logic [15:0] READ_CYCLES = 16'd3;
  localparam logic [4:0]  MID_CODE    = 5'd16;
  localparam logic [4:0]  TOP_BIT     = 5'b10000;

  logic [15:0] count;
  logic [15:0] duty_count;
  logic [1:0]  phase;
  logic [4:0]  result;
  logic [4:0]  mask;
  logic [4:0]  trial;
  logic        straight_done;
  logic        swapped_done;
  logic [1:0]  cmp_sync;
  logic        above;
  logic        found;
  logic [4:0]  best_code;

  // ----------------------------------------------------------------------------
  // Search arithmetic
  // ----------------------------------------------------------------------------

  assign trial = result | mask;

  // Straight, cmp_out high means ck is high longer than ckb. Swapped inputs
  // invert the decision but not the comparator's own offset.
  assign above = cmp_sync[1] ^ swap;

  // The check at the result code may disagree with the search when the
  // balance lies within the filter's settling residual of that code. The
  // search decided the code below and its upper neighbour above, so the pass
  // is kept as a bracket. Code 0 is never decided in the search, so a check
  // above there has no bracket.
  assign found = (result != 5'd31) && (!above || result != 5'd0);

  // Each flip code is the floor of its balance point, so the mean rounds up.
  // An odd difference would otherwise leave the kept code 1.5 steps low.
  function automatic logic [4:0] flip_mean(input logic [4:0] first, input logic [4:0] second);
    return 5'((6'(first) + 6'(second) + 6'd1) >> 1);
  endfunction

  assign best_code = swapped_done  ? flip_mean(straight_code, swapped_code) :
                     straight_done ? straight_code : duty_code;

  // ----------------------------------------------------------------------------
  // Comparator synchroniser
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      cmp_sync <= '0;
    else
      cmp_sync <= {cmp_sync[0], cmp_out};
  end

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= OFF;
      count          <= '0;
      duty_count     <= '0;
      phase          <= SETTLE;
      result         <= '0;
      mask           <= TOP_BIT;
      swap           <= 1'b0;
      cmp_clk        <= 1'b0;
      duty_code      <= MID_CODE;
      straight_code  <= '0;
      swapped_code   <= '0;
      straight_found <= 1'b0;
      swapped_found  <= 1'b0;
      straight_done  <= 1'b0;
      swapped_done   <= 1'b0;
      dcc_timeout    <= 1'b0;
      load_preset    <= 1'b0;
    end else if (power_down) begin
      state       <= OFF;
      count       <= '0;
      swap        <= 1'b0;
      cmp_clk     <= 1'b0;
      load_preset <= 1'b0;
    end else if (restart) begin
      state          <= BIAS;
      count          <= '0;
      swap           <= 1'b0;
      cmp_clk        <= 1'b0;
      load_preset    <= 1'b0;
      dcc_timeout    <= 1'b0;
      straight_found <= 1'b0;
      swapped_found  <= 1'b0;
    end else begin
      load_preset <= 1'b0;
      count       <= count + 1'b1;

      case (state)
        OFF: begin
          state <= BIAS;
          count <= '0;
        end

        BIAS: begin
          if (count >= bias_wait) begin
            state <= CMFB;
            count <= '0;
          end
        end

        CMFB: begin
          if (count >= cmfb_wait) begin
            count          <= '0;
            duty_count     <= '0;
            phase          <= SETTLE;
            result         <= '0;
            mask           <= TOP_BIT;
            swap           <= 1'b0;
            straight_done  <= 1'b0;
            swapped_done   <= 1'b0;
            straight_found <= 1'b0;
            swapped_found  <= 1'b0;
            dcc_timeout    <= 1'b0;
            if (override_enable) begin
              state       <= PRESET;
              load_preset <= 1'b1;
            end else begin
              state <= DUTY;
            end
          end
        end

        DUTY: begin
          duty_count <= duty_count + 1'b1;

          if (override_enable) begin
            state       <= PRESET;
            load_preset <= 1'b1;
            swap        <= 1'b0;
            cmp_clk     <= 1'b0;
          end else if (duty_count >= duty_limit) begin
            // No bracket in time: keep the best code found so far
            state       <= PRESET;
            load_preset <= 1'b1;
            swap        <= 1'b0;
            cmp_clk     <= 1'b0;
            dcc_timeout <= 1'b1;
            duty_code   <= best_code;
          end else begin
            case (phase)
              SETTLE: begin
                if (count >= settle_wait) begin
                  phase   <= FIRE;
                  cmp_clk <= 1'b1;
                  count   <= '0;
                end
              end

              FIRE: begin
                phase   <= READ;
                cmp_clk <= 1'b0;
                count   <= '0;
              end

              default: begin
                if (count >= READ_CYCLES - 1'b1) begin
                  phase <= SETTLE;
                  count <= '0;

                  if (mask != '0) begin
                    // Binary search step, keep the bit while below balance
                    if (!above)
                      result <= trial;
                    mask <= mask >> 1;
                  end else if (!swap) begin
                    // Straight pass done, check the bracket at its code
                    straight_code  <= result;
                    straight_found <= found;
                    straight_done  <= 1'b1;
                    swap           <= 1'b1;
                    result         <= '0;
                    mask           <= TOP_BIT;
                  end else begin
                    swapped_code  <= result;
                    swapped_found <= found;
                    swapped_done  <= 1'b1;
                    swap          <= 1'b0;
                    result        <= '0;
                    mask          <= TOP_BIT;
                    // A pair without both brackets runs again until the
                    // time-out, in case the filters were still settling.
                    if (straight_found && found) begin
                      state       <= PRESET;
                      load_preset <= 1'b1;
                      duty_code   <= flip_mean(straight_code, result);
                    end
                  end
                end
              end
            endcase
          end
        end

        PRESET: begin
          state <= SEND;
          count <= '0;
        end

        SEND: begin
          count <= '0;
        end

        default: begin
          state <= OFF;
          count <= '0;
        end
      endcase
    end
  end

  // ----------------------------------------------------------------------------
  // Outputs
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dcc     <= MID_CODE;
      pd      <= 1'b1;
      sending <= 1'b0;
    end else begin
      if (override_enable)
        dcc <= override_code;
      else if (state == DUTY)
        dcc <= trial;
      else
        dcc <= duty_code;
      pd      <= (state == OFF) || power_down;
      sending <= (state == SEND) && !power_down && !restart;
    end
  end

endmodule
