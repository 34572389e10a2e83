// integral accumulator

module weft_accum
  import weft_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [9:0] load_code,
  input  logic       run,
  input  logic       early,
  input  step_mode_t mode,
  input  logic [1:0] fine_select,
  output logic [9:0] code,
  output logic [9:0] code_next,
  output logic       railed
);

  // Ten integer bits, five fraction bits and one guard bit below them.
  // Only the 1/64 LSB fine step reaches the guard bit.
  localparam int WIDTH = 16;
  localparam logic [WIDTH-1:0] FULL_SCALE = '1;
  localparam logic [WIDTH-1:0] HALF_LSB = 16'h0020;

  logic [WIDTH-1:0] value;
  logic [WIDTH-1:0] step;
  logic [WIDTH:0]   raised;
  logic [WIDTH:0]   lowered;
  logic [WIDTH-1:0] value_next;
  logic             railed_next;

  // Pick the step in 1/64 LSB
  always_comb begin
    unique case (mode)
      STEP_COARSE: step = 16'd512;
      STEP_MEDIUM: step = 16'd64;
      default:     step = 16'd8 >> fine_select;
    endcase
  end

  assign raised  = {1'b0, value} + {1'b0, step};
  assign lowered = {1'b0, value} - {1'b0, step};

  // Step down when early, up when late, and clamp at the rails
  always_comb begin
    value_next  = value;
    railed_next = 1'b0;
    if (load) begin
      value_next = {load_code, 6'b0} | HALF_LSB;
    end else if (run && early) begin
      value_next  = lowered[WIDTH] ? '0 : lowered[WIDTH-1:0];
      railed_next = lowered[WIDTH];
    end else if (run) begin
      value_next  = raised[WIDTH] ? FULL_SCALE : raised[WIDTH-1:0];
      railed_next = raised[WIDTH];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      value  <= {CENTRE_CODE, 6'b0} | HALF_LSB;
      railed <= 1'b0;
    end else begin
      value  <= value_next;
      railed <= railed_next;
    end
  end

  assign code      = value[WIDTH-1:6];
  assign code_next = value_next[WIDTH-1:6];

endmodule
