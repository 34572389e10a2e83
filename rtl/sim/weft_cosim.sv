// weft_ctrl co-simulation wrapper

`timescale 1ns/1ps

module weft_cosim
  import weft_pkg::*;
(
  input  logic [2:0]  sense,
  output logic [30:0] drive,
  output logic [35:0] steer
);

  logic        ref_clk;
  logic        early;
  logic        fbclk;

  logic        boot_clk;
  logic        booting;
  logic        ctrl_clk;
  logic        rst_n;
  logic [4:0]  addr;
  logic [7:0]  wdata;
  logic        we;
  logic [7:0]  rdata;

  logic [4:0]  bitb;
  logic [31:1] unitb;
  logic [14:0] seg;
  logic [3:0]  trim;
  logic        cp_en;
  logic        bias_en;
  logic        bias_fast;
  logic [4:0]  ratio;
  logic        lock;
  logic        lol;
  logic        cal_fail;
  logic [2:0]  state;
  state_t      current;

  int          preset_band;
  int          preset_trim;
  int          preset_code;
  int          preset_ratio;
  int          preset_step;
  int          preset_hold;
  int          log_file;
  int          cycle;

  assign {fbclk, early, ref_clk} = sense;
  logic [30:0] preset_drive;
  logic [35:0] preset_steer;

  // Present the preset levels during the boot writes
  // The analog operating point is solved before the writes run, so it then starts with the
  // bias on and the DAC at its preset code, as it would after BIAS, and not from reset.
  // The DAC lines leave on a port of their own, because the shim reads at most 64 bits a port.
  assign drive = booting ? preset_drive : {state, lock, ratio, bias_fast, bias_en, cp_en, trim, seg};
  assign steer = booting ? preset_steer : {unitb, bitb};
  assign current = state_t'(state);

  // The boot clock runs the register writes before the first reference edge,
  // then hands the logic over to the reference while both clocks are low.
  assign ctrl_clk = booting ? boot_clk : ref_clk;

  weft_ctrl control (
    .clk (ctrl_clk),
    .rst_n, .early, .fbclk,
    .addr, .wdata, .we, .rdata,
    .bitb, .unitb, .seg, .trim, .cp_en, .bias_en, .bias_fast, .ratio,
    .lock, .lol, .cal_fail, .state
  );

  // Name a state without its prefix
  function automatic string state_name(state_t value);
    string name;
    name = value.name();
    return name.len() > 6 ? name.substr(6, name.len() - 1) : "UNKNOWN";
  endfunction

  // Check one preset value
  function automatic void check_value(string key, int value, int previous, int low, int high);
    if (previous >= 0) $fatal(1, "weft_cosim: preset.txt gives '%s' twice", key);
    if (value < low || value > high) $fatal(1, "weft_cosim: preset.txt '%s %0d' is outside %0d to %0d", key, value, low, high);
  endfunction

  // Split a line into words
  function automatic void split_words(string line, ref string words[$]);
    string word;
    byte   letter;

    words.delete();
    word = "";
    for (int i = 0; i < line.len(); i++) begin
      letter = line.getc(i);
      if (letter == " " || letter == "\t" || letter == "\n" || letter == "\r") begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else begin
        word = {word, string'(letter)};
      end
    end
    if (word.len() > 0) words.push_back(word);
  endfunction

  // Accept only plain decimal digits
  function automatic bit is_decimal(string word);
    if (word.len() == 0 || word.len() > 6) return 1'b0;
    for (int i = 0; i < word.len(); i++) begin
      if (word.getc(i) < "0" || word.getc(i) > "9") return 1'b0;
    end
    return 1'b1;
  endfunction

  // Parse preset.txt from the run folder
  task automatic read_preset();
    int    file;
    int    line_number;
    int    value;
    string line;
    string key;
    string words[$];

    preset_band  = -1;
    preset_trim  = -1;
    preset_code  = -1;
    preset_ratio = -1;
    preset_step  = -1;
    preset_hold  = -1;

    file = $fopen("preset.txt", "r");
    if (file == 0) $fatal(1, "weft_cosim: cannot open preset.txt in the run folder");

    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      split_words(line, words);
      if (words.size() == 0) continue;
      if (words.size() != 2 || !is_decimal(words[1]))
        $fatal(1, "weft_cosim: preset.txt line %0d is garbled: %s", line_number, line);
      key   = words[0];
      value = words[1].atoi();
      case (key)
        "band": begin
          check_value(key, value, preset_band, 0, 15);
          preset_band = value;
        end
        "trim": begin
          check_value(key, value, preset_trim, 0, 15);
          preset_trim = value;
        end
        "code": begin
          check_value(key, value, preset_code, 0, 1023);
          preset_code = value;
        end
        "ratio": begin
          check_value(key, value, preset_ratio, int'(RATIO_MIN), int'(RATIO_MAX));
          preset_ratio = value;
        end
        "step": begin
          check_value(key, value, preset_step, 3, 6);
          preset_step = value;
        end
        "hold": begin
          check_value(key, value, preset_hold, 0, 1);
          preset_hold = value;
        end
        default: $fatal(1, "weft_cosim: preset.txt line %0d has unknown key '%s'", line_number, key);
      endcase
    end
    $fclose(file);

    if (preset_band < 0 || preset_trim < 0 || preset_code < 0 || preset_ratio < 0 || preset_step < 0)
      $fatal(1, "weft_cosim: preset.txt must give band, trim, code, ratio and step");
    if (preset_hold < 0) preset_hold = 0;
  endtask

  // Pulse the boot clock once
  task automatic boot_tick();
    #0.010 boot_clk = 1'b1;
    #0.010 boot_clk = 1'b0;
  endtask

  // Write one register on the boot clock
  task automatic write_register(logic [4:0] where, logic [7:0] value);
    addr  = where;
    wdata = value;
    we    = 1'b1;
    boot_tick();
    we    = 1'b0;
  endtask

  // Boot sequence
  initial begin
    logic [7:0] value_low;

    boot_clk = 1'b0;
    booting  = 1'b1;
    rst_n    = 1'b0;
    addr     = '0;
    wdata    = '0;
    we       = 1'b0;
    cycle    = 0;

    read_preset();
    preset_drive = {STATE_BIAS, 1'b0, 5'(preset_ratio), 1'b0, 1'b1, 1'b0, 4'(preset_trim),
                    15'((1 << preset_band) - 1)};
    preset_steer = dac_lines(10'(preset_code));
    log_file = $fopen("ctrl.log", "w");
    if (log_file == 0) $fatal(1, "weft_cosim: cannot write ctrl.log in the run folder");

    #0.010 rst_n = 1'b1;

    write_register(ADDR_RATIO, 8'(preset_ratio));
    write_register(ADDR_BAND, 8'(preset_band));
    write_register(ADDR_CODE_LO, 8'(preset_code & 255));
    write_register(ADDR_CODE_HI, 8'(preset_code >> 8));
    write_register(ADDR_STEP, 8'(preset_step - 3));
    write_register(5'h10 | 5'(preset_band), 8'(preset_trim));

    // Set enable, preset and relock for the fast relock path
    // With hold, the DAC override also holds the code, which opens the integral path.
    write_register(ADDR_CONTROL, {3'b0, 1'(preset_hold), 4'b0111});

    // Clock on until the sequencer reaches ACQUIRE
    for (int i = 0; i < 8 && current != STATE_ACQUIRE; i++) boot_tick();
    if (current != STATE_ACQUIRE)
      $fatal(1, "weft_cosim: boot ended in state %s, not ACQUIRE", state_name(current));
    if (ref_clk) $fatal(1, "weft_cosim: reference is high at the end of the boot writes");

    // Read back the band and code that the logic took
    addr = ADDR_BAND;
    #0.001 if (int'(rdata) != preset_band) $fatal(1, "weft_cosim: band reads back %0d, not %0d", rdata, preset_band);
    addr = ADDR_CODE_LO;
    #0.001 value_low = rdata;
    addr = ADDR_CODE_HI;
    #0.001 if (int'({rdata[1:0], value_low}) != preset_code)
      $fatal(1, "weft_cosim: code reads back %0d, not %0d", {rdata[1:0], value_low}, preset_code);
    if ({unitb, bitb} != dac_lines(10'(preset_code)))
      $fatal(1, "weft_cosim: DAC lines %b do not decode code %0d", {unitb, bitb}, preset_code);

    booting = 1'b0;
    $display("weft_cosim: boot done at %0.3f ns, band %0d trim %0d code %0d ratio %0d step 1/%0d",
             $realtime, preset_band, preset_trim, preset_code, preset_ratio, 1 << preset_step);
  end

  // Refuse a reference edge that arrives during the boot writes
  always @(posedge ref_clk) begin
    if (booting) $fatal(1, "weft_cosim: reference edge at %0.3f ns before the boot writes finished", $realtime);
  end

  // Log every reference edge
  always @(posedge ctrl_clk) begin
    if (!booting) begin
      if (cycle == 0) begin
        $display("weft_cosim: state at first reference edge %s (%0d)", state_name(current), state);
      end
      $fdisplay(log_file, "cycle %0d code %0d state %0d early %0d", cycle, control.code, state, early);
      $fflush(log_file);
      cycle++;
    end
  end

endmodule
