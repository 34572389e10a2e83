// lock window

module weft_lock
  import weft_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       active,
  input  logic       early,
  input  logic [9:0] code,
  input  logic [7:0] balance_limit,
  input  logic [7:0] span_limit,
  output logic       window_done,
  output logic       window_pass,
  output logic       window_railed,
  output logic       window_low,
  output logic       window_outside,
  output logic       window_all_early,
  output logic       window_all_late
);

  logic [5:0] cycle_count;
  logic [6:0] early_count;
  logic [9:0] code_min;
  logic [9:0] code_max;
  logic       first;

  logic [6:0] early_total;
  logic [9:0] min_total;
  logic [9:0] max_total;
  logic [7:0] imbalance;
  logic [9:0] spread;
  logic       settled;
  logic       in_margin;

  // Fold in the present cycle
  assign early_total = early_count + {6'd0, early};
  assign min_total   = (first || code < code_min) ? code : code_min;
  assign max_total   = (first || code > code_max) ? code : code_max;

  // Judge the window on its last cycle
  assign imbalance = (early_total >= 7'd32) ? {early_total - 7'd32, 1'b0}
                                            : {7'd32 - early_total, 1'b0};
  assign spread    = max_total - min_total;

  assign window_done = active && (cycle_count == 6'(WINDOW_CYCLES - 1));
  assign settled     = (imbalance <= balance_limit) && (spread <= {2'b0, span_limit});
  assign in_margin   = (min_total >= RAIL_MARGIN) && (max_total <= 10'd1023 - RAIL_MARGIN);

  // Count a settled window inside the rail margin as railed
  assign window_pass   = window_done && settled && in_margin;
  assign window_railed = window_done && settled && !in_margin;
  assign window_low    = min_total < RAIL_MARGIN;

  // Flag a window outside the margin, and one whose signs all point one way
  assign window_outside   = window_done && !in_margin;
  assign window_all_early = window_done && early_total == 7'(WINDOW_CYCLES);
  assign window_all_late  = window_done && early_total == 7'd0;

  // Restart the window whenever the fine step is not in use
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle_count <= '0;
      early_count <= '0;
      code_min    <= '0;
      code_max    <= '0;
      first       <= 1'b1;
    end else if (!active || window_done) begin
      cycle_count <= '0;
      early_count <= '0;
      code_min    <= '0;
      code_max    <= '0;
      first       <= 1'b1;
    end else begin
      cycle_count <= cycle_count + 6'd1;
      early_count <= early_total;
      code_min    <= min_total;
      code_max    <= max_total;
      first       <= 1'b0;
    end
  end

endmodule
