// divided clock counter and reference watchdog

module weft_fbcount
  import weft_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fbclk,
  input  logic       lock,
  output logic [7:0] count,
  output logic       reference_lost,
  output logic       lock_lost,
  output logic       reference_lost_seen
);

  logic [7:0] fb_binary;
  logic [7:0] fb_gray;
  logic [7:0] sync_first;
  logic [7:0] sync_second;

  logic [2:0] reference_binary;
  logic [2:0] reference_gray;
  logic [2:0] reference_first;
  logic [2:0] reference_second;
  logic [2:0] reference_last;
  logic [2:0] reference_now;
  logic [2:0] reference_moved;
  logic [3:0] quiet_edges;
  logic [3:0] steps_back;
  logic [3:0] steps_total;
  logic       lock_first;
  logic       lock_second;
  logic       lost_first;

  // Count divided edges in Gray code
  always_ff @(posedge fbclk or negedge rst_n) begin
    if (!rst_n) begin
      fb_binary <= '0;
      fb_gray   <= '0;
    end else begin
      fb_binary <= fb_binary + 8'd1;
      fb_gray   <= (fb_binary + 8'd1) ^ ((fb_binary + 8'd1) >> 1);
    end
  end

  // Bring the Gray count into the reference domain
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_first  <= '0;
      sync_second <= '0;
    end else begin
      sync_first  <= fb_gray;
      sync_second <= sync_first;
    end
  end

  // Convert back to binary
  always_comb begin
    for (int i = 0; i < 8; i++) count[i] = ^(sync_second >> i);
  end

  // Count reference edges in Gray code
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reference_binary <= '0;
      reference_gray   <= '0;
    end else begin
      reference_binary <= reference_binary + 3'd1;
      reference_gray   <= (reference_binary + 3'd1) ^ ((reference_binary + 3'd1) >> 1);
    end
  end

  // Bring the reference count and lock into the divided-clock domain
  always_ff @(posedge fbclk or negedge rst_n) begin
    if (!rst_n) begin
      reference_first  <= '0;
      reference_second <= '0;
      lock_first       <= 1'b0;
      lock_second      <= 1'b0;
    end else begin
      reference_first  <= reference_gray;
      reference_second <= reference_first;
      lock_first       <= lock;
      lock_second      <= lock_first;
    end
  end

  always_comb begin
    for (int i = 0; i < 3; i++) reference_now[i] = ^(reference_second >> i);
  end

  assign reference_moved = reference_now - reference_last;
  assign steps_total     = steps_back + {1'b0, reference_moved};

  // Watch for a stopped reference
  // The watchdog holds reference_lost until it has seen the reference step RETURN_STEPS times,
  // so that the reference domain has taken it through its synchroniser and left LOCKED before
  // lock may rise again.
  always_ff @(posedge fbclk or negedge rst_n) begin
    if (!rst_n) begin
      reference_last <= '0;
      quiet_edges    <= '0;
      steps_back     <= '0;
      reference_lost <= 1'b0;
      lock_lost      <= 1'b0;
    end else begin
      reference_last <= reference_now;

      if (reference_moved != 3'd0)         quiet_edges <= '0;
      else if (quiet_edges != QUIET_EDGES) quiet_edges <= quiet_edges + 4'd1;

      if (!reference_lost) begin
        steps_back <= '0;
        if (reference_moved == 3'd0 && quiet_edges == QUIET_EDGES - 4'd1) begin
          reference_lost <= 1'b1;
          lock_lost      <= lock_second;
        end
      end else if (steps_total >= RETURN_STEPS) begin
        reference_lost <= 1'b0;
        lock_lost      <= 1'b0;
      end else begin
        steps_back <= steps_total;
      end
    end
  end

  // Bring the watchdog back into the reference domain
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lost_first          <= 1'b0;
      reference_lost_seen <= 1'b0;
    end else begin
      lost_first          <= reference_lost;
      reference_lost_seen <= lost_first;
    end
  end

endmodule
