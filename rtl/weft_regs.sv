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
  input  logic             preset_clear,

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

  logic       write_valid;
  logic       write_error;
  logic [7:0] code_low;

  // Judge a write against its field's range
  always_comb begin
    unique casez (addr)
      ADDR_CONTROL: write_valid = wdata[7:5] == 3'd0;
      ADDR_RATIO:   write_valid = wdata >= 8'(RATIO_MIN) && wdata <= 8'(RATIO_MAX);
      ADDR_STATUS:  write_valid = 1'b1;
      ADDR_BAND:    write_valid = wdata <= 8'd15;
      ADDR_CODE_LO: write_valid = 1'b1;
      ADDR_CODE_HI: write_valid = wdata <= 8'd3;
      ADDR_STEP:    write_valid = wdata <= 8'd3;
      ADDR_BALANCE: write_valid = 1'b1;
      ADDR_SPAN:    write_valid = 1'b1;
      5'b1????:     write_valid = wdata <= 8'd15;
      default:      write_valid = 1'b0;
    endcase
  end

  // Write port
  // The low code byte waits in code_low, and the code is committed whole on the write of its
  // upper byte, so an override never passes through a half-written code.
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
      write_error   <= 1'b0;
      band_value    <= 4'd0;
      code_low      <= CENTRE_CODE[7:0];
      code_value    <= CENTRE_CODE;
      fine_select   <= 2'd2;
      balance_limit <= 8'd16;
      span_limit    <= 8'd16;
      trim_table    <= TRIM_RESET;
    end else begin
      ratio_written <= 1'b0;
      lol_clear     <= 1'b0;
      if (preset_clear) preset <= 1'b0;

      if (we && !write_valid) begin
        write_error <= 1'b1;
      end else if (we) begin
        unique casez (addr)
          ADDR_CONTROL: begin
            enable        <= wdata[0];
            preset        <= wdata[1];
            relock        <= wdata[2];
            band_override <= wdata[3];
            dac_override  <= wdata[4];
            if (enable && !wdata[0]) write_error <= 1'b0;
          end
          ADDR_RATIO: begin
            ratio         <= wdata[4:0];
            ratio_written <= 1'b1;
          end
          ADDR_STATUS: begin
            lol_clear <= wdata[STATUS_LOL];
            if (wdata[STATUS_WRITE_ERROR]) write_error <= 1'b0;
          end
          ADDR_BAND:    band_value <= wdata[3:0];
          ADDR_CODE_LO: code_low <= wdata;
          ADDR_CODE_HI: code_value <= {wdata[1:0], code_low};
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
      ADDR_STATUS:  rdata = {1'b0, state, write_error, cal_fail, lol, lock};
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
