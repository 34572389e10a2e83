// DAC line decode testbench

`timescale 1ns/1ps

module weft_dac_decode_tb;
  import weft_pkg::*;

  logic        clk;
  logic        rst_n;
  logic [9:0]  code_next;
  logic [4:0]  bitb;
  logic [31:1] unitb;

  int          checked_codes;
  int          errors;

  weft_dac_decode dut (.*);

  initial clk = 1'b0;
  always #1.6 clk = ~clk;

  // Expected lines, one unary cell at a time
  function automatic logic [35:0] expected(int code);
    logic [35:0] lines;
    for (int bit_index = 0; bit_index < 5; bit_index++) lines[bit_index] = !((code >> bit_index) & 1);
    for (int unary = 1; unary <= 31; unary++) lines[4 + unary] = (code >> 5) < unary;
    return lines;
  endfunction

  // Compare the lines with a value
  task automatic compare(string what, logic [35:0] want);
    if ({unitb, bitb} !== want) begin
      errors++;
      $display("mismatch %s: lines %b, expected %b", what, {unitb, bitb}, want);
    end
  endtask

  // Clock one code through the flops
  task automatic apply(int code);
    @(negedge clk);
    code_next = 10'(code);
    @(posedge clk);
    #0.1;
  endtask

  initial begin
    checked_codes = 0;
    errors        = 0;
    code_next     = '0;

    // Hold reset and check the lines of the reset code
    rst_n = 1'b0;
    #5 compare("reset", expected(int'(CENTRE_CODE)));
    @(negedge clk) rst_n = 1'b1;

    // Walk every code, up and then down
    for (int code = 0; code < 1024; code++) begin
      apply(code);
      compare($sformatf("code %0d", code), expected(code));
      checked_codes++;
    end
    for (int code = 1023; code >= 0; code--) begin
      apply(code);
      compare($sformatf("code %0d down", code), expected(code));
      checked_codes++;
    end

    // Check both ends and the unary boundaries by their written lines
    apply(0);
    compare("code 0 written", {31'h7fff_ffff, 5'b11111});
    apply(31);
    compare("code 31 written", {31'h7fff_ffff, 5'b00000});
    apply(32);
    compare("code 32 written", {31'h7fff_fffe, 5'b11111});
    apply(511);
    compare("code 511 written", {31'h7fff_8000, 5'b00000});
    apply(512);
    compare("code 512 written", {31'h7fff_0000, 5'b11111});
    apply(1023);
    compare("code 1023 written", {31'h0000_0000, 5'b00000});

    $display("checked_codes = %0d", checked_codes);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
