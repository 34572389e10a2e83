// weft_ctrl reset testbench

`timescale 1ns/1ps

module weft_reset_tb;
  import weft_pkg::*;

  localparam int OUTPUT_BITS = 8 + 5 + 31 + 15 + 4 + 1 + 1 + 5 + 1 + 1 + 1 + 3;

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

  logic [15:0] lfsr;
  logic        checking;
  int          checked_outputs;
  int          unknown_outputs;
  int          cycle;

  weft_ctrl dut (.*);

  // Reference at 312.5 MHz, divided clock offset from it
  initial clk = 1'b0;
  always #1.6 clk = ~clk;

  initial fbclk = 1'b0;
  always #1.55 fbclk = ~fbclk;

  // Pseudo-random early/late sign and read address from a fixed seed
  always @(posedge clk) begin
    lfsr  <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    early <= lfsr[0];
    if (!we) addr <= lfsr[8:4];
  end

  // Check every output bit in the middle of each cycle
  always @(negedge clk) begin
    if (checking) begin
      logic [OUTPUT_BITS-1:0] outputs;
      outputs = {rdata, bitb, unitb, seg, trim, cp_en, bias_en, bias_fast, ratio, lock, lol, cal_fail, state};
      for (int i = 0; i < OUTPUT_BITS; i++) begin
        checked_outputs++;
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
      end
      if (^outputs === 1'bx) $display("cycle %0d: unknown output bits %b", cycle, outputs);
      cycle++;
    end
  end

  // Write one register
  task automatic write_register(logic [4:0] where, logic [7:0] value);
    @(negedge clk);
    addr  = where;
    wdata = value;
    we    = 1'b1;
    @(negedge clk);
    we    = 1'b0;
  endtask

  // Run a number of reference cycles
  task automatic wait_cycles(int count);
    repeat (count) @(posedge clk);
  endtask

  initial begin
    checking        = 1'b0;
    checked_outputs = 0;
    unknown_outputs = 0;
    cycle           = 0;
    we              = 1'b0;
    wdata           = '0;
    lfsr            = 16'hACE1;
    rst_n           = 1'b1;

    // Assert reset from an unknown start
    #5;
    rst_n = 1'b0;
    #0.1 checking = 1'b1;
    wait_cycles(3);
    #0.5 rst_n = 1'b1;
    $display("reset released at %0.1f ns", $realtime);

    // Preset start with the fast relock path
    write_register(ADDR_BAND, 8'd6);
    write_register(ADDR_CODE_LO, 8'd44);
    write_register(ADDR_CODE_HI, 8'd2);
    write_register(5'h16, 8'd11);
    write_register(ADDR_CONTROL, 8'b0000_0111);
    wait_cycles(120);
    $display("preset run ends in state %0d", state);

    // Normal start through BIAS, the band search and TRIM
    write_register(ADDR_CONTROL, 8'b0000_0000);
    write_register(ADDR_STEP, 8'd3);
    write_register(ADDR_CONTROL, 8'b0000_0001);
    wait_cycles(500);
    $display("normal run ends in state %0d", state);

    // Overrides, a refused write and a ratio write
    write_register(ADDR_CONTROL, 8'b0001_1001);
    wait_cycles(10);
    write_register(ADDR_BAND, 8'h10);
    write_register(ADDR_RATIO, 8'd24);
    write_register(ADDR_STATUS, 8'h0A);
    wait_cycles(30);

    checking = 1'b0;
    $display("checked_outputs = %0d", checked_outputs);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
