// control registers

module weft_regs
  import weft_pkg::*;
(
  input  logic             clk,
  input  logic             rst_n,
  input  logic [4:0]       addr,
  input  logic [7:0]       wdata,
  input  logic             we,
  output logic [7:0]       rdata,

  // Status and read-back
  input  logic             lock,
  input  logic             lol,
  input  logic             cal_fail,
  input  state_t           state,
  input  logic [3:0]       band_active,
  input  logic [9:0]       code_active,

  // Settings
  output logic             enable,
  output logic             preset,
  output logic             relock,
  output logic             band_override,
  output logic             dac_override,
  output logic [4:0]       ratio,
  output logic             ratio_written,
  output logic             lol_clear,
  output logic [3:0]       band_value,
  output logic [9:0]       code_value,
  output logic [1:0]       fine_select,
  output logic [7:0]       balance_limit,
  output logic [7:0]       span_limit,
  output logic [15:0][3:0] trim_table
);

  logic ratio_valid;

  assign ratio_valid = wdata[4:0] >= RATIO_MIN && wdata[4:0] <= RATIO_MAX && wdata[7:5] == 3'd0;

  // Write port
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b0;
      preset        <= 1'b0;
      relock        <= 1'b0;
      band_override <= 1'b0;
      dac_override  <= 1'b0;
      ratio         <= RATIO_RESET;
      ratio_written <= 1'b0;
      lol_clear     <= 1'b0;
      band_value    <= 4'd0;
      code_value    <= CENTRE_CODE;
      fine_select   <= 2'd2;
      balance_limit <= 8'd16;
      span_limit    <= 8'd16;
      trim_table    <= TRIM_RESET;
    end else begin
      ratio_written <= 1'b0;
      lol_clear     <= 1'b0;
      if (we) begin
        unique casez (addr)
          ADDR_CONTROL: begin
            enable        <= wdata[0];
            preset        <= wdata[1];
            relock        <= wdata[2];
            band_override <= wdata[3];
            dac_override  <= wdata[4];
          end
          ADDR_RATIO: begin
            if (ratio_valid) begin
              ratio         <= wdata[4:0];
              ratio_written <= 1'b1;
            end
          end
          ADDR_STATUS:  lol_clear <= wdata[1];
          ADDR_BAND:    band_value <= wdata[3:0];
          ADDR_CODE_LO: code_value[7:0] <= wdata;
          ADDR_CODE_HI: code_value[9:8] <= wdata[1:0];
          ADDR_STEP:    fine_select <= wdata[1:0];
          ADDR_BALANCE: balance_limit <= wdata;
          ADDR_SPAN:    span_limit <= wdata;
          5'b1????:     trim_table[addr[3:0]] <= wdata[3:0];
          default: ;
        endcase
      end
    end
  end

  // Read port
  always_comb begin
    unique casez (addr)
      ADDR_CONTROL: rdata = {3'b0, dac_override, band_override, relock, preset, enable};
      ADDR_RATIO:   rdata = {3'b0, ratio};
      ADDR_STATUS:  rdata = {1'b0, state, 1'b0, cal_fail, lol, lock};
      ADDR_BAND:    rdata = {4'b0, band_active};
      ADDR_CODE_LO: rdata = code_active[7:0];
      ADDR_CODE_HI: rdata = {6'b0, code_active[9:8]};
      ADDR_STEP:    rdata = {6'b0, fine_select};
      ADDR_BALANCE: rdata = balance_limit;
      ADDR_SPAN:    rdata = span_limit;
      5'b1????:     rdata = {4'b0, trim_table[addr[3:0]]};
      default:      rdata = 8'h00;
    endcase
  end

endmodule
