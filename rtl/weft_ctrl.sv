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
  logic [4:0]       ratio_register;
  logic             ratio_written;
  logic             ratio_settled;
  logic             lol_clear;
  logic [3:0]       band_value;
  logic [9:0]       code_value;
  logic [1:0]       fine_select;
  logic [7:0]       balance_limit;
  logic [7:0]       span_limit;
  logic [15:0][3:0] trim_table;

  logic [3:0]  band;
  logic [4:0]  wait_count;
  logic        sign;
  logic        previous_sign;
  logic        sign_seen;
  logic [3:0]  reversals;
  logic        reversal;
  logic [9:0]  turn_code;
  logic [9:0]  turn_mean;
  logic        band_retried;
  logic        preset_entry;
  step_mode_t  mode;

  logic        searching;
  logic        counting;
  logic [2:0]  search_step;
  logic [3:0]  search_result;
  logic [3:0]  trial_band;
  logic [7:0]  trial_count;
  logic [3:0]  trial_kept;
  logic [3:0]  other_band;
  logic        other_exists;
  logic [7:0]  distance;
  logic [7:0]  trial_distance;
  logic        other_nearer;
  logic [7:0]  chosen_distance;
  logic [7:0]  final_distance;
  logic        search_entry;
  logic        gap_done;

  logic        accum_load;
  logic [9:0]  accum_load_code;
  logic        accum_run;
  logic        railed;

  logic        window_active;
  logic        window_done;
  logic        window_pass;
  logic        window_railed;
  logic        window_low;
  logic [7:0]  fb_count;
  logic [7:0]  fb_snapshot;
  logic [7:0]  fb_window;
  logic        count_error;
  logic        count_doubt;
  logic        doubted;
  logic        false_lock;
  logic        code_at_rail;
  logic        rail_event;
  logic        rail_low;
  logic        band_can_move;
  logic        leave_lock;
  logic        rate_change;
  logic        in_reset;

  // Register block
  weft_regs registers (
    .clk, .rst_n, .addr, .wdata, .we, .rdata,
    .lock, .lol, .cal_fail,
    .state         (current),
    .band_active   (band),
    .code_active   (code),
    .preset_clear  (preset_entry),
    .enable, .preset, .relock, .band_override, .dac_override,
    .ratio         (ratio_register),
    .ratio_written, .lol_clear,
    .band_value, .code_value, .fine_select,
    .balance_limit, .span_limit, .trim_table
  );

  // Divider ratio, taken at a divided-clock edge
  assign in_reset = current == STATE_RESET;

  weft_ratio ratio_handover (
    .clk, .rst_n, .fbclk,
    .follow         (in_reset),
    .ratio_register,
    .ratio,
    .settled        (ratio_settled)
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

  // Window timer, shared by the search counts and the lock detector
  assign searching     = current == STATE_SEARCH && !band_override;
  assign window_active = (current == STATE_ACQUIRE && mode == STEP_FINE && !dac_override)
                      || current == STATE_LOCKED
                      || (searching && counting);

  weft_lock lock_window (
    .clk, .rst_n,
    .active      (window_active),
    .early       (sign),
    .code,
    .balance_limit,
    .span_limit,
    .window_done,
    .window_pass,
    .window_railed,
    .window_low
  );

  // Divided clock count over each window
  // The snapshot follows the count until a window opens, so a window that opens after a band
  // move or a gap leaves out the edges still in the synchroniser from before it.
  weft_fbcount divided_count (
    .clk, .rst_n, .fbclk,
    .count (fb_count)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                             fb_snapshot <= '0;
    else if (!window_active || window_done) fb_snapshot <= fb_count;
  end

  // Allow one count of slack, since the divided edge sits on the reference edge in lock
  assign fb_window    = fb_count - fb_snapshot;
  assign count_error  = fb_window < 8'(WINDOW_CYCLES - 1) || fb_window > 8'(WINDOW_CYCLES + 1);
  assign code_at_rail = code == 10'd0 || code == 10'd1023;

  // Judge the search count
  // A count above 64 means the ring is fast, so the bit stays set and the band is slower.
  assign distance   = fb_window > SEARCH_TARGET ? fb_window - SEARCH_TARGET : SEARCH_TARGET - fb_window;
  assign gap_done   = wait_count >= SEARCH_GAP - 5'd1 && (ratio_settled || wait_count == SEARCH_TIMEOUT);
  assign trial_kept = fb_window > SEARCH_TARGET ? band : search_result;

  // Pick the other band of the bracketing pair after the fourth count
  // The fourth trial is always one band of the pair, the kept band or the one above it.
  assign other_exists = fb_window > SEARCH_TARGET ? band != 4'd15 : 1'b1;
  assign other_band   = fb_window > SEARCH_TARGET ? band + 4'd1 : band - 4'd1;

  // Keep the nearer of the pair, and the slower band on a tie
  assign trial_distance  = trial_count > SEARCH_TARGET ? trial_count - SEARCH_TARGET
                                                       : SEARCH_TARGET - trial_count;
  assign other_nearer    = band > trial_band ? distance <= trial_distance : distance < trial_distance;
  assign chosen_distance = other_nearer ? distance : trial_distance;
  assign final_distance  = search_step == 3'd3 ? distance : chosen_distance;

  // Judge rail and lock events
  // A settled window inside the rail margin in ACQUIRE counts as railed.
  assign rail_event    = railed || window_railed;
  assign rail_low      = railed ? code == 10'd0 : window_low;
  assign band_can_move = !band_override && (rail_low ? band != 4'd15 : band != 4'd0);
  assign leave_lock    = code_at_rail || (window_done && count_error);

  // Treat two settled windows in a row whose divided-clock count is off as a false lock
  // Balanced signs with the count outside 63 to 65 mean a wrong frequency, such as a harmonic,
  // so lock is not declared. One such window also follows a preset start while the bias and
  // the phase settle, so only a second one in a row starts the search again.
  assign count_doubt   = current == STATE_ACQUIRE && window_pass && count_error;
  assign false_lock    = count_doubt && doubted;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)           doubted <= 1'b0;
    else if (window_done || current != STATE_ACQUIRE) doubted <= count_doubt && !doubted;
  end
  assign rate_change   = ratio_written && current != STATE_RESET && current != STATE_BIAS
                      && current != STATE_FAIL;
  assign preset_entry  = enable && current == STATE_BIAS && preset && (relock || wait_count == 5'd31);
  assign search_entry  = rate_change || (current == STATE_LOCKED && leave_lock) || false_lock
                      || (current == STATE_BIAS && !preset && wait_count == 5'd31);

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
        STATE_SEARCH, STATE_TRIM: begin
          accum_load      = 1'b1;
          accum_load_code = CENTRE_CODE;
        end
        STATE_ACQUIRE: begin
          if (reversal && (reversals == 4'd3 || reversals == 4'd7)) begin
            accum_load      = 1'b1;
            accum_load_code = turn_mean;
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
      wait_count    <= '0;
      band          <= '0;
      reversals     <= '0;
      turn_code     <= CENTRE_CODE;
      previous_sign <= 1'b0;
      sign_seen     <= 1'b0;
      band_retried  <= 1'b0;
      counting      <= 1'b0;
      search_step   <= '0;
      search_result <= '0;
      trial_band    <= '0;
      trial_count   <= '0;
      lol           <= 1'b0;
      cal_fail      <= 1'b0;
    end else if (!enable) begin
      current       <= STATE_RESET;
      wait_count    <= '0;
      reversals     <= '0;
      sign_seen     <= 1'b0;
      band_retried  <= 1'b0;
      counting      <= 1'b0;
      lol           <= 1'b0;
      cal_fail      <= 1'b0;
    end else begin
      if (lol_clear) lol <= 1'b0;

      unique case (current)
        STATE_RESET: begin
          current    <= STATE_BIAS;
          wait_count <= '0;
        end

        // Start a preset entry at the fine step, because its code is already near lock
        STATE_BIAS: begin
          wait_count <= wait_count + 5'd1;
          if (preset_entry) begin
            band         <= band_value;
            reversals    <= 4'd8;
            sign_seen    <= 1'b0;
            band_retried <= 1'b0;
            current      <= STATE_ACQUIRE;
          end
        end

        STATE_SEARCH: begin
          if (!searching) begin
            band     <= band_value;
            counting <= 1'b0;
            current  <= STATE_TRIM;
          end else if (!counting) begin
            wait_count <= wait_count + 5'd1;
            if (gap_done) counting <= 1'b1;
          end else if (window_done) begin
            counting    <= 1'b0;
            wait_count  <= '0;
            search_step <= search_step + 3'd1;
            if (search_step < 3'd3) begin
              search_result <= trial_kept;
              band          <= trial_kept | (4'd4 >> search_step);
            end else if (search_step == 3'd3 && other_exists) begin
              trial_band  <= band;
              trial_count <= fb_window;
              band        <= other_band;
            end else begin
              if (search_step != 3'd3 && !other_nearer) band <= trial_band;
              if (final_distance > SEARCH_RANGE) begin
                cal_fail <= 1'b1;
                current  <= STATE_FAIL;
              end else begin
                current <= STATE_TRIM;
              end
            end
          end
        end

        STATE_TRIM: begin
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

          if (rail_event) begin
            if (!band_retried && band_can_move) begin
              band         <= rail_low ? band + 4'd1 : band - 4'd1;
              band_retried <= 1'b1;
              current      <= STATE_TRIM;
            end else begin
              cal_fail <= 1'b1;
              current  <= STATE_FAIL;
            end
          end else if (window_pass && !count_error) begin
            current <= STATE_LOCKED;
          end
        end

        STATE_LOCKED: begin
          if (leave_lock) lol <= 1'b1;
        end

        default: ;
      endcase

      // Start the search after BIAS, and restart it on a rate change or a loss of lock
      if (search_entry) begin
        current       <= STATE_SEARCH;
        band          <= SEARCH_FIRST_BAND;
        search_result <= '0;
        search_step   <= '0;
        counting      <= 1'b0;
        wait_count    <= '0;
        band_retried  <= 1'b0;
        reversals     <= '0;
        sign_seen     <= 1'b0;
      end

      if (band_override) band <= band_value;
    end
  end

  // Outputs
  always_comb begin
    for (int i = 0; i < 15; i++) seg[i] = band > 4'(i);
  end

  assign trim      = trim_table[band];
  assign cp_en     = current == STATE_ACQUIRE || current == STATE_LOCKED;
  assign bias_en   = current != STATE_RESET;
  assign bias_fast = current == STATE_RESET || current == STATE_BIAS;
  assign lock      = current == STATE_LOCKED;
  assign state     = current;

endmodule
