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
  state_t state_next;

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
  logic [3:0]  band_next;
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
  logic        preset_clear;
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
  logic        window_outside;
  logic        window_all_early;
  logic        window_all_late;
  logic        window_stopped;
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
  logic        lock_pass;
  logic        band_retry;
  logic        search_done;
  logic        search_miss;
  logic        rate_change;
  logic        in_reset;

  logic        reference_lost;
  logic        reference_lost_seen;
  logic        lock_lost;
  logic        lock_clear_n;
  logic        lol_load;
  logic        lol_set;

  logic [6:0]  one_sided_count;
  logic [6:0]  one_sided_next;
  logic [6:0]  one_sided_limit;
  logic        one_sided_early;
  logic        one_sided_trip;

  logic [9:0]  acquire_cycles;
  logic        acquire_expired;
  logic        timed_out;
  logic        acquire_restart;

  // Register block
  weft_regs registers (
    .clk, .rst_n, .addr, .wdata, .we, .rdata,
    .lock, .lol, .cal_fail,
    .state         (current),
    .band_active   (band),
    .code_active   (code),
    .preset_clear  (preset_clear),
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
    .window_low,
    .window_outside,
    .window_all_early,
    .window_all_late
  );

  // Divided clock count over each window
  // The snapshot follows the count until a window opens, so a window that opens after a band
  // move or a gap leaves out the edges still in the synchroniser from before it.
  weft_fbcount divided_count (
    .clk, .rst_n, .fbclk, .lock,
    .count (fb_count),
    .reference_lost,
    .lock_lost,
    .reference_lost_seen
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                             fb_snapshot <= '0;
    else if (!window_active || window_done) fb_snapshot <= fb_count;
  end

  // Mark a window that a stopped reference spans
  // The divided clock runs on through a stop, so such a window may count any number of edges,
  // and the 8-bit count alone would read a stop of 256 cycles as a whole window.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                             window_stopped <= 1'b0;
    else if (!window_active || window_done) window_stopped <= reference_lost_seen;
    else if (reference_lost_seen)           window_stopped <= 1'b1;
  end

  // Allow one count of slack, since the divided edge sits on the reference edge in lock
  assign fb_window    = fb_count - fb_snapshot;
  assign count_error  = fb_window < 8'(WINDOW_CYCLES - 1) || fb_window > 8'(WINDOW_CYCLES + 1)
                     || window_stopped || reference_lost_seen;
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
  assign leave_lock    = code_at_rail || reference_lost_seen
                      || (window_done && (count_error || window_outside || one_sided_trip));

  // Count one-sided windows in a row in LOCKED
  // A run of windows whose signs all point the same way means that the integral path is at
  // its slew limit and the phase error is growing, so the loop no longer follows.
  assign one_sided_limit = ONE_SIDED_WINDOWS << fine_select;

  // Restart the run when the signs change side
  always_comb begin
    if (!window_all_early && !window_all_late)                             one_sided_next = '0;
    else if (one_sided_count != '0 && one_sided_early != window_all_early) one_sided_next = 7'd1;
    else                                                                   one_sided_next = one_sided_count + 7'd1;
  end

  assign one_sided_trip = window_done && one_sided_next == one_sided_limit;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      one_sided_count <= '0;
      one_sided_early <= 1'b0;
    end else if (current != STATE_LOCKED) begin
      one_sided_count <= '0;
    end else if (window_done) begin
      one_sided_count <= one_sided_next;
      one_sided_early <= window_all_early;
    end
  end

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

  // Drop the preset on a ratio write in BIAS, since its band and code belong to the old ratio
  assign preset_entry  = enable && current == STATE_BIAS && preset && !ratio_written
                      && (relock || wait_count == 5'd31);
  assign preset_clear  = preset_entry || (ratio_written && current == STATE_BIAS);

  // Limit the time in ACQUIRE
  // The first expiry in an acquisition restarts the search and the second fails. The timer
  // stops under dac_override, where you hold the integral path open on purpose.
  assign lock_pass       = window_pass && !count_error;
  assign acquire_expired = current == STATE_ACQUIRE && acquire_cycles == ACQUIRE_LIMIT - 10'd1
                        && !rail_event && !lock_pass;
  assign acquire_restart = acquire_expired && !timed_out;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                          acquire_cycles <= '0;
    else if (current != STATE_ACQUIRE || dac_override)   acquire_cycles <= '0;
    else                                                 acquire_cycles <= acquire_cycles + 10'd1;
  end

  assign search_entry  = rate_change || (current == STATE_LOCKED && leave_lock) || false_lock
                      || acquire_restart
                      || (current == STATE_BIAS && !preset && wait_count == 5'd31);

  // Judge the end of the search and the band retry
  assign search_done = searching && counting && window_done && search_step >= 3'd3
                    && !(search_step == 3'd3 && other_exists);
  assign search_miss = final_distance > SEARCH_RANGE;
  assign band_retry  = !band_retried && band_can_move;

  // Next state
  always_comb begin
    state_next = current;
    unique case (current)
      STATE_RESET: state_next = STATE_BIAS;
      STATE_BIAS:  if (preset_entry) state_next = STATE_ACQUIRE;
      STATE_SEARCH: begin
        if (!searching || (search_done && !search_miss)) state_next = STATE_TRIM;
        else if (search_done)                            state_next = STATE_FAIL;
      end
      STATE_TRIM: state_next = STATE_ACQUIRE;
      STATE_ACQUIRE: begin
        if (rail_event && band_retry)          state_next = STATE_TRIM;
        else if (rail_event)                   state_next = STATE_FAIL;
        else if (lock_pass)                    state_next = STATE_LOCKED;
        else if (acquire_expired && timed_out) state_next = STATE_FAIL;
      end
      default: ;
    endcase
    if (search_entry) state_next = STATE_SEARCH;
    if (!enable)      state_next = STATE_RESET;
  end

  // Next band
  always_comb begin
    band_next = band;
    if (enable) begin
      unique case (current)
        STATE_BIAS: if (preset_entry) band_next = band_value;
        STATE_SEARCH: begin
          if (!searching) begin
            band_next = band_value;
          end else if (counting && window_done) begin
            if (search_step < 3'd3)                        band_next = trial_kept | (4'd4 >> search_step);
            else if (search_step == 3'd3 && other_exists)  band_next = other_band;
            else if (search_step != 3'd3 && !other_nearer) band_next = trial_band;
          end
        end
        STATE_ACQUIRE: if (rail_event && band_retry) band_next = rail_low ? band + 4'd1 : band - 4'd1;
        default: ;
      endcase
      if (search_entry)  band_next = SEARCH_FIRST_BAND;
      if (band_override) band_next = band_value;
    end
  end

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
      band          <= '0;
      wait_count    <= '0;
      reversals     <= '0;
      turn_code     <= CENTRE_CODE;
      previous_sign <= 1'b0;
      sign_seen     <= 1'b0;
      band_retried  <= 1'b0;
      timed_out     <= 1'b0;
      counting      <= 1'b0;
      search_step   <= '0;
      search_result <= '0;
      trial_band    <= '0;
      trial_count   <= '0;
      cal_fail      <= 1'b0;
    end else begin
      current <= state_next;
      band    <= band_next;

      if (!enable) begin
        wait_count   <= '0;
        reversals    <= '0;
        sign_seen    <= 1'b0;
        band_retried <= 1'b0;
        timed_out    <= 1'b0;
        counting     <= 1'b0;
        cal_fail     <= 1'b0;
      end else begin
        if (state_next == STATE_FAIL) cal_fail <= 1'b1;

        unique case (current)
          STATE_RESET: wait_count <= '0;

          // Start a preset entry at the fine step, because its code is already near lock
          STATE_BIAS: begin
            wait_count <= wait_count + 5'd1;
            if (preset_entry) begin
              reversals    <= 4'd8;
              sign_seen    <= 1'b0;
              band_retried <= 1'b0;
              timed_out    <= 1'b0;
            end
          end

          STATE_SEARCH: begin
            if (!searching) begin
              counting <= 1'b0;
            end else if (!counting) begin
              wait_count <= wait_count + 5'd1;
              if (gap_done) counting <= 1'b1;
            end else if (window_done) begin
              counting    <= 1'b0;
              wait_count  <= '0;
              search_step <= search_step + 3'd1;
              if (search_step < 3'd3) begin
                search_result <= trial_kept;
              end else if (search_step == 3'd3 && other_exists) begin
                trial_band  <= band;
                trial_count <= fb_window;
              end
            end
          end

          STATE_TRIM: begin
            reversals <= '0;
            sign_seen <= 1'b0;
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
            if (rail_event && band_retry) band_retried <= 1'b1;
            if (acquire_restart)          timed_out    <= 1'b1;
          end

          STATE_LOCKED: timed_out <= 1'b0;

          default: ;
        endcase

        // Start the search after BIAS, and restart it on a rate change, a loss of lock or an
        // expired acquisition
        if (search_entry) begin
          search_result <= '0;
          search_step   <= '0;
          counting      <= 1'b0;
          wait_count    <= '0;
          band_retried  <= 1'b0;
          reversals     <= '0;
          sign_seen     <= 1'b0;
        end
        if (rate_change) timed_out <= 1'b0;
      end
    end
  end

  // Lock, cleared at once by the watchdog while the reference is stopped
  assign lock_clear_n = rst_n && !reference_lost;

  always_ff @(posedge clk or negedge lock_clear_n) begin
    if (!lock_clear_n) lock <= 1'b0;
    else               lock <= state_next == STATE_LOCKED;
  end

  // Loss of lock, sticky
  // lol is the one flop with an asynchronous load of a signal, so that a reference that stops
  // in LOCKED sets it without a reference edge. The loaded value is taken from rst_n directly
  // rather than from the lock_lost flop, whose own reset lands later in an event simulator.
  // Such a simulator also misses a reset that falls while lock_lost is high, because the load
  // input then does not rise.
  assign lol_load = !rst_n || lock_lost;
  assign lol_set  = rst_n && lock_lost;

  // Let a loss of lock in LOCKED win over a clear in the same cycle
  always_ff @(posedge clk or posedge lol_load) begin
    if (lol_load)                                    lol <= lol_set;
    else if (!enable)                                lol <= 1'b0;
    else if (current == STATE_LOCKED && leave_lock)  lol <= 1'b1;
    else if (lol_clear)                              lol <= 1'b0;
  end

  // Outputs, each from a flop that takes the next state or band
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      seg       <= '0;
      trim      <= TRIM_RESET[3:0];
      cp_en     <= 1'b0;
      bias_en   <= 1'b0;
      bias_fast <= 1'b1;
    end else begin
      for (int i = 0; i < 15; i++) seg[i] <= band_next > 4'(i);
      trim      <= trim_table[band_next];
      cp_en     <= state_next == STATE_ACQUIRE || state_next == STATE_LOCKED;
      bias_en   <= state_next != STATE_RESET;
      bias_fast <= state_next == STATE_RESET || state_next == STATE_BIAS;
    end
  end

  assign state = current;

endmodule
