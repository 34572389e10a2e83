// divider ratio handover

module weft_ratio
  import weft_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fbclk,
  input  logic       follow,
  input  logic [4:0] ratio_register,
  output logic [4:0] ratio,
  output logic       settled
);

  logic [4:0] held;
  logic       request;
  logic       stale;
  logic       launched;
  logic       acknowledge_first;
  logic       acknowledge_second;
  logic       busy;

  logic       request_first;
  logic       request_second;
  logic       acknowledge;
  logic [4:0] divider_ratio;

  assign busy = request != acknowledge_second;

  // Hand the register over, one value at a time
  // While stale, the divider has not taken the held value since RESET, so the output shows the
  // held value and the held value stays put until the divider has it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held               <= RATIO_RESET;
      request            <= 1'b0;
      stale              <= 1'b1;
      launched           <= 1'b0;
      acknowledge_first  <= 1'b0;
      acknowledge_second <= 1'b0;
    end else begin
      acknowledge_first  <= acknowledge;
      acknowledge_second <= acknowledge_first;

      if (follow) begin
        held     <= ratio_register;
        stale    <= 1'b1;
        launched <= 1'b0;
      end else if (!busy) begin
        if (stale && !launched) begin
          request  <= !request;
          launched <= 1'b1;
        end else if (stale) begin
          stale    <= 1'b0;
          launched <= 1'b0;
        end else if (held != ratio_register) begin
          held    <= ratio_register;
          request <= !request;
        end
      end
    end
  end

  // Take the held value at a divided-clock edge
  always_ff @(posedge fbclk or negedge rst_n) begin
    if (!rst_n) begin
      request_first  <= 1'b0;
      request_second <= 1'b0;
      acknowledge    <= 1'b0;
      divider_ratio  <= RATIO_RESET;
    end else begin
      request_first  <= request;
      request_second <= request_first;
      if (request_second != acknowledge) begin
        divider_ratio <= held;
        acknowledge   <= request_second;
      end
    end
  end

  assign ratio   = stale ? held : divider_ratio;
  assign settled = !stale && !busy && held == ratio_register;

endmodule
