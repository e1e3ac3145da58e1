// Self-checking testbench of allstow_ctrl around a behavioural stand-in for the loop.
`timescale 1ns / 1ps

`define WAIT_FOR(condition, limit, cycles) \
  begin \
    cycles = 0; \
    while (!(condition) && cycles < (limit)) begin \
      @(posedge clk_ref); \
      #1; \
      cycles++; \
    end \
  end

module allstow_ctrl_tb;

  localparam real REF_PERIOD = 7.5;  // ns
  localparam real REF_MHZ = 1000.0 / REF_PERIOD;
  localparam real V_MID = 0.6;
  localparam real V_HALF = 0.25;  // half the control window
  localparam real BAND_TOP_MHZ = 980.0;
  localparam real BAND_RATIO = 1.12;
  localparam real TUNING_SPAN = 0.15;  // relative change over half the window
  localparam real LOOP_GAIN = 0.1;  // per reference cycle
  localparam real LATE_ERROR = 0.002;  // relative frequency error seen as late

  localparam int BIAS_CYCLES = 67;
  localparam int WAKE_CYCLES = 27;

  localparam logic [2:0] ADDR_CTRL = 3'd0;
  localparam logic [2:0] ADDR_BAND = 3'd1;
  localparam logic [2:0] ADDR_STATUS = 3'd2;
  localparam logic [2:0] ADDR_COUNT_LO = 3'd3;
  localparam logic [2:0] ADDR_COUNT_HI = 3'd4;

  localparam logic [3:0] ST_BIAS = 4'd1;
  localparam logic [3:0] ST_SETTLE = 4'd2;
  localparam logic [3:0] ST_FAIL = 4'd7;
  localparam logic [3:0] ST_STANDBY = 4'd10;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       sleep = 1'b0;
  logic [2:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic       div_clk = 1'b0;
  logic       late;
  logic [2:0] band;
  logic [1:0] nsel;
  logic       en_analog, en_pump, en_pfd, hold, preset, div_rst, en_out;
  logic [1:0] psel;
  logic       lock, lock_lost, cal_error;

  allstow_ctrl #(
      .BIAS_CYCLES(BIAS_CYCLES),
      .WAKE_CYCLES(WAKE_CYCLES)
  ) dut (
      .clk_ref  (clk_ref),
      .rst_n    (rst_n),
      .sleep    (sleep),
      .reg_addr (reg_addr),
      .reg_wdata(reg_wdata),
      .reg_we   (reg_we),
      .reg_rdata(reg_rdata),
      .div_clk  (div_clk),
      .late     (late),
      .band     (band),
      .nsel     (nsel),
      .en_analog(en_analog),
      .en_pump  (en_pump),
      .en_pfd   (en_pfd),
      .hold     (hold),
      .preset   (preset),
      .psel     (psel),
      .div_rst  (div_rst),
      .en_out   (en_out),
      .lock     (lock),
      .lock_lost(lock_lost),
      .cal_error(cal_error)
  );

  always #(REF_PERIOD / 2.0) clk_ref = ~clk_ref;

  // Fast override build of the transistor loop, with an ideal divided clock
  logic       fast_rst_n = 1'b0;
  logic       fast_div_clk;
  logic [2:0] fast_band;
  logic       fast_en_analog, fast_en_pump, fast_en_pfd, fast_hold, fast_preset, fast_div_rst;
  logic       fast_lock;

  assign #2 fast_div_clk = clk_ref;

  allstow_ctrl #(
      .BIAS_CYCLES   (2),
      .RESET_OVERRIDE(1'b1),
      .RESET_BAND    (3'd3)
  ) dut_fast (
      .clk_ref  (clk_ref),
      .rst_n    (fast_rst_n),
      .sleep    (1'b0),
      .reg_addr (3'd0),
      .reg_wdata(8'h00),
      .reg_we   (1'b0),
      .reg_rdata(),
      .div_clk  (fast_div_clk),
      .late     (1'b0),
      .band     (fast_band),
      .nsel     (),
      .en_analog(fast_en_analog),
      .en_pump  (fast_en_pump),
      .en_pfd   (fast_en_pfd),
      .hold     (fast_hold),
      .preset   (fast_preset),
      .psel     (),
      .div_rst  (fast_div_rst),
      .lock     (fast_lock),
      .lock_lost(),
      .cal_error()
  );

  // LOOP STAND-IN
  real  process_scale = 1.0;
  real  frequency_offset = 1.0;
  real  droop_per_cycle = 0.0;  // V a reference cycle while hold is open
  real  vctrl = V_MID;
  bit   loop_frozen = 1'b0;
  logic model_late = 1'b0;
  bit   late_forced = 1'b0;
  logic late_value = 1'b0;

  assign late = late_forced ? late_value : model_late;

  function automatic real band_centre_mhz(input int code);
    return process_scale * BAND_TOP_MHZ / (BAND_RATIO ** code);
  endfunction

  function automatic real vco_mhz(input int code, input real control);
    return band_centre_mhz(code) * (1.0 - TUNING_SPAN * (control - V_MID) / V_HALF);
  endfunction

  function automatic real div_mhz();
    return vco_mhz(band, vctrl) / (nsel + 4) * frequency_offset;
  endfunction

  function automatic real preset_volts(input logic [1:0] level);
    case (level)
      2'b01:   return V_MID - V_HALF;
      2'b10:   return V_MID + V_HALF;
      default: return V_MID;
    endcase
  endfunction

  always @(posedge clk_ref) begin
    real needed;
    real error;
    if (preset) begin
      vctrl = vctrl + 0.5 * (preset_volts(psel) - vctrl);
    end else if (en_pump && !loop_frozen) begin
      needed = V_MID + V_HALF * (1.0 - (nsel + 4) * REF_MHZ / band_centre_mhz(band)) / TUNING_SPAN;
      if (needed < 0.0) needed = 0.0;
      if (needed > 1.2) needed = 1.2;
      vctrl = vctrl + LOOP_GAIN * (needed - vctrl);
    end else if (hold) begin
      vctrl = vctrl + droop_per_cycle;
    end
    error = div_mhz() / REF_MHZ - 1.0;
    if (error < 0.0) error = -error;
    model_late <= #0.6 en_pfd && (error > LATE_ERROR);
  end

  initial begin
    forever begin
      if (en_analog === 1'b1 && div_rst === 1'b0) begin
        #(500.0 / div_mhz());
        div_clk = ~div_clk;
      end else begin
        div_clk = 1'b0;
        @(en_analog or div_rst);
      end
    end
  end

  int gated_edges = 0;
  always @(posedge dut.clk_gated) gated_edges++;

  // CHECKING
  int failures = 0;
  int cases = 0;
  int case_failures = 0;
  string case_name;

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    cases++;
  endtask

  task automatic end_case();
    $display("%s %s", (case_failures == 0) ? "PASS" : "FAIL", case_name);
    failures += (case_failures != 0);
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      case_failures++;
      $display("  %s: %s failed at %0.1f ns", case_name, what, $realtime);
    end
  endtask

  task automatic write_reg(input logic [2:0] addr, input logic [7:0] data);
    @(negedge clk_ref);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk_ref);
    reg_we = 1'b0;
  endtask

  task automatic read_reg(input logic [2:0] addr, output logic [7:0] data);
    @(negedge clk_ref);
    reg_addr = addr;
    #1;
    data = reg_rdata;
  endtask

  task automatic reset_all(input real scale);
    rst_n = 1'b0;
    sleep = 1'b0;
    reg_we = 1'b0;
    late_forced = 1'b0;
    loop_frozen = 1'b0;
    frequency_offset = 1.0;
    droop_per_cycle = 0.0;
    process_scale = scale;
    vctrl = V_MID;
    repeat (3) @(posedge clk_ref);
    #1 rst_n = 1'b1;

    // The register port is ignored until the reset synchroniser releases.
    repeat (2) @(posedge clk_ref);
  endtask

  function automatic int expected_band(input int ratio);
    real best;
    real distance;
    int  code;
    best = 1.0e9;
    code = 0;
    for (int k = 0; k < 8; k++) begin
      distance = 256.0 * band_centre_mhz(k) / (ratio * REF_MHZ) - 256.0;
      if (distance < 0.0) distance = -distance;
      if (distance < best) begin
        best = distance;
        code = k;
      end
    end
    return code;
  endfunction

  // Cold start at a ratio and wait for the outcome.
  task automatic cold_start(input int ratio, output int cycles);
    write_reg(ADDR_CTRL, 8'h10 | 8'(ratio - 4));
    `WAIT_FOR(lock || cal_error, 3000, cycles)
  endtask

  // CASES
  logic [7:0] value;
  logic [7:0] value_high;
  int         cycles;
  int         cycles_more;
  int         start_band;
  int         edges_before;

  initial begin
    $timeformat(-9, 1, " ns", 10);

    // Registers
    begin_case("registers");
    reset_all(1.0);
    repeat (4) @(posedge clk_ref);
    read_reg(ADDR_CTRL, value);
    check(value == 8'h02, "CTRL reset value");
    read_reg(ADDR_BAND, value);
    check(value == 8'h04, "BAND reads the first search code");
    read_reg(ADDR_STATUS, value);
    check(value == {ST_BIAS, 4'b0000}, "STATUS in bias wait");
    read_reg(ADDR_COUNT_LO, value);
    read_reg(ADDR_COUNT_HI, value_high);
    check(value == 8'h00 && value_high == 8'h00, "COUNT reset value");
    for (int addr = 5; addr < 8; addr++) begin
      read_reg(3'(addr), value);
      check(value == 8'h00, "unused address reads zero");
    end
    write_reg(ADDR_BAND, 8'hFD);
    read_reg(ADDR_BAND, value);
    check(value == 8'h04, "BAND reads the code in use, not the override value");
    write_reg(ADDR_CTRL, 8'h0B);
    read_reg(ADDR_CTRL, value);
    check(value == 8'h0A, "ratio 3 stored as N = 6 with override set");
    check(dut.state == ST_BIAS && band == 3'd4, "override takes effect only at a restart");
    write_reg(ADDR_CTRL, 8'h1A);
    read_reg(ADDR_CTRL, value);
    check(value == 8'h0A, "restart bit reads zero");
    read_reg(ADDR_BAND, value);
    check(value == 8'h05 && band == 3'd5, "override band in use after restart");
    check(nsel == 2'd2, "nsel output");
    end_case();

    // Override straight out of reset
    begin_case("fast override start from reset");
    @(posedge clk_ref);
    #1 fast_rst_n = 1'b1;
    check(fast_band == 3'd3 && fast_hold && !fast_en_analog, "band strap in reset");
    `WAIT_FOR(fast_en_pump, 20, cycles)
    check(fast_en_pump && cycles == 7, $sformatf("pumps on %0d cycles after reset", cycles));
    check(!fast_div_rst && fast_en_pfd && !fast_hold && !fast_preset, "loop closed");
    `WAIT_FOR(fast_lock, 60, cycles_more)
    check(fast_lock && cycles + cycles_more <= 45, $sformatf("lock %0d cycles after reset", cycles + cycles_more));
    repeat (600) @(posedge clk_ref);
    check(fast_lock && !dut_fast.lock_lost, "count window passes in lock");
    end_case();

    // Override start-up order and the lock count
    begin_case("override start-up and lock");
    reset_all(1.0);
    write_reg(ADDR_BAND, 8'h02);
    late_forced = 1'b1;
    late_value  = 1'b0;
    write_reg(ADDR_CTRL, 8'h1A);
    `WAIT_FOR(hold, 4, cycles)
    check(hold && en_analog && !preset && div_rst && !en_pump, "C1 held during the bias wait");
    `WAIT_FOR(!hold, BIAS_CYCLES + 4, cycles)
    check(cycles >= BIAS_CYCLES - 1 && cycles <= BIAS_CYCLES + 1, "bias wait length");
    check(div_rst && !en_pump && !en_pfd, "hold released before the divider");
    @(posedge clk_ref);
    #1;
    check(!div_rst && en_pump && en_pfd, "divider, pumps and PFD together one cycle later");
    `WAIT_FOR(lock, 60, cycles)
    check(lock && cycles >= 32 && cycles <= 36, "lock after 32 clean cycles");
    check(!en_out, "output still off on the lock edge");
    @(posedge clk_ref);
    #1;
    check(en_out, "output on one cycle after lock");
    check(band == 3'd2 && !cal_error && !lock_lost, "band and flags in override lock");
    end_case();

    // Lock and loss of lock
    begin_case("lock and loss of lock");
    late_forced = 1'b0;
    repeat (10) @(posedge clk_ref);
    check(lock, "lock held by the loop stand-in");
    late_forced = 1'b1;
    for (int i = 0; i < 16; i++) begin
      @(negedge clk_ref);
      late_value = (i % 8) < 3;
    end
    @(negedge clk_ref);
    late_value = 1'b0;
    repeat (6) @(posedge clk_ref);
    check(lock && !lock_lost, "three late cycles in eight keep lock");
    for (int i = 0; i < 8; i++) begin
      @(negedge clk_ref);
      late_value = (i % 2) == 0;
    end
    @(negedge clk_ref);
    late_value = 1'b0;
    repeat (4) @(posedge clk_ref);
    check(!lock && lock_lost, "four late cycles in eight drop lock");
    read_reg(ADDR_STATUS, value);
    check(value[1:0] == 2'b10, "STATUS shows sticky loss");
    `WAIT_FOR(lock, 60, cycles)
    check(lock && lock_lost, "relock keeps the sticky flag");
    write_reg(ADDR_STATUS, 8'h02);
    check(!lock_lost, "loss of lock cleared by writing one");
    end_case();

    // Frequency window in lock
    begin_case("loss of lock by count");
    late_forced = 1'b1;
    late_value  = 1'b0;
    loop_frozen = 1'b1;
    frequency_offset = 1.01;
    `WAIT_FOR(!lock, 600, cycles)
    check(!lock && lock_lost && cycles <= 520, "count off by 2 or more drops lock");
    frequency_offset = 1.0;
    loop_frozen = 1'b0;
    late_forced = 1'b0;
    end_case();

    // Band search at every ratio
    for (int ratio = 4; ratio <= 6; ratio++) begin
      begin_case($sformatf("cold start N = %0d", ratio));
      reset_all(1.0);
      cold_start(ratio, cycles);
      check(lock && !cal_error, "lock without error");
      check(band == 3'(expected_band(ratio)), $sformatf("band %0d, expected %0d", band, expected_band(ratio)));
      check(cycles * REF_PERIOD < 15000.0, $sformatf("cold start %0.2f us", cycles * REF_PERIOD / 1000.0));
      read_reg(ADDR_STATUS, value);
      check(value[3:0] == 4'b1001, "STATUS lock and calibration done");
      read_reg(ADDR_COUNT_LO, value);
      read_reg(ADDR_COUNT_HI, value_high);
      check(value_high <= 8'h01 && {value_high[1:0], value} > 10'd150 && {value_high[1:0], value} < 10'd400,
            "last count in range");
      end_case();
    end

    // End codes reached at the window edges
    begin_case("bottom of band 7");
    reset_all(1.3);
    cold_start(4, cycles);
    check(lock && !cal_error && band == 3'd7, "band 7 kept after the V_hi count");
    end_case();

    begin_case("top of band 0");
    reset_all(0.78);
    cold_start(6, cycles);
    check(lock && !cal_error && band == 3'd0, "band 0 kept after the V_lo count");
    end_case();

    // Targets outside every band
    begin_case("target above every band");
    reset_all(0.6);
    cold_start(6, cycles);
    check(cal_error && !lock && band == 3'd0, "calibration error at band 0");
    repeat (4) @(posedge clk_ref);
    check(dut.state == ST_FAIL && !en_pump && !en_pfd && preset && psel == 2'b00, "loop left open");
    end_case();

    begin_case("target below every band");
    reset_all(2.0);
    cold_start(4, cycles);
    check(cal_error && !lock && band == 3'd7, "calibration error at band 7");
    end_case();

    // Lock timeout after a search
    begin_case("lock timeout");
    reset_all(1.0);
    write_reg(ADDR_CTRL, 8'h12);
    `WAIT_FOR(en_pump, 2000, cycles)
    loop_frozen = 1'b1;
    vctrl = 0.0;
    `WAIT_FOR(cal_error, 600, cycles)
    check(cal_error && cycles >= 530 && cycles <= 537, "calibration error after 4 us");
    repeat (2) @(posedge clk_ref);
    #1;
    check(!en_pump && !en_pfd && preset, "loop opened after the timeout");
    end_case();

    // Standby and wake in lock
    begin_case("standby and wake");
    reset_all(1.0);
    cold_start(6, cycles);
    start_band = band;
    droop_per_cycle = 2.0e-7;  // 2 mV over 10 us
    sleep = 1'b1;
    `WAIT_FOR(!en_pump, 6, cycles)
    check(!en_pump && en_analog && !hold && !en_out, "output and pumps off first");
    `WAIT_FOR(hold, 4, cycles)
    check(hold && en_analog, "hold opened next");
    `WAIT_FOR(!en_analog, 4, cycles)
    check(!en_analog && !en_pfd && div_rst && hold && !lock, "analog off last");
    repeat (4) @(posedge clk_ref);
    edges_before = gated_edges;
    repeat (100) @(posedge clk_ref);
    check(gated_edges == edges_before, "logic clock stopped");
    write_reg(ADDR_CTRL, 8'h06);
    check(gated_edges == edges_before + 1, "a write opens the clock for one cycle");
    repeat (1300) @(posedge clk_ref);
    sleep = 1'b0;
    repeat (20) @(posedge clk_ref);
    check(dut.state == ST_STANDBY && !en_analog, "register standby bit keeps standby");
    write_reg(ADDR_CTRL, 8'h02);
    `WAIT_FOR(en_analog, 6, cycles)
    `WAIT_FOR(!hold, 40, cycles)
    check(cycles >= WAKE_CYCLES - 1 && cycles <= WAKE_CYCLES + 1, "bias wait before hold closes");
    `WAIT_FOR(lock, 300, cycles_more)
    check(lock && (cycles + cycles_more) * REF_PERIOD < 1500.0,
          $sformatf("relock in %0.2f us", (cycles + cycles_more) * REF_PERIOD / 1000.0));
    check(band == 3'(start_band) && dut.cal_done, "no search on wake");
    end_case();

    // Ratio change in standby
    begin_case("ratio change in standby");
    sleep = 1'b1;
    `WAIT_FOR(dut.state == ST_STANDBY, 10, cycles)
    repeat (10) @(posedge clk_ref);
    write_reg(ADDR_CTRL, 8'h00);
    sleep = 1'b0;
    `WAIT_FOR(dut.state == ST_BIAS, 10, cycles)
    check(dut.state == ST_BIAS && !dut.cal_done, "wake starts a cold start");
    `WAIT_FOR(lock || cal_error, 3000, cycles)
    check(lock && band == 3'(expected_band(4)), "search for the new ratio");
    end_case();

    // Standby before lock
    begin_case("standby before lock");
    reset_all(1.0);
    write_reg(ADDR_CTRL, 8'h12);
    `WAIT_FOR(dut.state == ST_SETTLE, 200, cycles)
    sleep = 1'b1;
    `WAIT_FOR(dut.state == ST_STANDBY, 10, cycles)
    repeat (20) @(posedge clk_ref);
    sleep = 1'b0;
    `WAIT_FOR(dut.state == ST_BIAS, 10, cycles)
    check(dut.state == ST_BIAS, "wake starts a cold start");
    `WAIT_FOR(lock || cal_error, 3000, cycles)
    check(lock && band == 3'(expected_band(6)), "lock after the cold start");
    end_case();

    // Relock timeout
    begin_case("relock timeout");
    sleep = 1'b1;
    `WAIT_FOR(dut.state == ST_STANDBY, 10, cycles)
    vctrl = 1.1;
    loop_frozen = 1'b1;
    sleep = 1'b0;
    `WAIT_FOR(en_pump, 60, cycles)
    `WAIT_FOR(dut.state == ST_BIAS, 300, cycles)
    check(dut.state == ST_BIAS && cycles >= 265 && cycles <= 270, "cold start after 2 us without lock");
    loop_frozen = 1'b0;
    `WAIT_FOR(lock || cal_error, 3000, cycles)
    check(lock && !cal_error, "lock after the fallback");
    end_case();

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

  initial begin
    #5ms;
    $display("testbench timed out");
    $display("failures = %0d", failures + 1);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
