// weft_ctrl search, handover and register testbench

`timescale 1ns/1ps

module weft_repairs_tb;
  import weft_pkg::*;

  localparam real REF_PERIOD = 3.2;
  localparam real MODEL_STEP = 0.1;
  localparam real LSB_LN     = 0.254e-3;
  localparam real BAND_LN    = 0.09;
  localparam real PUMP_GAIN  = 0.3;
  localparam int  CYCLE_LIMIT = 20000;

  // STATUS bits as the register map gives them
  localparam int LOL_BIT         = 1;
  localparam int WRITE_ERROR_BIT = 3;

  logic        clk;
  logic        rst_n;
  logic        early;
  logic        fbclk;
  logic [4:0]  addr;
  logic [7:0]  wdata;
  logic        we;
  logic [7:0]  rdata;
  logic [4:0]  bitb;
  logic [31:1] unitb;
  logic [14:0] seg;
  logic [3:0]  trim;
  logic        cp_en;
  logic        bias_en;
  logic        bias_fast;
  logic [4:0]  ratio;
  logic        lock;
  logic        lol;
  logic        cal_fail;
  logic [2:0]  state;

  real   ln_offset;
  real   band_gain;
  real   fb_phase;
  real   edge_error;
  real   last_fb_rise;
  int    ref_count;
  int    slip;
  bit    fb_stop;
  bit    dither_sign;
  bit    lean_sign;
  bit    reference_stopped;
  bit    pump_open;
  bit    lock_seen;
  bit    search_seen;
  bit    watch_search;
  int    search_faults;
  int    ratio_faults;
  int    checks;
  int    failures;
  string case_name;

  weft_ctrl dut (.*);

  // Read the code and band back from the DAC and bank lines
  function automatic int line_code();
    int         value;
    logic [4:0] binary;
    value  = 0;
    binary = ~bitb;
    for (int i = 1; i <= 31; i++) if (!unitb[i]) value += 32;
    return value + int'(binary);
  endfunction

  function automatic int line_band();
    int value;
    value = 0;
    for (int i = 0; i < 15; i++) if (seg[i]) value++;
    return value;
  endfunction

  // Divided-clock frequency over the reference, as a natural log
  // Each band is 9% slower than the one below it, each code 0.0254% faster, and the divider
  // takes the ratio that the logic drives.
  function automatic real log_ratio();
    return ln_offset - BAND_LN * band_gain * real'(line_band() - 8)
         + LSB_LN * real'(line_code() - 460) - $ln(real'(ratio) / 16.0);
  endfunction

  // Place the lock point at a code in a band
  task automatic set_target(int band, int code, int divide);
    ln_offset = BAND_LN * band_gain * real'(band - 8) - LSB_LN * real'(code - 460) + $ln(real'(divide) / 16.0);
  endtask

  // Reference clock, held low while stopped
  initial clk = 1'b0;
  always #(REF_PERIOD / 2.0) clk = reference_stopped ? 1'b0 : ~clk;

  // Ring and divider phase, stepped between the reference edges
  // The pump removes a share of the last edge's phase error over each cycle, saturating at one
  // cycle as a phase-frequency detector does.
  initial begin
    real rate;
    #(MODEL_STEP / 2.0);
    forever begin
      #(MODEL_STEP);
      rate = $exp(log_ratio());
      if (cp_en && !pump_open) rate -= PUMP_GAIN * (edge_error > 1.0 ? 1.0 : edge_error < -1.0 ? -1.0 : edge_error);
      fb_phase += rate * MODEL_STEP / REF_PERIOD;
      fbclk = !fb_stop && (fb_phase - $floor(fb_phase)) < 0.5;
    end
  end

  // Sample the divided clock at each reference edge, as the retiming flop does
  always @(posedge clk) begin
    ref_count++;
    if (!cp_en) slip = int'($floor(fb_phase - real'(ref_count) + 0.5));
    edge_error = fb_phase - real'(ref_count) - real'(slip);
    early <= dither_sign ? !early : lean_sign ? ref_count % 4 != 0 : fbclk;
  end

  // Watch the ratio, which may change only at a divided-clock edge outside RESET
  always @(posedge fbclk) last_fb_rise = $realtime;

  always @(ratio) begin
    if (rst_n === 1'b1 && state_t'(state) != STATE_RESET && $realtime != last_fb_rise) begin
      if (ratio_faults == 0) $display("ratio changed to %0d at %0.3f ns, away from a divided-clock edge", ratio, $realtime);
      ratio_faults++;
    end
  end

  // Watch the search, which runs with the pump off at the centre code
  always @(negedge clk) begin
    if (watch_search && state_t'(state) == STATE_SEARCH && (cp_en || line_code() != 460)) search_faults++;
    if (lock) lock_seen = 1'b1;
    if (state_t'(state) == STATE_SEARCH) search_seen = 1'b1;
  end

  // Compare and count
  task automatic expect_true(string what, bit condition);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s (state %0d code %0d band %0d ratio %0d)", what, state, line_code(), line_band(), ratio);
    end else begin
      $display("ok   %s", what);
    end
  endtask

  // Write one register
  task automatic write_register(logic [4:0] where, logic [7:0] value);
    @(negedge clk);
    addr  = where;
    wdata = value;
    we    = 1'b1;
    @(negedge clk);
    we    = 1'b0;
  endtask

  // Read one register in the middle of a cycle
  task automatic read_register(logic [4:0] where, output logic [7:0] value);
    @(negedge clk);
    addr = where;
    #0.1 value = rdata;
  endtask

  // Run a number of reference cycles
  task automatic wait_cycles(int count);
    repeat (count) @(posedge clk);
    #0.1;
  endtask

  // Count cycles until a state is reached
  task automatic cycles_to_state(state_t wanted, int limit, output int count);
    count = 0;
    while (state_t'(state) != wanted && count < limit) begin
      @(posedge clk);
      #0.1 count++;
    end
  endtask

  // Reset the logic and the model
  task automatic start_case(string name);
    $display("case %s", name);
    @(negedge clk);
    rst_n      = 1'b0;
    we         = 1'b0;
    addr       = '0;
    wdata      = '0;
    band_gain  = 1.0;
    fb_stop    = 1'b0;
    fb_phase   = 0.3;
    ref_count  = 0;
    slip       = 0;
    edge_error = 0.0;
    lock_seen  = 1'b0;
    search_seen = 1'b0;
    dither_sign = 1'b0;
    lean_sign   = 1'b0;
    pump_open   = 1'b0;
    set_target(8, 460, 16);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
  endtask

  // Start from preset codes with the fast relock
  task automatic preset_start(int band, int code, int divide);
    write_register(ADDR_RATIO, 8'(divide));
    write_register(ADDR_BAND, 8'(band));
    write_register(ADDR_CODE_LO, 8'(code & 255));
    write_register(ADDR_CODE_HI, 8'(code >> 8));
    write_register(ADDR_CONTROL, 8'b0000_0111);
  endtask

  // Target inside the rail margin, then the band retry
  task automatic case_rail_margin();
    int targets[4] = '{975, 990, 45, 30};
    int count;
    foreach (targets[i]) begin
      int expected_band;
      start_case($sformatf("rail margin, target code %0d in band 6", targets[i]));
      set_target(6, targets[i], 16);
      expected_band = targets[i] > 512 ? 5 : 7;
      preset_start(6, targets[i], 16);
      cycles_to_state(STATE_LOCKED, CYCLE_LIMIT, count);
      expect_true($sformatf("code %0d leaves ACQUIRE and locks (%0d cycles)", targets[i], count), lock);
      expect_true($sformatf("code %0d retried to band %0d", targets[i], expected_band), line_band() == expected_band);
      expect_true($sformatf("code %0d locks inside the margin (%0d)", targets[i], line_code()),
                  line_code() >= 64 && line_code() <= 959);
      expect_true("no cal_fail", !cal_fail);
    end
  endtask

  // Target inside the rail margin that the band retry cannot move
  task automatic case_rail_margin_fail();
    int targets[2] = '{975, 30};
    int count;
    foreach (targets[i]) begin
      int target;
      target = targets[i];
      start_case($sformatf("rail margin with bands of equal frequency, target code %0d", target));
      band_gain = 0.0;
      set_target(6, target, 16);
      preset_start(6, target, 16);
      cycles_to_state(STATE_FAIL, CYCLE_LIMIT, count);
      expect_true($sformatf("code %0d ends in FAIL with cal_fail (%0d cycles)", target, count),
                  cal_fail && state_t'(state) == STATE_FAIL);
      expect_true("lock never asserted", !lock_seen);
      expect_true("pump off in FAIL", !cp_en);
    end
  endtask

  // Band search from a cold start
  task automatic case_search();
    int bands[4] = '{5, 11, 0, 15};
    int codes[4] = '{560, 330, 420, 500};
    int count;
    logic [7:0] value;
    foreach (bands[i]) begin
      start_case($sformatf("search, lock point at code %0d in band %0d", codes[i], bands[i]));
      set_target(bands[i], codes[i], 16);
      watch_search  = 1'b1;
      search_faults = 0;
      write_register(ADDR_CONTROL, 8'b0000_0001);
      cycles_to_state(STATE_TRIM, 2000, count);
      expect_true($sformatf("search picks band %0d (%0d)", bands[i], line_band()), line_band() == bands[i]);
      expect_true($sformatf("search ends within 32 + 5 x 72 cycles of enable (%0d)", count), count <= 32 + 5 * 72 + 4);
      expect_true($sformatf("pump off and code 460 throughout the search (%0d faults)", search_faults), search_faults == 0);
      cycles_to_state(STATE_LOCKED, CYCLE_LIMIT, count);
      expect_true("search then locks", lock);
      read_register(ADDR_BAND, value);
      expect_true("BAND reads the band in use", int'(value) == bands[i]);
      watch_search = 1'b0;
    end
  endtask

  // No band brings the count within range
  task automatic case_search_fail();
    real offsets[2] = '{0.4, -0.4};
    int count;
    foreach (offsets[i]) begin
      real offset;
      offset = offsets[i];
      start_case($sformatf("search with the ring %0.1f in ln f beyond the bands", offset));
      set_target(i == 0 ? 15 : 0, 460, 16);
      ln_offset += offset;
      write_register(ADDR_CONTROL, 8'b0000_0001);
      cycles_to_state(STATE_FAIL, 2000, count);
      expect_true($sformatf("cal_fail from the search (%0d cycles)", count), cal_fail && state_t'(state) == STATE_FAIL);
      expect_true($sformatf("search ends at band %0d", i == 0 ? 15 : 0), line_band() == (i == 0 ? 15 : 0));
      wait_cycles(500);
      expect_true("lock never asserted", !lock_seen && !cp_en);
    end
  endtask

  // Ratio writes held and handed to the divider
  task automatic case_ratio_handover();
    int count;
    logic [7:0] value;
    start_case("ratio write in RESET");
    fb_stop = 1'b1;
    write_register(ADDR_RATIO, 8'd13);
    wait_cycles(2);
    expect_true("ratio follows the register in RESET without a divided clock", ratio == 5'd13);
    fb_stop = 1'b0;

    start_case("ratio write in ACQUIRE");
    set_target(7, 500, 16);
    ratio_faults = 0;
    preset_start(7, 500, 16);
    cycles_to_state(STATE_ACQUIRE, 40, count);
    wait_cycles(5);
    write_register(ADDR_RATIO, 8'd20);
    cycles_to_state(STATE_SEARCH, 4, count);
    expect_true("a ratio write in ACQUIRE enters SEARCH", state_t'(state) == STATE_SEARCH);
    wait_cycles(30);
    expect_true("the divider takes ratio 20", ratio == 5'd20);
    read_register(ADDR_RATIO, value);
    expect_true("RATIO reads 20", value == 8'd20);
    cycles_to_state(STATE_LOCKED, CYCLE_LIMIT, count);
    expect_true("locks at ratio 20", lock && ratio == 5'd20);
    wait_cycles(200);
    expect_true("holds lock at ratio 20", lock && !lol);

    start_case("ratio writes in SEARCH and TRIM");
    set_target(7, 500, 16);
    write_register(ADDR_CONTROL, 8'b0000_0001);
    cycles_to_state(STATE_SEARCH, 100, count);
    wait_cycles(100);
    write_register(ADDR_RATIO, 8'd24);
    cycles_to_state(STATE_TRIM, 2000, count);
    write_register(ADDR_RATIO, 8'd13);
    cycles_to_state(STATE_SEARCH, 4, count);
    expect_true("a ratio write in TRIM or ACQUIRE enters SEARCH", state_t'(state) == STATE_SEARCH);
    cycles_to_state(STATE_LOCKED, CYCLE_LIMIT, count);
    expect_true("locks at the last ratio written, 13", lock && ratio == 5'd13);
    expect_true($sformatf("ratio changed only at divided-clock edges (%0d faults)", ratio_faults), ratio_faults == 0);
  endtask

  // lol stays set through a ratio write
  task automatic case_lol_sticky();
    int count;
    logic [7:0] value;
    start_case("lol through a ratio write");
    set_target(7, 500, 16);
    preset_start(7, 500, 16);
    cycles_to_state(STATE_LOCKED, CYCLE_LIMIT, count);
    expect_true("preset start locks", lock);
    fb_stop = 1'b1;
    count   = 0;
    while (!lol && count < 200) begin
      @(posedge clk);
      #0.1 count++;
    end
    fb_stop = 1'b0;
    expect_true($sformatf("stopped divided clock sets lol (%0d cycles)", count), lol);
    cycles_to_state(STATE_LOCKED, CYCLE_LIMIT, count);
    expect_true("relocks after the search", lock);
    write_register(ADDR_RATIO, 8'd16);
    wait_cycles(3);
    expect_true("lol still set after a ratio write in LOCKED", lol);
    cycles_to_state(STATE_LOCKED, CYCLE_LIMIT, count);
    read_register(ADDR_STATUS, value);
    expect_true("STATUS shows lol after the relock", value[LOL_BIT]);
    write_register(ADDR_STATUS, 8'h02);
    wait_cycles(1);
    expect_true("lol cleared by writing one", !lol);
  endtask

  // The band retry once in each acquisition
  task automatic case_retry_each_acquisition();
    int count;
    int band;
    start_case("band retry in two acquisitions");
    set_target(6, 975, 16);
    preset_start(6, 975, 16);
    cycles_to_state(STATE_LOCKED, CYCLE_LIMIT, count);
    expect_true("first acquisition retries to band 5 and locks", lock && line_band() == 5);
    write_register(ADDR_RATIO, 8'd16);
    cycles_to_state(STATE_TRIM, 2000, count);
    band = line_band();
    set_target(band, 990, 16);
    cycles_to_state(STATE_LOCKED, CYCLE_LIMIT, count);
    expect_true($sformatf("second acquisition retries to band %0d and locks", band - 1),
                lock && line_band() == band - 1 && !cal_fail);
  endtask

  // The code is committed on its upper byte
  task automatic case_code_commit();
    int lowest;
    int highest;
    start_case("code written in two bytes under override");
    write_register(ADDR_CONTROL, 8'b0001_0000);
    write_register(ADDR_CODE_LO, 8'hFF);
    write_register(ADDR_CODE_HI, 8'h00);
    wait_cycles(3);
    expect_true("code 0x0FF in force", line_code() == 255);
    lowest  = 1023;
    highest = 0;
    fork
      begin
        write_register(ADDR_CODE_LO, 8'h00);
        wait_cycles(3);
        write_register(ADDR_CODE_HI, 8'h01);
        wait_cycles(3);
      end
      repeat (12) begin
        @(negedge clk);
        if (line_code() < lowest) lowest = line_code();
        if (line_code() > highest) highest = line_code();
      end
    join
    expect_true($sformatf("code passes only through 0x0FF and 0x100 (%0d to %0d)", lowest, highest),
                lowest == 255 && highest == 256);
    expect_true("code 0x100 in force", line_code() == 256);
  endtask

  // Trim follows the table entry of the band in use
  task automatic case_trim_follows();
    int count;
    start_case("trim follows trim[band]");
    set_target(6, 500, 16);
    preset_start(6, 500, 16);
    cycles_to_state(STATE_LOCKED, CYCLE_LIMIT, count);
    expect_true("trim is trim[6] at reset", trim == TRIM_RESET[27:24]);
    write_register(5'h16, 8'd13);
    wait_cycles(1);
    expect_true("trim follows a table write", trim == 4'd13);
    write_register(5'h17, 8'd2);
    write_register(ADDR_BAND, 8'd7);
    write_register(ADDR_CONTROL, 8'b0000_1001);
    wait_cycles(1);
    expect_true("trim follows a band move", line_band() == 7 && trim == 4'd2);
  endtask

  // Out-of-range writes are refused
  task automatic case_write_refused();
    int count;
    logic [7:0] value;
    logic [4:0] where[9] = '{ADDR_BAND, ADDR_RATIO, ADDR_RATIO, ADDR_RATIO, ADDR_STEP, 5'h13, ADDR_CODE_HI,
                            ADDR_CONTROL, 5'h09};
    logic [7:0] data[9]  = '{8'h10, 8'd12, 8'd25, 8'h30, 8'd4, 8'd16, 8'd4, 8'h21, 8'h01};
    start_case("out-of-range writes");
    set_target(6, 500, 16);
    preset_start(6, 500, 16);
    cycles_to_state(STATE_LOCKED, CYCLE_LIMIT, count);
    expect_true("preset start locks", lock);
    foreach (where[i]) begin
      write_register(where[i], data[i]);
      read_register(ADDR_STATUS, value);
      expect_true($sformatf("write of 0x%02h to 0x%02h sets write_error and keeps LOCKED", data[i], where[i]),
                  value[WRITE_ERROR_BIT] && state_t'(state) == STATE_LOCKED);
      write_register(ADDR_STATUS, 8'h08);
      read_register(ADDR_STATUS, value);
      expect_true("write_error cleared by writing one", !value[WRITE_ERROR_BIT]);
    end
    read_register(ADDR_RATIO, value);
    expect_true("RATIO still 16", value == 8'd16 && ratio == 5'd16);
    read_register(ADDR_STEP, value);
    expect_true("STEP still 2", value == 8'd2);
    read_register(5'h13, value);
    expect_true("TRIM3 still at reset", value == 8'(TRIM_RESET[15:12]));
    write_register(ADDR_CONTROL, 8'b0000_1001);
    wait_cycles(2);
    expect_true("BAND still 6 under override", line_band() == 6);
    write_register(ADDR_BAND, 8'd16);
    write_register(ADDR_CONTROL, 8'b0000_0000);
    read_register(ADDR_STATUS, value);
    expect_true("clearing enable clears write_error", !value[WRITE_ERROR_BIT]);
  endtask

  // A balanced window at a wrong frequency
  // The sign alternates whatever the divided clock does, as it would at a harmonic, and the
  // pump is cut off from the ring, which runs 6% fast, so every window balances while the count
  // reads about 68.
  task automatic case_false_lock();
    int count;
    start_case("balanced signs with the divided clock 6% fast");
    set_target(8, 460, 16);
    ln_offset += 0.06;
    dither_sign = 1'b1;
    pump_open   = 1'b1;
    preset_start(8, 460, 16);
    for (int i = 0; i < 3000 && !search_seen; i++) wait_cycles(1);
    expect_true("search restarted after the preset entry", search_seen);
    expect_true("lock not raised before it", !lock_seen);
    dither_sign = 1'b0;
    pump_open   = 1'b0;
    ln_offset -= 0.06;
    cycles_to_state(STATE_LOCKED, CYCLE_LIMIT, count);
    expect_true("locks once the sign follows the divided clock", lock);
  endtask

  // Band and code writes during the search are refused
  task automatic case_search_writes();
    logic [4:0] where[3] = '{ADDR_BAND, ADDR_CODE_LO, ADDR_CODE_HI};
    logic [7:0] data[3]  = '{8'd5, 8'h20, 8'h01};
    int count;
    logic [7:0] value;
    start_case("band and code writes during the search");
    set_target(11, 330, 16);
    write_register(ADDR_CONTROL, 8'b0000_0001);
    cycles_to_state(STATE_SEARCH, 100, count);
    foreach (where[i]) begin
      write_register(where[i], data[i]);
      read_register(ADDR_STATUS, value);
      expect_true($sformatf("write of 0x%02h to 0x%02h in SEARCH sets write_error", data[i], where[i]),
                  value[WRITE_ERROR_BIT] && state_t'(state) == STATE_SEARCH);
      write_register(ADDR_STATUS, 8'h08);
    end
    cycles_to_state(STATE_TRIM, 2000, count);
    expect_true($sformatf("search still picks band 11 (%0d)", line_band()), line_band() == 11);
    cycles_to_state(STATE_LOCKED, CYCLE_LIMIT, count);
    expect_true("search then locks", lock);
    write_register(ADDR_CONTROL, 8'b0000_0000);
    wait_cycles(2);
    write_register(ADDR_BAND, 8'd5);
    read_register(ADDR_STATUS, value);
    expect_true("a band write in RESET is taken", !value[WRITE_ERROR_BIT]);
  endtask

  // preset is cleared at its ACQUIRE entry
  task automatic case_preset_cleared();
    int count;
    logic [7:0] value;
    start_case("preset cleared at entry");
    set_target(6, 500, 16);
    preset_start(6, 500, 16);
    cycles_to_state(STATE_LOCKED, CYCLE_LIMIT, count);
    read_register(ADDR_CONTROL, value);
    expect_true("CONTROL reads preset 0 after the entry", value == 8'b0000_0101);
    write_register(ADDR_RATIO, 8'd20);
    cycles_to_state(STATE_SEARCH, 4, count);
    expect_true("a later ratio write enters SEARCH", state_t'(state) == STATE_SEARCH);
  endtask

  // Loss of lock from one-sided windows, the rail margin and the count
  // At the 1/8 LSB step lock is left after four one-sided windows, the time that the step
  // takes to slew 32 LSB, about 0.8% here.
  task automatic case_lock_loss();
    int count;
    int run;
    int longest;
    logic last;
    start_case("loss of lock");
    set_target(6, 500, 16);
    write_register(ADDR_STEP, 8'd0);
    preset_start(6, 500, 16);
    cycles_to_state(STATE_LOCKED, CYCLE_LIMIT, count);
    expect_true("preset start locks", lock);

    ln_offset += 0.005;
    run     = 0;
    longest = 0;
    last    = early;
    repeat (400) begin
      @(posedge clk);
      run = early == last ? run + 1 : 1;
      last = early;
      if (run > longest) longest = run;
    end
    expect_true($sformatf("a 0.5%% step is tracked in lock through %0d equal signs", longest), lock && !lol && longest >= 100);

    ln_offset += 0.04;
    cycles_to_state(STATE_SEARCH, 6 * WINDOW_CYCLES, count);
    expect_true($sformatf("a further 4%% step leaves lock by one-sided windows (%0d cycles)", count),
                lol && !lock && count >= 4 * WINDOW_CYCLES - 64);

    // Move a lock point at code 80 down by about 20 LSB, across the margin at 64
    start_case("loss of lock at the rail margin");
    set_target(6, 80, 16);
    write_register(ADDR_STEP, 8'd0);
    preset_start(6, 80, 16);
    cycles_to_state(STATE_LOCKED, CYCLE_LIMIT, count);
    expect_true("preset start locks", lock);
    ln_offset += 0.005;
    cycles_to_state(STATE_SEARCH, 4 * WINDOW_CYCLES, count);
    expect_true($sformatf("the code below the margin leaves lock before four windows (%0d cycles)", count),
                lol && !lock && count < 4 * WINDOW_CYCLES);

    // Step the ring 10% fast, which the pump holds within half a cycle, past the reach of the code
    start_case("loss of lock beyond the code's reach");
    set_target(6, 200, 16);
    write_register(ADDR_STEP, 8'd0);
    preset_start(6, 200, 16);
    cycles_to_state(STATE_LOCKED, CYCLE_LIMIT, count);
    expect_true("preset start locks", lock);
    ln_offset += 0.1;
    cycles_to_state(STATE_SEARCH, CYCLE_LIMIT, count);
    expect_true($sformatf("a 10%% step leaves lock (%0d cycles)", count), lol && !lock);

    start_case("loss of lock by the count");
    set_target(6, 500, 16);
    preset_start(6, 500, 16);
    cycles_to_state(STATE_LOCKED, CYCLE_LIMIT, count);
    expect_true("preset start locks", lock);
    ln_offset += 0.4;
    cycles_to_state(STATE_SEARCH, 200, count);
    expect_true($sformatf("a 40%% step leaves lock by the count within two windows (%0d cycles)", count), lol && !lock);
  endtask

  // A stopped reference takes lock low and sets lol from the divided clock alone
  task automatic case_reference_watchdog();
    int count;
    int edges;
    bit early_act;
    bit relocked_clean;
    start_case("reference watchdog");
    set_target(6, 500, 16);
    preset_start(6, 500, 16);
    cycles_to_state(STATE_LOCKED, CYCLE_LIMIT, count);
    expect_true("preset start locks", lock);

    @(negedge clk);
    reference_stopped = 1'b1;
    edges     = 0;
    early_act = 1'b0;
    while (edges < 40 && !(lol && !lock)) begin
      @(posedge fbclk);
      edges++;
      #0.1 if (edges < 8 && (lol || !lock)) early_act = 1'b1;
    end
    expect_true($sformatf("lock low and lol high at divided edge %0d of the stop, from 8 to 12", edges),
                !lock && lol && edges >= 8 && edges <= 12 && !early_act);
    repeat (200) @(posedge fbclk);
    expect_true("lock stays low and lol high through 200 more divided edges", !lock && lol);

    // Let the reference run again and watch lock in every cycle until the relock
    reference_stopped = 1'b0;
    relocked_clean = 1'b1;
    count = 0;
    while (state_t'(state) != STATE_SEARCH && count < 20) begin
      @(posedge clk);
      #0.1 count++;
      if (lock) relocked_clean = 1'b0;
    end
    expect_true($sformatf("lock stays low after the return until SEARCH (%0d cycles)", count),
                relocked_clean && state_t'(state) == STATE_SEARCH);
    cycles_to_state(STATE_LOCKED, CYCLE_LIMIT, count);
    expect_true("relocks after the return", lock && lol);
  endtask

  // A ratio write in a preset BIAS drops the preset
  task automatic case_preset_ratio_write();
    int count;
    logic [7:0] value;
    start_case("ratio write in a preset BIAS");
    set_target(6, 500, 20);
    write_register(ADDR_BAND, 8'd6);
    write_register(ADDR_CODE_LO, 8'(500 & 255));
    write_register(ADDR_CODE_HI, 8'(500 >> 8));
    write_register(ADDR_CONTROL, 8'b0000_0011);
    wait_cycles(5);
    expect_true("BIAS five cycles after enable", state_t'(state) == STATE_BIAS);
    write_register(ADDR_RATIO, 8'd20);
    read_register(ADDR_STATUS, value);
    expect_true("the ratio write sets no write_error", !value[WRITE_ERROR_BIT]);
    read_register(ADDR_CONTROL, value);
    expect_true("CONTROL reads preset 0 after the write", value == 8'b0000_0001);
    while (state_t'(state) == STATE_BIAS) wait_cycles(1);
    expect_true("BIAS goes to SEARCH", state_t'(state) == STATE_SEARCH);
    cycles_to_state(STATE_LOCKED, CYCLE_LIMIT, count);
    expect_true("locks at the new ratio", lock);
  endtask

  // The acquisition limit, first to SEARCH and then to FAIL
  // Three early signs in four keep every window unbalanced, and the 1/32 LSB step drifts only
  // about 16 LSB over the limit, so only the limit ends the acquisition.
  task automatic case_acquire_limit();
    int count;
    start_case("acquisition limit");
    lean_sign = 1'b1;
    write_register(ADDR_BAND, 8'd8);
    write_register(ADDR_CONTROL, 8'b0000_1001);
    cycles_to_state(STATE_ACQUIRE, 500, count);
    cycles_to_state(STATE_SEARCH, 2000, count);
    expect_true($sformatf("the first acquisition ends in SEARCH after %0d cycles", count),
                state_t'(state) == STATE_SEARCH && count == int'(ACQUIRE_LIMIT) && !cal_fail);
    cycles_to_state(STATE_ACQUIRE, 500, count);
    cycles_to_state(STATE_FAIL, 2000, count);
    expect_true($sformatf("the second ends in FAIL with cal_fail after %0d cycles", count),
                state_t'(state) == STATE_FAIL && count == int'(ACQUIRE_LIMIT) && cal_fail);
    expect_true("lock never raised", !lock_seen);
  endtask

  initial begin
    checks        = 0;
    failures      = 0;
    ratio_faults  = 0;
    search_faults = 0;
    watch_search  = 1'b0;
    last_fb_rise  = -1.0;
    early         = 1'b0;
    fbclk         = 1'b0;
    reference_stopped = 1'b0;
    lean_sign     = 1'b0;
    band_gain     = 1.0;
    fb_phase      = 0.0;
    edge_error    = 0.0;
    ln_offset     = 0.0;

    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "weft_repairs_tb: give +case=NAME");
    if (case_name == "rail_margin") case_rail_margin();
    else if (case_name == "rail_margin_fail") case_rail_margin_fail();
    else if (case_name == "search") case_search();
    else if (case_name == "search_fail") case_search_fail();
    else if (case_name == "ratio_handover") case_ratio_handover();
    else if (case_name == "lol_sticky") case_lol_sticky();
    else if (case_name == "retry_each_acquisition") case_retry_each_acquisition();
    else if (case_name == "code_commit") case_code_commit();
    else if (case_name == "trim_follows") case_trim_follows();
    else if (case_name == "write_refused") case_write_refused();
    else if (case_name == "preset_cleared") case_preset_cleared();
    else if (case_name == "search_writes") case_search_writes();
    else if (case_name == "false_lock") case_false_lock();
    else if (case_name == "lock_loss") case_lock_loss();
    else if (case_name == "reference_watchdog") case_reference_watchdog();
    else if (case_name == "preset_ratio_write") case_preset_ratio_write();
    else if (case_name == "acquire_limit") case_acquire_limit();
    else $fatal(1, "weft_repairs_tb: unknown case %s", case_name);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
