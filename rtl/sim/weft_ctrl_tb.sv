// weft_ctrl sequencer testbench

`timescale 1ns/1ps

module weft_ctrl_tb;
  import weft_pkg::*;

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
  logic [9:0]  code;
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

  logic        divided_on;
  real         phase;
  real         target_code;
  int          checks;
  int          failures;
  int          line_errors;

  weft_ctrl dut (.*);

  assign code = dut.code;

  // Reference, and a divided clock that can be stopped
  initial clk = 1'b0;
  always #1.6 clk = ~clk;

  always @(posedge clk) #0.3 fbclk = divided_on;
  always @(negedge clk) #0.3 fbclk = 1'b0;

  // Phase model: the pump removes 30% of the phase error each cycle, and
  // every LSB of code away from the target drifts it by 0.04 units.
  always @(posedge clk) begin
    #0.5;
    if (cp_en) phase = phase * 0.7 + 0.04 * (real'(code) - target_code);
    early = phase > 0.0;
  end

  // Compare the DAC lines with the code in the middle of each cycle
  always @(negedge clk) begin
    if (rst_n && {unitb, bitb} !== dac_lines(code)) begin
      if (line_errors == 0) $display("DAC lines %b at code %0d", {unitb, bitb}, code);
      line_errors++;
    end
  end

  // Compare and count
  task automatic expect_true(string what, bit condition);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s (state %0d code %0d)", what, state, code);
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

  // Reset and write the band, code and trim
  task automatic start_case(string name, real target, int band, int start_code, int band_trim);
    $display("case %s", name);
    @(negedge clk);
    rst_n       = 1'b0;
    target_code = target;
    phase       = 0.5;
    divided_on  = 1'b1;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    write_register(ADDR_BAND, 8'(band));
    write_register(ADDR_CODE_LO, 8'(start_code & 255));
    write_register(ADDR_CODE_HI, 8'(start_code >> 8));
    write_register(5'h10 | 5'(band), 8'(band_trim));
  endtask

  // Count cycles until a state is reached
  task automatic cycles_to_state(state_t wanted, int limit, output int count);
    count = 0;
    while (state_t'(state) != wanted && count < limit) begin
      @(posedge clk);
      #0.1 count++;
    end
  endtask

  initial begin
    int count;
    bit lock_seen;
    bit lol_seen;

    checks      = 0;
    line_errors = 0;
    failures = 0;
    addr     = '0;
    wdata    = '0;
    we       = 1'b0;
    early    = 1'b0;

    // Fast relock from stored codes
    start_case("preset with relock", 530.3, 5, 527, 11);
    write_register(ADDR_CONTROL, 8'b0000_0111);
    cycles_to_state(STATE_ACQUIRE, 40, count);
    expect_true("ACQUIRE within two cycles of enable", count <= 2);
    expect_true("pump on and band, trim loaded", cp_en && trim == 4'd11 && seg == 15'b000_0000_0001_1111);
    expect_true("preset entry starts at the fine step", dut.mode == STEP_FINE);
    cycles_to_state(STATE_LOCKED, 600, count);
    expect_true("lock within 600 cycles", lock);
    expect_true("code within 2 LSB of the target", code >= 528 && code <= 532);
    lol_seen = 1'b0;
    repeat (300) begin
      @(posedge clk);
      #0.1 lol_seen |= lol || !lock;
    end
    expect_true("lock held for 300 cycles", !lol_seen);

    // Loss of lock when the divided clock stops
    divided_on = 1'b0;
    cycles_to_state(STATE_SEARCH, 140, count);
    expect_true("divided clock loss drops lock, sets lol and searches", lol && !lock && count < 140);
    write_register(ADDR_STATUS, 8'h02);
    @(negedge clk);
    expect_true("lol cleared by writing one", !lol);

    // Preset without relock waits out BIAS
    start_case("preset without relock", 530.3, 5, 527, 11);
    write_register(ADDR_CONTROL, 8'b0000_0011);
    cycles_to_state(STATE_ACQUIRE, 60, count);
    expect_true($sformatf("BIAS wait of 32 cycles (%0d)", count), count >= 32 && count <= 34);

    // Normal start through SEARCH and TRIM
    // The divided clock here gives 64 edges in every window, so the search ends on a tie between
    // bands 1 and 0 and keeps the slower band 1.
    start_case("normal start", 470.0, 9, 300, 3);
    write_register(5'h11, 8'd3);
    write_register(ADDR_CONTROL, 8'b0000_0001);
    cycles_to_state(STATE_TRIM, 500, count);
    expect_true("SEARCH then TRIM", state_t'(state) == STATE_TRIM);
    expect_true("search keeps band 1 on a tie", seg == 15'b000_0000_0000_0001);
    @(posedge clk);
    #0.1 expect_true("TRIM loads trim[band]", trim == 4'd3 && state_t'(state) == STATE_ACQUIRE);
    cycles_to_state(STATE_LOCKED, 600, count);
    expect_true("normal start locks near the target", lock && code >= 468 && code <= 472);

    // A target beyond the top rail must fail without lock
    start_case("unreachable target", 1100.0, 4, 900, 7);
    write_register(ADDR_CONTROL, 8'b0000_0001);
    lock_seen = 1'b0;
    count = 0;
    while (!cal_fail && count < 1000) begin
      @(posedge clk);
      #0.1 lock_seen |= lock;
      count++;
    end
    expect_true("cal_fail raised", cal_fail && state_t'(state) == STATE_FAIL);
    expect_true("band retried one step faster", seg == 15'b000_0000_0000_0000);
    expect_true("lock never asserted", !lock_seen);
    expect_true($sformatf("DAC lines decode the code on every cycle (%0d errors)", line_errors),
                line_errors == 0);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
