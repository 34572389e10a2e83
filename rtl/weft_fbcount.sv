// divided clock counter

module weft_fbcount (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fbclk,
  output logic [7:0] count
);

  logic [7:0] fb_binary;
  logic [7:0] fb_gray;
  logic [7:0] sync_first;
  logic [7:0] sync_second;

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

endmodule
