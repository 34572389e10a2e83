// weft control logic

module weft_ctrl
  import weft_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        fbclk,
  input  logic [4:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,
  output logic [4:0]  bitb,
  output logic [31:1] unitb,
  output logic [14:0] seg,
  output logic [3:0]  trim,
  output logic        cp_en,
  output logic        bias_en,
  output logic        bias_fast,
  output logic [4:0]  ratio,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail,
  output logic [2:0]  state
);

  state_t current;

  logic [9:0]       code;
  logic [9:0]       code_next;

  logic             enable;
  logic             preset;
  logic             relock;
  logic             band_override;
  logic             dac_override;
  logic             ratio_written;
  logic             lol_clear;
  logic [3:0]       band_value;
  logic [9:0]       code_value;
  logic [1:0]       fine_select;
  logic [7:0]       balance_limit;
  logic [7:0]       span_limit;
  logic [15:0][3:0] trim_table;

  logic [3:0]  band;
  logic [4:0]  bias_count;
  logic        sign;
  logic        previous_sign;
  logic        sign_seen;
  logic [3:0]  reversals;
  logic        reversal;
  logic [9:0]  turn_code;
  logic [9:0]  turn_mean;
  logic        band_retried;
  step_mode_t  mode;

  logic        accum_load;
  logic [9:0]  accum_load_code;
  logic        accum_run;
  logic        railed;

  logic        window_active;
  logic        window_done;
  logic        window_pass;
  logic [6:0]  fb_count;
  logic [6:0]  fb_snapshot;
  logic [6:0]  fb_window;
  logic        count_error;
  logic        code_at_rail;
  logic        band_can_move;
  logic        leave_lock;

  // Register block
  weft_regs registers (
    .clk, .rst_n, .addr, .wdata, .we, .rdata,
    .lock, .lol, .cal_fail,
    .state         (current),
    .band_active   (band),
    .code_active   (code),
    .enable, .preset, .relock, .band_override, .dac_override,
    .ratio, .ratio_written, .lol_clear,
    .band_value, .code_value, .fine_select,
    .balance_limit, .span_limit, .trim_table
  );

  // Resolve the early/late sign
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sign <= 1'b0;
    else        sign <= early;
  end

  // Count a reversal of the sign in acquisition
  assign reversal = current == STATE_ACQUIRE && !dac_override && sign_seen
                 && sign != previous_sign && reversals != 4'd8;

  // Centre the code on the last swing when the step shrinks
  // The code turns at each reversal, so the mean of the last two turns is the middle of the
  // bang-bang swing. Starting the smaller step there saves the cycles that it would take to
  // walk in from the swing's edge.
  assign turn_mean = 10'(({1'b0, turn_code} + {1'b0, code}) >> 1);

  // Choose the step from the count of sign reversals
  always_comb begin
    if (current == STATE_LOCKED || reversals >= 4'd8) mode = STEP_FINE;
    else if (reversals >= 4'd4)                       mode = STEP_MEDIUM;
    else                                              mode = STEP_COARSE;
  end

  // Accumulator
  assign accum_run = (current == STATE_ACQUIRE || current == STATE_LOCKED) && !dac_override;

  weft_accum accumulator (
    .clk, .rst_n,
    .load        (accum_load),
    .load_code   (accum_load_code),
    .run         (accum_run),
    .early       (sign),
    .mode,
    .fine_select,
    .code,
    .code_next,
    .railed
  );

  // DAC steer lines
  weft_dac_decode dac_decode (
    .clk, .rst_n, .code_next, .bitb, .unitb
  );

  // Lock window
  assign window_active = (current == STATE_ACQUIRE && mode == STEP_FINE && !dac_override)
                      || current == STATE_LOCKED;

  weft_lock lock_window (
    .clk, .rst_n,
    .active      (window_active),
    .early       (sign),
    .code,
    .balance_limit,
    .span_limit,
    .window_done,
    .window_pass
  );

  // Divided clock count over each window
  weft_fbcount divided_count (
    .clk, .rst_n, .fbclk,
    .count (fb_count)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)           fb_snapshot <= '0;
    else if (window_done) fb_snapshot <= fb_count;
  end

  // Allow one count of slack, since the divided edge sits on the reference edge in lock
  assign fb_window    = fb_count - fb_snapshot;
  assign count_error  = fb_window < 7'(WINDOW_CYCLES - 1) || fb_window > 7'(WINDOW_CYCLES + 1);
  assign code_at_rail = code == 10'd0 || code == 10'd1023;

  // Judge rail and lock events
  assign band_can_move = code == 10'd0 ? band != 4'd15 : band != 4'd0;
  assign leave_lock    = ratio_written || code_at_rail || (window_done && count_error);

  // Reload the accumulator on entry and under override
  always_comb begin
    accum_load      = 1'b0;
    accum_load_code = code_value;
    if (dac_override) begin
      accum_load = 1'b1;
    end else begin
      unique case (current)
        STATE_RESET:  accum_load = 1'b1;
        STATE_BIAS:   accum_load = 1'b1;
        STATE_SEARCH: begin
          accum_load      = 1'b1;
          accum_load_code = CENTRE_CODE;
        end
        STATE_ACQUIRE: begin
          if (railed && !band_retried && band_can_move) begin
            accum_load      = 1'b1;
            accum_load_code = CENTRE_CODE;
          end else if (reversal && (reversals == 4'd3 || reversals == 4'd7)) begin
            accum_load      = 1'b1;
            accum_load_code = turn_mean;
          end
        end
        STATE_LOCKED: begin
          if (leave_lock && preset) begin
            accum_load = 1'b1;
          end
        end
        default: ;
      endcase
    end
  end

  // Sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      current       <= STATE_RESET;
      bias_count    <= '0;
      band          <= '0;
      trim          <= '0;
      reversals     <= '0;
      turn_code     <= CENTRE_CODE;
      previous_sign <= 1'b0;
      sign_seen     <= 1'b0;
      band_retried  <= 1'b0;
      lol           <= 1'b0;
      cal_fail      <= 1'b0;
    end else if (!enable) begin
      current       <= STATE_RESET;
      bias_count    <= '0;
      reversals     <= '0;
      sign_seen     <= 1'b0;
      band_retried  <= 1'b0;
      lol           <= 1'b0;
      cal_fail      <= 1'b0;
    end else begin
      if (lol_clear) lol <= 1'b0;
      if (band_override) band <= band_value;

      unique case (current)
        STATE_RESET: begin
          current    <= STATE_BIAS;
          bias_count <= '0;
        end

        STATE_BIAS: begin
          bias_count <= bias_count + 5'd1;
          if ((preset && relock) || bias_count == 5'd31) begin
            // Start a preset entry at the fine step, because its code is already near lock
            if (preset) begin
              band      <= band_value;
              trim      <= trim_table[band_value];
              reversals <= 4'd8;
              current   <= STATE_ACQUIRE;
            end else begin
              reversals <= '0;
              current   <= STATE_SEARCH;
            end
            sign_seen <= 1'b0;
          end
        end

        // Keep the written band until the band search is in place
        STATE_SEARCH: begin
          band    <= band_value;
          current <= STATE_TRIM;
        end

        STATE_TRIM: begin
          trim      <= trim_table[band];
          reversals <= '0;
          sign_seen <= 1'b0;
          current   <= STATE_ACQUIRE;
        end

        STATE_ACQUIRE: begin
          if (!dac_override) begin
            sign_seen     <= 1'b1;
            previous_sign <= sign;
            if (reversal) begin
              reversals <= reversals + 4'd1;
              turn_code <= code;
            end
          end

          if (railed) begin
            if (!band_retried && band_can_move) begin
              band         <= code == 10'd0 ? band + 4'd1 : band - 4'd1;
              band_retried <= 1'b1;
              current      <= STATE_TRIM;
            end else begin
              cal_fail <= 1'b1;
              current  <= STATE_FAIL;
            end
          end else if (window_pass) begin
            current <= STATE_LOCKED;
          end
        end

        STATE_LOCKED: begin
          if (leave_lock) begin
            lol       <= !ratio_written;
            reversals <= '0;
            sign_seen <= 1'b0;
            if (preset) begin
              band    <= band_value;
              trim    <= trim_table[band_value];
              current <= STATE_ACQUIRE;
            end else begin
              current <= STATE_SEARCH;
            end
          end
        end

        default: ;
      endcase
    end
  end

  // Outputs
  always_comb begin
    for (int i = 0; i < 15; i++) seg[i] = band > 4'(i);
  end

  assign cp_en    = current == STATE_ACQUIRE || current == STATE_LOCKED;
  assign bias_en  = current != STATE_RESET;
  assign bias_fast = current == STATE_RESET || current == STATE_BIAS;
  assign lock     = current == STATE_LOCKED;
  assign state    = current;

endmodule
