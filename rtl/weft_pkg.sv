// weft control constants

package weft_pkg;

  // Sequencer states
  typedef enum logic [2:0] {
    STATE_RESET   = 3'd0,
    STATE_BIAS    = 3'd1,
    STATE_SEARCH  = 3'd2,
    STATE_TRIM    = 3'd3,
    STATE_ACQUIRE = 3'd4,
    STATE_LOCKED  = 3'd5,
    STATE_FAIL    = 3'd6
  } state_t;

  // Accumulator step modes
  typedef enum logic [1:0] {
    STEP_COARSE = 2'd0,
    STEP_MEDIUM = 2'd1,
    STEP_FINE   = 2'd2
  } step_mode_t;

  // Register addresses
  localparam logic [4:0] ADDR_CONTROL = 5'h00;
  localparam logic [4:0] ADDR_RATIO   = 5'h01;
  localparam logic [4:0] ADDR_STATUS  = 5'h02;
  localparam logic [4:0] ADDR_BAND    = 5'h03;
  localparam logic [4:0] ADDR_CODE_LO = 5'h04;
  localparam logic [4:0] ADDR_CODE_HI = 5'h05;
  localparam logic [4:0] ADDR_STEP    = 5'h06;
  localparam logic [4:0] ADDR_BALANCE = 5'h07;
  localparam logic [4:0] ADDR_SPAN    = 5'h08;

  // STATUS bits
  localparam int STATUS_LOL         = 1;
  localparam int STATUS_WRITE_ERROR = 3;

  // DAC log-centre code
  localparam logic [9:0] CENTRE_CODE = 10'd460;

  // DAC steer lines of a code, unary cells 31 to 1 above binary bits 4 to 0
  // Each line is low while its source steers. Unary cell i steers when code[9:5] >= i.
  function automatic logic [35:0] dac_lines(logic [9:0] value);
    logic [31:1] unary;
    for (int i = 1; i <= 31; i++) unary[i] = value[9:5] < 5'(i);
    return {unary, ~value[4:0]};
  endfunction

  // Divider ratio limits
  localparam logic [4:0] RATIO_MIN   = 5'd13;
  localparam logic [4:0] RATIO_MAX   = 5'd24;
  localparam logic [4:0] RATIO_RESET = 5'd16;

  // Pump trim table at reset, band b in bits 4b+3 to 4b, listed from band 15 down
  // Bands 7 to 10 take 7 and the rest 8, from the model bench's gain per band at tt. Bands 0,
  // 1 and 12 to 15, which tt does not use, take their nearest measured band's 8.
  localparam logic [63:0] TRIM_RESET = {4'd8, 4'd8, 4'd8, 4'd8, 4'd8, 4'd7, 4'd7, 4'd7,
                                        4'd7, 4'd8, 4'd8, 4'd8, 4'd8, 4'd8, 4'd8, 4'd8};

  // Lock window and rail margin
  localparam int WINDOW_CYCLES = 64;
  localparam logic [9:0] RAIL_MARGIN = 10'd64;

  // Loss of lock from one-sided windows
  // A window is one-sided when all its signs point one way. Lock is left after
  // ONE_SIDED_WINDOWS << STEP such windows in a row, the time that the fine step takes to slew
  // 32 LSB at any STEP setting.
  localparam logic [6:0] ONE_SIDED_WINDOWS = 7'd4;

  // Reference watchdog
  localparam logic [3:0] QUIET_EDGES  = 4'd8;
  localparam logic [3:0] RETURN_STEPS = 4'd4;

  // Acquisition limit in reference cycles, about 3.3 us
  localparam logic [9:0] ACQUIRE_LIMIT = 10'd1023;

  // Band search
  // A band step of about 10% is 6 counts of 64, so the nearer band of a bracketing pair counts
  // within about 3 of 64. A count more than 6 away means that no band reaches, since the DAC
  // moves the ring by about 10% inside the rail margin.
  localparam logic [3:0] SEARCH_FIRST_BAND = 4'd8;
  localparam logic [7:0] SEARCH_TARGET     = 8'd64;
  localparam logic [7:0] SEARCH_RANGE      = 8'd6;
  localparam logic [4:0] SEARCH_GAP        = 5'd8;
  localparam logic [4:0] SEARCH_TIMEOUT    = 5'd31;

endpackage
