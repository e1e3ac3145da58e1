// Self-checking testbench of allstow_ctrl closed around the real-number model of the PLL.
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

  localparam real NOMINAL_PERIOD = 7.5;  // ns
  localparam int BIAS_CYCLES = 133;
  localparam int WAKE_CYCLES = 27;
  localparam int RELOCK_TIMEOUT_CYCLES = 267;
  localparam int LOCK_TIMEOUT_CYCLES = 533;
  localparam int POINTS = 16;

  localparam logic [2:0] ADDR_CTRL = 3'd0;
  localparam logic [2:0] ADDR_BAND = 3'd1;
  localparam logic [2:0] ADDR_STATUS = 3'd2;
  localparam logic [2:0] ADDR_COUNT_LO = 3'd3;
  localparam logic [2:0] ADDR_COUNT_HI = 3'd4;

  localparam logic [3:0] ST_BIAS = 4'd1;
  localparam logic [3:0] ST_SETTLE = 4'd2;
  localparam logic [3:0] ST_COUNT = 4'd3;
  localparam logic [3:0] ST_DECIDE = 4'd4;
  localparam logic [3:0] ST_RUN = 4'd6;
  localparam logic [3:0] ST_FAIL = 4'd7;
  localparam logic [3:0] ST_STANDBY = 4'd11;
  localparam logic [3:0] ST_WAKE = 4'd12;

  // REFERENCE
  // The bench moves the target by the reference period, and a phase step
  // delays one edge.
  real  ref_period = NOMINAL_PERIOD;
  real  phase_step = 0.0;
  logic clk_ref = 1'b0;

  always begin
    #(ref_period / 2.0) clk_ref = 1'b1;
    #(ref_period / 2.0) clk_ref = 1'b0;
    if (phase_step != 0.0) begin
      #(phase_step);
      phase_step = 0.0;
    end
  end

  // PRODUCT LOGIC AND MODEL
  logic       rst_n = 1'b0;
  logic       sleep = 1'b0;
  logic [2:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic       div_clk, late, clk_out;
  logic [2:0] band;
  logic [1:0] nsel;
  logic       en_analog, en_pump, en_pfd, hold, preset, div_rst, en_out;
  logic [1:0] psel;
  logic       lock, lock_lost, cal_error;
  real        vctrl, f_ring_hz, phase_error_s;

  allstow_ctrl dut (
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

  allstow_pll_model pll (
      .ref_clk      (clk_ref),
      .band         (band),
      .nsel         (nsel),
      .en_analog    (en_analog),
      .en_pump      (en_pump),
      .en_pfd       (en_pfd),
      .en_out       (en_out),
      .hold         (hold),
      .preset       (preset),
      .psel         (psel),
      .div_rst      (div_rst),
      .div_clk      (div_clk),
      .late         (late),
      .clk_out      (clk_out),
      .vctrl        (vctrl),
      .f_ring_hz    (f_ring_hz),
      .phase_error_s(phase_error_s)
  );

  // BENCH START BUILD AND ITS MODEL
  // The transistor loop benches start the logic this way, in band 3 at N = 6.
  logic       bench_rst_n = 1'b0;
  logic       bench_active = 1'b0;  // keeps the bench model's ring off outside its case
  logic       bench_we = 1'b0;
  logic [2:0] bench_addr = '0;
  logic [7:0] bench_wdata = '0;
  logic       bench_div_clk, bench_late, bench_clk_out;
  logic [2:0] bench_band;
  logic [1:0] bench_nsel, bench_psel;
  logic       bench_en_analog, bench_en_pump, bench_en_pfd, bench_hold, bench_preset, bench_div_rst;
  logic       bench_en_out, bench_lock;
  real        bench_vctrl, bench_f_ring_hz, bench_phase_error_s;

  allstow_ctrl #(
      .BIAS_CYCLES(2),
      .RESET_BAND (3'd3),
      .RESET_NSEL (2'd2),
      .BENCH_START(1'b1)
  ) bench_dut (
      .clk_ref  (clk_ref),
      .rst_n    (bench_rst_n),
      .sleep    (1'b0),
      .reg_addr (bench_addr),
      .reg_wdata(bench_wdata),
      .reg_we   (bench_we),
      .reg_rdata(),
      .div_clk  (bench_div_clk),
      .late     (bench_late),
      .band     (bench_band),
      .nsel     (bench_nsel),
      .en_analog(bench_en_analog),
      .en_pump  (bench_en_pump),
      .en_pfd   (bench_en_pfd),
      .hold     (bench_hold),
      .preset   (bench_preset),
      .psel     (bench_psel),
      .div_rst  (bench_div_rst),
      .en_out   (bench_en_out),
      .lock     (bench_lock),
      .lock_lost(),
      .cal_error()
  );

  allstow_pll_model bench_pll (
      .ref_clk      (clk_ref),
      .band         (bench_band),
      .nsel         (bench_nsel),
      .en_analog    (bench_en_analog && bench_active),
      .en_pump      (bench_en_pump),
      .en_pfd       (bench_en_pfd),
      .en_out       (bench_en_out),
      .hold         (bench_hold),
      .preset       (bench_preset),
      .psel         (bench_psel),
      .div_rst      (bench_div_rst),
      .div_clk      (bench_div_clk),
      .late         (bench_late),
      .clk_out      (bench_clk_out),
      .vctrl        (bench_vctrl),
      .f_ring_hz    (bench_f_ring_hz),
      .phase_error_s(bench_phase_error_s)
  );

  // CASE BOOKKEEPING
  int    failures = 0;
  int    cases = 0;
  int    case_failures = 0;
  string case_name = "none";
  string missed[$];
  bit    in_case = 1'b0;
  logic [4:0] monitor_reported = '0;

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    in_case = 1'b1;
    monitor_reported = '0;
  endtask

  task automatic end_case();
    in_case = 1'b0;
    cases++;
    if (case_failures == 0) begin
      $display("PASS %s", case_name);
    end else begin
      $display("MISS %s", case_name);
      missed.push_back(case_name);
    end
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      case_failures++;
      failures++;
      $display("  %s: %s, at %0.1f ns", case_name, what, $realtime);
    end
  endtask

  // MONITORS
  // Each rule is reported once a case, and holds in every case.
  real        en_out_fell = -1.0e9;
  real        lock_fell = 0.0;
  real        clk_out_rose = 0.0;
  real        clk_out_fell = 0.0;

  // A reset stops everything at once, so the rules hold only out of reset.
  task automatic violation(input int rule, input string what);
    if (in_case && rst_n && !monitor_reported[rule]) begin
      monitor_reported[rule] = 1'b1;
      check(1'b0, what);
    end
  endtask

  always @(negedge en_out) en_out_fell = $realtime;
  always @(negedge lock) lock_fell = $realtime;

  always @(en_out, lock) begin
    #0.01;
    if (en_out === 1'b1 && lock !== 1'b1) violation(0, "en_out high without lock");
  end

  // The ring and divider must run on for a reference cycle after en_out falls.
  always @(negedge en_analog, posedge div_rst) begin
    if (en_out !== 1'b0 || $realtime - en_out_fell < ref_period - 0.01)
      violation(1, "ring or divider stopped within a reference cycle of en_out falling");
  end

  always @(posedge clk_out) begin
    if (lock !== 1'b1 && $realtime - lock_fell > ref_period) violation(2, "clk_out running outside lock");
    if (f_ring_hz > 0.0 && $realtime - clk_out_fell < 0.7 * 0.5e9 / f_ring_hz)
      violation(3, "short low pulse on clk_out");
    clk_out_rose = $realtime;
  end

  always @(negedge clk_out) begin
    if (f_ring_hz > 0.0 && $realtime - clk_out_rose < 0.7 * 0.5e9 / f_ring_hz)
      violation(3, "short high pulse on clk_out");
    clk_out_fell = $realtime;
  end

  // Search states seen, for cases that must not search
  bit search_seen = 1'b0;
  bit cold_start_seen = 1'b0;
  int counts_started = 0;
  always @(posedge clk_ref) begin
    if (dut.state == ST_SETTLE) search_seen = 1'b1;
    if (dut.state == ST_COUNT && dut.timer == 10'd255) counts_started++;
    if (dut.state == ST_BIAS) cold_start_seen = 1'b1;
  end

  int gated_edges = 0;
  always @(posedge dut.clk_gated) gated_edges++;

  // TUNING TABLE
  // Read from the same parameter file as the model, to place targets
  // against the bands.
  string params_dir = "model/params";
  real   tune_v[0:POINTS-1];
  real   tune_f[0:7][0:POINTS-1];
  int    tune_points = 0;
  real   window_lo = 0.0;
  real   window_hi = 0.0;

  function automatic bit read_table(input string corner);
    int    file, point, code;
    string line, name, index;
    real   value;
    file = $fopen({params_dir, "/", corner, ".txt"}, "r");
    if (file == 0) return 1'b0;
    tune_points = 0;
    window_lo = 0.0;
    window_hi = 0.0;
    while ($fgets(line, file) > 0) begin
      if (line.len() > 0 && line[0] != "#" && $sscanf(line, "%s %f", name, value) == 2) begin
        // Icarus reads an underscore as part of a number, so the indices
        // are cut out of the name.
        if (name.len() >= 9 && name.substr(0, 5) == "tune_f" && name[7] == "_") begin
          code  = name[6] - "0";
          index = name.substr(8, name.len() - 1);
          point = index.atoi();
          if (code >= 0 && code < 8 && point >= 0 && point < POINTS) tune_f[code][point] = value;
        end else if (name.len() >= 7 && name.substr(0, 5) == "tune_v") begin
          index = name.substr(6, name.len() - 1);
          point = index.atoi();
          if (point >= 0 && point < POINTS) begin
            tune_v[point] = value;
            if (point + 1 > tune_points) tune_points = point + 1;
          end
        end else if (name == "window_lo") begin
          window_lo = value;
        end else if (name == "window_hi") begin
          window_hi = value;
        end
      end
    end
    $fclose(file);
    return tune_points >= 2 && window_hi > window_lo;
  endfunction

  function automatic real band_hz(input int code, input real volts);
    int k;
    k = 0;
    while (k < tune_points - 2 && volts > tune_v[k+1]) k++;
    return tune_f[code][k] + (tune_f[code][k+1] - tune_f[code][k]) * (volts - tune_v[k]) / (tune_v[k+1] - tune_v[k]);
  endfunction

  // Frequency falls as vctrl rises, so a band's top is at V_lo.
  function automatic real band_top(input int code);
    return band_hz(code, window_lo);
  endfunction

  function automatic real band_bottom(input int code);
    return band_hz(code, window_hi);
  endfunction

  function automatic bit reaches(input int code, input real target_hz);
    return target_hz <= band_top(code) && target_hz >= band_bottom(code);
  endfunction

  // vctrl at which a band runs at the target, by bisection
  function automatic real lock_volts(input int code, input real target_hz);
    real low, high, middle;
    low  = window_lo;
    high = window_hi;
    repeat (30) begin
      middle = 0.5 * (low + high);
      if (band_hz(code, middle) > target_hz) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // Band whose middle lies nearest the target
  function automatic int middle_band(input real target_hz);
    real best, distance;
    int  code;
    best = 1.0e30;
    code = 0;
    for (int k = 0; k < 8; k++) begin
      distance = band_hz(k, (window_lo + window_hi) / 2.0) - target_hz;
      if (distance < 0.0) distance = -distance;
      if (distance < best) begin
        best = distance;
        code = k;
      end
    end
    return code;
  endfunction

  // REGISTER PORT
  task automatic write_reg(input logic [2:0] addr, input logic [7:0] data);
    @(negedge clk_ref);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk_ref);
    reg_we = 1'b0;
  endtask

  // reg_rdata follows the address without a clock, also in standby.
  task automatic read_reg(input logic [2:0] addr, output logic [7:0] data);
    reg_addr = addr;
    #0.5;
    data = reg_rdata;
  endtask

  // RESET
  string corner = "typical";

  // The previous case is stopped through standby first. An asynchronous
  // reset would stop the ring with the buffer's enable synchroniser still
  // set, and the buffer would pass a pulse when the ring next starts.
  task automatic reset_pll(input string corner_name, input real period, input real c1_volts);
    int waited;
    if (rst_n && en_analog) begin
      reg_we = 1'b0;
      sleep  = 1'b1;
      `WAIT_FOR(dut.state == ST_STANDBY, 20, waited)
      repeat (2) @(posedge clk_ref);
    end
    rst_n  = 1'b0;
    sleep  = 1'b0;
    reg_we = 1'b0;
    corner = corner_name;
    pll.release_divider();
    repeat (2) @(posedge clk_ref);
    ref_period = period;

    // The model's PFD learns the reference period only while enabled and in
    // steps below 2:1, so it is told when the bench moves the reference.
    pll.u_pfd.ref_period = period * 1.0e-9;
    pll.load_params({params_dir, "/", corner_name, ".txt"});
    pll.set_c1(c1_volts);
    repeat (3) @(posedge clk_ref);
    #1 rst_n = 1'b1;
    search_seen = 1'b0;
    cold_start_seen = 1'b0;
    counts_started = 0;
  endtask


  // The ratio whose reference stays nearest 133.33 MHz, for a target
  function automatic int ratio_for(input real target_hz);
    int ratio;
    ratio = $rtoi(target_hz / 133.33e6 + 0.5);
    if (ratio < 4) ratio = 4;
    if (ratio > 6) ratio = 6;
    return ratio;
  endfunction

  // Power-up and cold start at a ratio; cycles counts from reset.
  task automatic power_up(input string corner_name, input int ratio, input real target_hz, input real c1_volts,
                          output int cycles);
    int more;
    reset_pll(corner_name, 1.0e9 * ratio / target_hz, c1_volts);
    repeat (2) @(posedge clk_ref);
    write_reg(ADDR_CTRL, 8'(ratio - 4));
    `WAIT_FOR(lock || cal_error, 2600, more)
    cycles = more + 4;
  endtask

  // Locked at 800 MHz on the corner's model, from a cold start
  task automatic locked_at_800(input string corner_name);
    int cycles;
    power_up(corner_name, 6, 800.0e6, 0.0, cycles);
    check(lock && !cal_error, "cold start at N = 6 locks");
    repeat (4) @(posedge clk_ref);
  endtask

  // CASES
  logic [7:0] value;
  logic [7:0] value_high;
  int         cycles;
  int         more;
  int         code;
  real        target;
  real        time_mark;
  real        count_period;
  real        out_fall, pump_fall, hold_rise, analog_fall, analog_rise, hold_fall, release_rise, lock_rise;
  int         held_band;
  string      corners[3] = '{"typical", "slow", "fast"};
  bit         table_ok;
  bit         lock_seen;

  // Cold start and lock on a corner's model
  task automatic cold_start_case(input string corner_name, input int ratio);
    real target_hz;
    target_hz = ratio * 133.33e6;
    begin_case($sformatf("cold start N = %0d, %s", ratio, corner_name));
    if (!read_table(corner_name)) begin
      check(1'b0, $sformatf("no model parameters for %s", corner_name));
    end else begin
      power_up(corner_name, ratio, target_hz, 0.0, cycles);
      check(lock && !cal_error, "lock without calibration error");
      check(reaches(band, target_hz), $sformatf("band %0d reaches %0.1f MHz", band, target_hz / 1.0e6));
      check(cycles * ref_period < 15000.0, $sformatf("lock %0.2f us after reset", cycles * ref_period / 1000.0));
      $display("  lock %0.2f us after reset in band %0d", cycles * ref_period / 1000.0, band);
      @(posedge clk_ref);
      #1 check(en_out, "en_out one cycle after lock");
      read_reg(ADDR_STATUS, value);
      check(value[3:0] == 4'b1001 && value[7:4] == ST_RUN, $sformatf("STATUS %02h", value));
      repeat (600) @(posedge clk_ref);
      check(lock && en_out && !lock_lost, "lock held over two count windows");
    end
    end_case();
  endtask

  // Calibration against a target placed by the reference. The loop is sized
  // for 133.33 MHz, so lock is judged only where the reference lies within
  // 90 to 180 MHz, and elsewhere the search's outcome alone.
  task automatic target_case(input string name, input real target_hz, input bit reachable);
    int  ratio;
    real reference_hz;
    bit  closes;
    ratio = ratio_for(target_hz);
    reference_hz = target_hz / ratio;
    closes = reference_hz > 90.0e6 && reference_hz < 180.0e6;
    begin_case($sformatf("%s (%0.1f MHz, N = %0d), %s", name, target_hz / 1.0e6, ratio, corner));
    if (reachable && !closes) begin
      reset_pll(corner, 1.0e9 / reference_hz, 0.0);
      repeat (2) @(posedge clk_ref);
      write_reg(ADDR_CTRL, 8'(ratio - 4));
      `WAIT_FOR(dut.state == ST_RUN || cal_error, 2600, cycles)
      check(dut.cal_done && !cal_error, "search ends on a code without calibration error");
      check(reaches(band, target_hz), $sformatf("band %0d reaches the target", band));
    end else if (reachable) begin
      power_up(corner, ratio, target_hz, 0.0, cycles);
      check(lock && !cal_error, "lock without calibration error");
      check(reaches(band, target_hz), $sformatf("band %0d reaches the target", band));
      check(cycles * NOMINAL_PERIOD < 15000.0, $sformatf("lock %0d cycles after reset", cycles));
    end else begin
      power_up(corner, ratio, target_hz, 0.0, cycles);
      check(cal_error && !lock, "calibration error");
      repeat (4) @(posedge clk_ref);
      #1;
      check(dut.state == ST_FAIL && !en_pump && !en_pfd && !en_out && preset && psel == 2'b00,
            "loop left open with vctrl preset to mid-window");
      lock_seen = 1'b0;
      repeat (300) begin
        @(posedge clk_ref);
        lock_seen |= lock | en_out;
      end
      check(!lock_seen && cal_error, "no lock after the error");
    end
    end_case();
  endtask

  initial begin
    void'($value$plusargs("params=%s", params_dir));

    // REGISTERS
    // The reference is slowed so that the first count, code 4 at N = 4, comes
    // to about 640 and every bit of COUNT_HI is seen.
    begin_case("registers");
    void'(read_table("typical"));
    count_period = 640.0 * 4.0 / (256.0 * band_hz(4, 0.5 * (window_lo + window_hi))) * 1.0e9;
    reset_pll("typical", count_period, 0.0);
    repeat (4) @(posedge clk_ref);
    read_reg(ADDR_CTRL, value);
    check(value == 8'h02, $sformatf("CTRL reset value %02h", value));
    read_reg(ADDR_BAND, value);
    check(value == 8'h04, "BAND reads the first search code");
    read_reg(ADDR_STATUS, value);
    check(value == {ST_BIAS, 4'b0000}, $sformatf("STATUS in the bias wait %02h", value));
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
    check(band == 3'd4, "override takes effect only at a restart");
    write_reg(ADDR_CTRL, 8'h00);
    read_reg(ADDR_CTRL, value);
    check(value == 8'h00 && nsel == 2'd0, "ratio write of N = 4");
    `WAIT_FOR(dut.state == ST_COUNT, 200, cycles)
    `WAIT_FOR(dut.state == ST_DECIDE, 300, cycles)
    target = 256.0 * f_ring_hz * count_period * 1.0e-9 / 4.0;
    read_reg(ADDR_COUNT_LO, value);
    read_reg(ADDR_COUNT_HI, value_high);
    check(value_high[7:2] == 0 && {value_high[1:0], value} == dut.last_count[9:0] && !dut.last_count[10],
          "COUNT_HI and COUNT_LO read the last count");
    check($itor({value_high[1:0], value}) > target - 3.0 && $itor({value_high[1:0], value}) < target + 3.0,
          $sformatf("count %0d against %0.1f from the ring", {value_high[1:0], value}, target));
    check(value_high[1], "count above 511 reaches bit 9");
    write_reg(ADDR_CTRL, 8'h1A);
    read_reg(ADDR_CTRL, value);
    check(value == 8'h0A, "restart bit reads zero");
    repeat (2) @(posedge clk_ref);
    read_reg(ADDR_BAND, value);
    check(value == 8'h05 && band == 3'd5, "override code in use after the restart");
    write_reg(ADDR_BAND, 8'h03);
    read_reg(ADDR_BAND, value);
    check(value == 8'h03, "BAND write reaches band in override");
    end_case();

    // COLD START AT EVERY CORNER
    foreach (corners[i]) begin
      for (int ratio = 4; ratio <= 6; ratio++) cold_start_case(corners[i], ratio);
    end

    // TARGETS AGAINST THE BANDS
    // Targets 2 % inside each band's ends, in the middle of each overlap,
    // and 10 % outside every band.
    foreach (corners[i]) begin
      corner = corners[i];
      table_ok = read_table(corner);
      if (!table_ok) begin
        begin_case($sformatf("targets, %s", corner));
        check(1'b0, $sformatf("no model parameters for %s", corner));
        end_case();
      end else begin
        if (corner == "typical") begin
          for (int k = 0; k < 8; k++) begin
            target_case($sformatf("top of band %0d", k), 0.98 * band_top(k), 1'b1);
            target_case($sformatf("bottom of band %0d", k), 1.02 * band_bottom(k), 1'b1);
          end
          for (int k = 0; k < 7; k++) begin
            if (band_bottom(k) < band_top(k + 1))
              target_case($sformatf("overlap of bands %0d and %0d", k, k + 1),
                          0.5 * (band_bottom(k) + band_top(k + 1)), 1'b1);
          end
        end else begin
          target_case("top of band 0", 0.98 * band_top(0), 1'b1);
          target_case("bottom of band 7", 1.02 * band_bottom(7), 1'b1);
        end
        target_case("target above every band", 1.1 * band_top(0), 1'b0);
        target_case("target below every band", 0.9 * band_bottom(7), 1'b0);
      end
    end
    corner = "typical";
    void'(read_table("typical"));

    // BENCH START
    // The loop bench starts from an operating point, biased and with C1 at
    // its lock point, and writes its band on the 4th edge after reset, ahead
    // of the release on the 7th.
    begin_case("bench start at N = 6, band written before the release");
    code = middle_band(800.0e6);
    ref_period = NOMINAL_PERIOD;
    bench_pll.u_pfd.ref_period = NOMINAL_PERIOD * 1.0e-9;
    bench_pll.load_params({params_dir, "/typical.txt"});
    bench_pll.set_c1(lock_volts(code, 800.0e6));
    bench_pll.set_param("bias_settle_s", 1.0e-9);
    bench_active = 1'b1;
    @(negedge clk_ref);
    bench_rst_n = 1'b1;
    check(bench_band == 3'd3 && bench_nsel == 2'd2 && bench_en_analog && bench_div_rst, "reset values, ring running");
    cycles = 0;
    lock_seen = 1'b0;
    while (!bench_en_pump && cycles < 20) begin
      @(posedge clk_ref);
      #1 cycles++;
      if (bench_preset || bench_hold) lock_seen = 1'b1;
      if (cycles == 3) begin
        bench_addr  = ADDR_BAND;
        bench_wdata = 8'(code);
        bench_we    = 1'b1;
      end else begin
        bench_we = 1'b0;
      end
    end
    check(cycles == 6 && bench_div_rst && bench_en_pfd && bench_en_analog,
          $sformatf("pumps and PFD on at edge %0d, divider still held", cycles));
    @(posedge clk_ref);
    #1 cycles++;
    check(!bench_div_rst && bench_en_pfd, $sformatf("divider released one edge later, on edge %0d", cycles));
    check(!lock_seen && !bench_preset && !bench_hold, "no preset and no hold");
    check(bench_band == 3'(code), $sformatf("band %0d at the release", bench_band));
    `WAIT_FOR(bench_lock, 600, more)
    check(bench_lock, $sformatf("lock %0d cycles after reset", cycles + more));
    @(posedge clk_ref);
    #1 check(bench_en_out && bench_band == 3'(code), "en_out one cycle after lock");
    bench_rst_n = 1'b0;
    bench_active = 1'b0;
    end_case();

    // OVERRIDE FROM POWER-UP
    begin_case("override from power-up with C1 discharged");
    code = middle_band(800.0e6);
    reset_pll("typical", NOMINAL_PERIOD, 0.0);
    repeat (2) @(posedge clk_ref);
    write_reg(ADDR_BAND, 8'(code));
    write_reg(ADDR_CTRL, 8'h1A);
    `WAIT_FOR(en_analog && preset, 6, cycles)
    check(preset && psel == 2'b00 && !en_pump && !hold, "vctrl preset to mid-window with the pumps off");
    `WAIT_FOR(en_pump, 200, cycles)
    check(en_pump && !preset && div_rst && band == 3'(code), "pumps on with the given code, divider held");
    @(posedge clk_ref);
    #1 check(!div_rst, "divider released one cycle after the pumps");
    check(vctrl > 0.45 * (window_lo + window_hi) && vctrl < 0.55 * (window_lo + window_hi),
          $sformatf("vctrl %0.3f V at the release", vctrl));
    check(!search_seen, "no band search");
    `WAIT_FOR(lock || cal_error, LOCK_TIMEOUT_CYCLES + 10, cycles)
    check(lock && !cal_error, $sformatf("lock %0.2f us after the release", cycles * ref_period / 1000.0));
    end_case();

    // LOSS OF LOCK WHILE RUNNING
    begin_case("loss of lock while running");
    locked_at_800("typical");
    write_reg(ADDR_STATUS, 8'h02);
    cold_start_seen = 1'b0;
    @(posedge clk_ref);
    phase_step = 3.0;
    `WAIT_FOR(!lock, 40, cycles)
    check(!lock && !en_out && lock_lost, "phase step drops lock and en_out");
    read_reg(ADDR_STATUS, value);
    check(value[1:0] == 2'b10, "STATUS shows the sticky loss");
    `WAIT_FOR(lock, RELOCK_TIMEOUT_CYCLES + 10, cycles)
    check(lock && !cold_start_seen, $sformatf("lock regained in %0.2f us without a cold start",
                                               cycles * ref_period / 1000.0));
    @(posedge clk_ref);
    #1 check(en_out && lock_lost, "en_out back on, sticky flag kept");
    write_reg(ADDR_STATUS, 8'h02);
    check(!lock_lost, "LOST cleared by writing one");
    end_case();

    // RATIO CHANGE WHILE RUNNING
    begin_case("ratio change while running");
    locked_at_800("typical");
    write_reg(ADDR_CTRL, 8'h01);
    check(!en_out, "en_out falls on the write");
    `WAIT_FOR(dut.state == ST_SETTLE, BIAS_CYCLES + 10, cycles)
    check(dut.state == ST_SETTLE && !dut.cal_done, "calibration restarted");
    `WAIT_FOR(lock || cal_error, 2000, cycles)
    check(lock && nsel == 2'd1 && reaches(band, 666.67e6), $sformatf("lock at N = 5 in band %0d", band));
    end_case();

    // STANDBY AND WAKE
    begin_case("standby and wake after 100 us");
    locked_at_800("typical");
    held_band = band;
    @(negedge clk_ref);
    sleep = 1'b1;
    `WAIT_FOR(!en_out, 10, cycles)
    out_fall = $realtime;
    `WAIT_FOR(!en_pump, 10, cycles)
    pump_fall = $realtime;
    `WAIT_FOR(hold, 10, cycles)
    hold_rise = $realtime;
    `WAIT_FOR(!en_analog, 10, cycles)
    analog_fall = $realtime;
    check(out_fall < pump_fall - ref_period + 0.01, "output stopped a cycle before the pumps");
    check(pump_fall <= hold_rise, "pumps off before hold");
    check(hold_rise < analog_fall, "hold before the ring and bias");
    repeat (2) @(posedge clk_ref);
    #1 check(!en_pfd && div_rst && hold && !lock && !en_out, "pfd reference off, divider held, C1 held");
    repeat (4) @(posedge clk_ref);
    more = gated_edges;
    repeat (100) @(posedge clk_ref);
    check(gated_edges == more, "logic clock stopped");
    write_reg(ADDR_BAND, 8'h00);
    check(gated_edges == more + 1, "a register write opens the clock for one cycle");
    read_reg(ADDR_STATUS, value);
    check(value[7:4] == ST_STANDBY, "STATUS reads standby without a clock");
    #(100000.0);
    cold_start_seen = 1'b0;
    @(negedge clk_ref);
    sleep = 1'b0;
    `WAIT_FOR(en_analog, 10, cycles)
    analog_rise = $realtime;
    check(en_analog && hold, "bias and ring on with hold still open");
    `WAIT_FOR(!hold, WAKE_CYCLES + 10, cycles)
    hold_fall = $realtime;
    check(hold_fall - analog_rise > WAKE_CYCLES * ref_period - 0.01, "bias wait before hold closes");
    `WAIT_FOR(!div_rst, 10, cycles)
    release_rise = $realtime;
    check(release_rise > hold_fall && en_pump && en_pfd, "divider realigned and pumps on after hold");
    `WAIT_FOR(lock || cold_start_seen, RELOCK_TIMEOUT_CYCLES + 10, cycles)
    check(lock && !cold_start_seen && band == 3'(held_band), "relock in the held band");
    $display("  relock %0.2f us after the wake request", ($realtime - analog_rise + 3.0 * ref_period) / 1000.0);
    @(posedge clk_ref);
    #1 check(en_out, "output after lock");
    end_case();

    // SHORT STANDBY
    begin_case("short standby of 3 us");
    locked_at_800("typical");
    held_band = band;
    @(negedge clk_ref);
    sleep = 1'b1;
    time_mark = $realtime;
    `WAIT_FOR(dut.state == ST_STANDBY, 10, cycles)
    #(3000.0 - ($realtime - time_mark));
    cold_start_seen = 1'b0;
    sleep = 1'b0;
    `WAIT_FOR(en_analog, 10, cycles)
    analog_rise = $realtime;
    check(en_analog && hold, "bias and ring on with hold still open");
    `WAIT_FOR(!hold, WAKE_CYCLES + 10, cycles)
    hold_fall = $realtime;
    check(hold_fall - analog_rise > WAKE_CYCLES * ref_period - 0.01, "full bias wait after a short standby");
    `WAIT_FOR(lock || cold_start_seen, RELOCK_TIMEOUT_CYCLES + 10, cycles)
    check(lock && !cold_start_seen && band == 3'(held_band), "relock in the held band");
    end_case();

    // A sleep pulse shorter than the entry still runs the whole entry and the
    // whole wake wait, so the hold buffer has restored the vctrl side first.
    begin_case("sleep pulse of two cycles");
    locked_at_800("typical");
    held_band = band;
    @(negedge clk_ref);
    sleep = 1'b1;
    repeat (2) @(negedge clk_ref);
    sleep = 1'b0;
    cold_start_seen = 1'b0;
    `WAIT_FOR(hold, 10, cycles)
    hold_rise = $realtime;
    `WAIT_FOR(!hold, WAKE_CYCLES + 10, cycles)
    hold_fall = $realtime;
    check(hold_fall - hold_rise > (WAKE_CYCLES + 1) * ref_period - 0.01,
          $sformatf("hold open %0.1f ns", hold_fall - hold_rise));
    `WAIT_FOR(lock || cold_start_seen, RELOCK_TIMEOUT_CYCLES + 10, cycles)
    check(lock && !cold_start_seen && band == 3'(held_band), "relock in the held band");
    end_case();

    // STANDBY BY REGISTER
    begin_case("standby by the CTRL register");
    locked_at_800("typical");
    write_reg(ADDR_CTRL, 8'h06);
    `WAIT_FOR(dut.state == ST_STANDBY, 10, cycles)
    repeat (20) @(posedge clk_ref);
    #1 check(dut.state == ST_STANDBY && !en_analog && hold, "standby entered");
    cold_start_seen = 1'b0;
    write_reg(ADDR_CTRL, 8'h02);
    `WAIT_FOR(lock || cold_start_seen, RELOCK_TIMEOUT_CYCLES + WAKE_CYCLES + 10, cycles)
    check(lock && !cold_start_seen, "relock after the standby bit is cleared");
    end_case();

    // RATIO CHANGE IN STANDBY
    begin_case("ratio change in standby");
    locked_at_800("typical");
    sleep = 1'b1;
    `WAIT_FOR(dut.state == ST_STANDBY, 10, cycles)
    repeat (10) @(posedge clk_ref);
    write_reg(ADDR_CTRL, 8'h00);
    repeat (10) @(posedge clk_ref);
    sleep = 1'b0;
    `WAIT_FOR(dut.state == ST_BIAS || dut.state == ST_WAKE, 10, cycles)
    check(dut.state == ST_BIAS && !dut.cal_done, "wake starts a cold start");
    `WAIT_FOR(lock || cal_error, 2000, cycles)
    check(lock && nsel == 2'd0 && reaches(band, 533.33e6), $sformatf("lock at N = 4 in band %0d", band));
    end_case();

    // STANDBY BEFORE LOCK
    begin_case("standby before lock");
    reset_pll("typical", NOMINAL_PERIOD, 0.0);
    `WAIT_FOR(dut.state == ST_COUNT, 200, cycles)
    sleep = 1'b1;
    `WAIT_FOR(dut.state == ST_STANDBY, 10, cycles)
    repeat (20) @(posedge clk_ref);
    #1 check(!en_analog && hold && !en_out, "standby entered from the search");
    sleep = 1'b0;
    `WAIT_FOR(dut.state == ST_BIAS || dut.state == ST_WAKE, 10, cycles)
    check(dut.state == ST_BIAS, "wake starts a cold start");
    `WAIT_FOR(lock || cal_error, 2000, cycles)
    check(lock && reaches(band, 800.0e6), "lock after the cold start");
    end_case();

    // RELOCK TIMEOUT
    // C1 is moved to a rail in standby, further than relock can slew in 2 us.
    begin_case("relock timeout");
    locked_at_800("typical");
    sleep = 1'b1;
    `WAIT_FOR(dut.state == ST_STANDBY, 10, cycles)
    repeat (10) @(posedge clk_ref);
    pll.set_c1(1.2);
    cold_start_seen = 1'b0;
    sleep = 1'b0;
    `WAIT_FOR(en_pump, WAKE_CYCLES + 10, cycles)
    `WAIT_FOR(lock || cold_start_seen, RELOCK_TIMEOUT_CYCLES + 10, cycles)
    check(!lock && cold_start_seen && cycles >= RELOCK_TIMEOUT_CYCLES - 1 && cycles <= RELOCK_TIMEOUT_CYCLES + 3,
          $sformatf("cold start %0d cycles after the pumps, without lock", cycles));
    `WAIT_FOR(lock || cal_error, 2000, cycles)
    check(lock && !cal_error, "lock after the fallback");
    end_case();

    // STOPPED DIVIDER
    for (int level = 1; level >= 0; level--) begin
      begin_case(level ? "divider stuck high in lock" : "divider stuck low in lock");
      locked_at_800("typical");
      pll.stop_divider(1'(level));
      `WAIT_FOR(!lock, 300, cycles)
      check(!lock && !en_out && lock_lost, $sformatf("lock and en_out dropped after %0d cycles", cycles));
      lock_seen = 1'b0;
      cold_start_seen = 1'b0;
      cycles = 0;
      while (!cal_error && cycles < 2400) begin
        @(posedge clk_ref);
        #1 cycles++;
        lock_seen |= lock | en_out;
      end
      check(!lock_seen, "never locked on a stopped divider");
      check(cold_start_seen && cal_error && dut.state == ST_FAIL,
            "relock timeout, then a cold start that ends in a calibration error");
      pll.release_divider();
      write_reg(ADDR_CTRL, 8'h12);
      `WAIT_FOR(!cal_error, 4, cycles)
      `WAIT_FOR(lock || cal_error, 2000, cycles)
      check(lock && !cal_error, "lock after the divider runs again");
      end_case();
    end

    // The PFD of the first build kept late low on a stopped divider, so the
    // count alone must drop lock and keep it from coming back.
    begin_case("divider stuck high with late held low");
    locked_at_800("typical");
    force dut.late = 1'b0;
    pll.stop_divider(1'b1);
    `WAIT_FOR(!lock, 300, cycles)
    check(!lock && !en_out && lock_lost, $sformatf("count window drops lock after %0d cycles", cycles));
    lock_seen = 1'b0;
    cold_start_seen = 1'b0;
    cycles = 0;
    while (!cal_error && cycles < 2400) begin
      @(posedge clk_ref);
      #1 cycles++;
      lock_seen |= lock | en_out;
    end
    check(!lock_seen, "never locked on a stopped divider");
    check(cold_start_seen && cal_error && dut.state == ST_FAIL,
          "relock timeout, then a cold start that ends in a calibration error");
    release dut.late;
    pll.release_divider();
    end_case();

    begin_case("divider stuck low before the first lock");
    reset_pll("typical", NOMINAL_PERIOD, 0.0);
    `WAIT_FOR(en_pump, 2000, cycles)
    pll.stop_divider(1'b0);
    lock_seen = 1'b0;
    cycles = 0;
    while (!cal_error && cycles < LOCK_TIMEOUT_CYCLES + 20) begin
      @(posedge clk_ref);
      #1 cycles++;
      lock_seen |= lock | en_out;
    end
    check(!lock_seen && cal_error && cycles >= LOCK_TIMEOUT_CYCLES - 2 && cycles <= LOCK_TIMEOUT_CYCLES + 2,
          $sformatf("calibration error %0d cycles after the pumps", cycles));
    repeat (2) @(posedge clk_ref);
    #1 check(!en_pump && !en_pfd && preset, "loop opened after the timeout");
    pll.release_divider();
    end_case();

    // COUNT CEILING
    // A bias eight times slower than the wait leaves the divider free-running
    // through the first count. set_param is the model's own loader step.
    begin_case("free-running divider counts above the ceiling");
    reset_pll("typical", NOMINAL_PERIOD, 0.0);
    pll.set_param("bias_settle_s", 8.0e-6);
    `WAIT_FOR(cal_error || lock, 2000, cycles)
    read_reg(ADDR_COUNT_LO, value);
    read_reg(ADDR_COUNT_HI, value_high);
    $display("  first count %0d, read %0d", dut.last_count, {value_high[1:0], value});
    check(cal_error && !lock && dut.state == ST_FAIL, "calibration error, loop left open");
    check(dut.last_count > 864 && counts_started == 1, "error on the first count, no band kept");
    check(dut.last_count < 1024 || {value_high[1:0], value} == 10'h3FF, "COUNT saturates at 1023");
    pll.load_params({params_dir, "/typical.txt"});
    end_case();

    if (missed.size() != 0) begin
      $display("listed misses:");
      foreach (missed[i]) $display("  %s", missed[i]);
    end
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

  initial begin
    #30ms;
    $display("testbench timed out in %s", case_name);
    $display("failures = %0d", failures + 1);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
