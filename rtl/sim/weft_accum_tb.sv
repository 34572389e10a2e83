// accumulator unit testbench

`timescale 1ns/1ps

module weft_accum_tb;
  import weft_pkg::*;

  logic       clk;
  logic       rst_n;
  logic       load;
  logic [9:0] load_code;
  logic       run;
  logic       early;
  step_mode_t mode;
  logic [1:0] fine_select;
  logic [9:0] code;
  logic [9:0] code_next;
  logic       railed;

  int checks;
  int failures;

  weft_accum dut (.*);

  // Run one reference cycle
  task automatic tick();
    #1 clk = 1'b1;
    #1 clk = 1'b0;
  endtask

  // Compare and count
  task automatic expect_equal(string what, int actual, int wanted);
    checks++;
    if (actual != wanted) begin
      failures++;
      $display("FAIL %s: got %0d, expected %0d", what, actual, wanted);
    end else begin
      $display("ok   %s = %0d", what, actual);
    end
  endtask

  // Load a code with the fraction at one half
  task automatic load_at(int value);
    load      = 1'b1;
    load_code = 10'(value);
    run       = 1'b0;
    tick();
    load      = 1'b0;
  endtask

  // Step the same way a number of times
  task automatic step_times(step_mode_t step_mode, logic direction, int count);
    mode  = step_mode;
    early = direction;
    run   = 1'b1;
    repeat (count) tick();
    run   = 1'b0;
  endtask

  // Count the steps until the code leaves its value
  task automatic steps_to_leave(string what, logic direction, int wanted);
    int start;
    int count;

    start = code;
    count = 0;
    mode  = STEP_FINE;
    early = direction;
    run   = 1'b1;
    while (code == start && count < 200) begin
      tick();
      count++;
    end
    run = 1'b0;
    expect_equal(what, count, wanted);
  endtask

  initial begin
    clk         = 1'b0;
    rst_n       = 1'b0;
    load        = 1'b0;
    load_code   = '0;
    run         = 1'b0;
    early       = 1'b0;
    mode        = STEP_COARSE;
    fine_select = 2'd2;
    checks      = 0;
    failures    = 0;

    // Reset value
    #1 expect_equal("reset code", code, int'(CENTRE_CODE));
    rst_n = 1'b1;

    // Hold without run
    tick();
    expect_equal("held code", code, int'(CENTRE_CODE));

    // Coarse and medium steps in both directions
    load_at(500);
    expect_equal("loaded code", code, 500);
    step_times(STEP_COARSE, 1'b1, 3);
    expect_equal("three coarse steps down", code, 476);
    step_times(STEP_COARSE, 1'b0, 5);
    expect_equal("five coarse steps up", code, 516);
    step_times(STEP_MEDIUM, 1'b1, 7);
    expect_equal("seven medium steps down", code, 509);
    step_times(STEP_MEDIUM, 1'b0, 2);
    expect_equal("two medium steps up", code, 511);

    // Fine steps from half an LSB, down then up, for each setting
    for (int select = 0; select < 4; select++) begin
      fine_select = 2'(select);
      load_at(500);
      steps_to_leave($sformatf("fine 1/%0d steps down to 499", 8 << select), 1'b1, (4 << select) + 1);
      expect_equal($sformatf("fine 1/%0d code below", 8 << select), code, 499);
      load_at(500);
      steps_to_leave($sformatf("fine 1/%0d steps up to 501", 8 << select), 1'b0, 4 << select);
      expect_equal($sformatf("fine 1/%0d code above", 8 << select), code, 501);
    end

    // Saturate at the top rail
    fine_select = 2'd2;
    load_at(1020);
    step_times(STEP_COARSE, 1'b0, 1);
    expect_equal("top rail code", code, 1023);
    expect_equal("top rail flag", railed, 1);
    step_times(STEP_FINE, 1'b0, 1);
    expect_equal("top rail held", code, 1023);
    expect_equal("top rail flag held", railed, 1);
    step_times(STEP_FINE, 1'b1, 1);
    expect_equal("top rail left", code, 1023);
    expect_equal("top rail flag cleared", railed, 0);
    step_times(STEP_MEDIUM, 1'b1, 1);
    expect_equal("one below top rail", code, 1022);

    // Saturate at the bottom rail
    load_at(3);
    step_times(STEP_COARSE, 1'b1, 1);
    expect_equal("bottom rail code", code, 0);
    expect_equal("bottom rail flag", railed, 1);
    step_times(STEP_FINE, 1'b0, 1);
    expect_equal("bottom rail left", code, 0);
    expect_equal("bottom rail flag cleared", railed, 0);
    step_times(STEP_FINE, 1'b0, 31);
    expect_equal("one above bottom rail", code, 1);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
