// DAC line decode

module weft_dac_decode
  import weft_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [9:0]  code_next,
  output logic [4:0]  bitb,
  output logic [31:1] unitb
);

  // Register the lines of the code that the accumulator takes on the same edge
  // Decoding the accumulator's next code keeps the lines in step with the code, so the
  // flops add no cycle to the loop.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) {unitb, bitb} <= dac_lines(CENTRE_CODE);
    else        {unitb, bitb} <= dac_lines(code_next);
  end

endmodule
