`timescale 1ns / 1ps

module allstow_model_tb;

  // BENCH SETTINGS
  string params_path;
  string drift_path;
  int    ratio = 6;
  real   step_ps = 100.0;
  real   frequency_step = 2e-3;  // relative, reference
  real   standby_us = 100.0;
  int    step_cycles = 400;
  int    settle_chunk = 40;     // cycles
  int    settle_limit = 4000;   // cycles, 30 us
  real   settle_ps = 0.5;       // change of the chunk mean
  int    failures = 0;

  // REFERENCE
  real  period_ns = 7.5;
  real  shift_ns = 0.0;
  logic clk_ref = 1'b0;

  always begin
    real used;
    used = shift_ns;
    #(period_ns / 2 + used);
    shift_ns = shift_ns - used;
    clk_ref = 1'b1;
    #(period_ns / 2);
    clk_ref = 1'b0;
  end

  // LOGIC AND MODEL
  logic       rst_n = 1'b0;
  logic       sleep = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic       div_clk;
  logic       late;
  logic [2:0] band;
  logic [1:0] nsel;
  logic       en_analog, en_pump, en_pfd, hold, preset, div_rst, en_out;
  logic [1:0] psel;
  logic       lock, lock_lost, cal_error;
  logic       clk_out;
  real        vctrl, f_ring_hz, phase_error_s;

  allstow_ctrl u_ctrl (.*);

  allstow_pll_model u_pll (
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

  // CHECKS
  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures = failures + 1;
      $display("FAIL %0t ns: %s", $realtime, what);
    end
  endtask

  // en_out may trail the lock flag's fall by the logic's own cycle.
  logic lock_before = 1'b0;
  always @(posedge clk_ref) begin
    if (rst_n) check(!en_out || lock || lock_before, "en_out high without lock");
    lock_before <= lock;
  end

  bit watch_loss = 1'b0;
  always @(posedge lock_lost) if (watch_loss) check(1'b0, "loss of lock");
  always @(posedge cal_error) check(1'b0, "calibration error");

  task automatic figure(input string name, input real value);
    $display("figure %s %g", name, value);
  endtask

  task automatic wait_lock(input real limit_us, output real taken_us);
    real start;
    start = $realtime;
    taken_us = -1.0;
    fork : waiting
      begin
        @(posedge lock);
        taken_us = ($realtime - start) / 1000.0;
      end
      begin
        #(limit_us * 1000.0);
      end
    join_any
    disable waiting;
  endtask

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge clk_ref);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge clk_ref);
    reg_we = 1'b0;
  endtask

  // PHASE ERROR RECORD
  task automatic record(input string name, input int first, input int cycles, output real final_error_ps,
                        output real peak_ps);
    real value;
    final_error_ps = 0.0;
    peak_ps = 0.0;
    for (int k = 0; k < cycles; k++) begin
      @(posedge clk_ref);
      #(period_ns / 2);
      value = phase_error_s * 1e12;
      $display("%s %0d %.3f", name, first + k, value);
      if ((value < 0 ? -value : value) > (peak_ps < 0 ? -peak_ps : peak_ps)) peak_ps = value;
      if (k >= cycles - 20) final_error_ps = final_error_ps + value / 20.0;
    end
  endtask

  // The record runs on in chunks until the mean of the last 20 cycles moves by no more than
  // settle_ps from one chunk to the next, because a loop with a slow integral tail is still
  // moving after a fixed length. A loop still moving at settle_limit cycles ends there unsettled.
  task automatic record_settled(input string name, input int least, output real final_error_ps, output real peak_ps,
                                output bit settled);
    real previous, chunk_peak;
    int  done;
    record(name, 0, least, final_error_ps, peak_ps);
    done = least;
    do begin
      previous = final_error_ps;
      record(name, done, settle_chunk, final_error_ps, chunk_peak);
      done = done + settle_chunk;
      if ((chunk_peak < 0 ? -chunk_peak : chunk_peak) > (peak_ps < 0 ? -peak_ps : peak_ps)) peak_ps = chunk_peak;
      settled = (final_error_ps - previous <= settle_ps) && (previous - final_error_ps <= settle_ps);
    end while (!settled && done < settle_limit);
  endtask

  task automatic standby(input real length_us, input string reload, input real limit_us, output real relock_us);
    sleep = 1'b1;
    wait (!en_analog);
    #(length_us * 500.0);
    if (reload != "") u_pll.load_params(reload);
    #(length_us * 500.0);
    sleep = 1'b0;
    wait_lock(limit_us, relock_us);
  endtask

  // SEQUENCE
  real taken, final_error, peak, offset, unused;
  bit  settled;

  initial begin
    if (!$value$plusargs("params=%s", params_path)) begin
      $display("FAIL: no +params=FILE");
      $fatal(1);
    end
    if (!$value$plusargs("drift=%s", drift_path)) drift_path = "";
    void'($value$plusargs("ratio=%d", ratio));
    void'($value$plusargs("step_ps=%f", step_ps));
    void'($value$plusargs("standby_us=%f", standby_us));
    u_pll.load_params(params_path);
    u_pll.set_c1(0.0);

    // COLD START
    repeat (4) @(posedge clk_ref);
    #1 rst_n = 1'b1;
    // the write waits for the logic's reset synchroniser
    repeat (3) @(posedge clk_ref);
    if (ratio != 6) write_register(3'd0, (ratio == 4) ? 8'h00 : 8'h01);
    wait_lock(20.0, taken);
    check(taken > 0, "no lock after cold start within 20 us");
    check(taken > 0 && taken <= 15.0, "cold start over 15 us");
    figure("coldstart_us", taken + 4 * period_ns / 1000.0);
    figure("band", band);
    check(nsel == ((ratio == 4) ? 2'b00 : (ratio == 5) ? 2'b01 : 2'b10), "ratio not applied");
    if (taken < 0) begin
      $display("failures %0d", failures);
      $fatal(1);
    end
    watch_loss = 1'b1;
    #2000;
    record_settled("settled", 20, offset, unused, settled);
    check(settled, "phase error still moving before the phase step");
    figure("vctrl_v", vctrl);
    figure("f_ring_hz", f_ring_hz);
    figure("static_offset_ps", offset);
    check(offset < 50 && offset > -50, "static phase offset over 50 ps");

    // PHASE STEP
    @(posedge clk_ref);
    #(period_ns / 4);
    shift_ns = step_ps / 1000.0;
    record_settled("phase", step_cycles, final_error, peak, settled);
    figure("phase_peak_ps", peak);
    check(final_error - offset < 20 && final_error - offset > -20, "phase step not settled within 20 ps");
    check(lock, "lock lost after the phase step");

    // PHASE STEP BACK
    // The reference returns by the same step, early, so the loop corrects it through the other sign of vbp - vctrl.
    @(posedge clk_ref);
    #(period_ns / 4);
    shift_ns = -step_ps / 1000.0;
    record_settled("phase_back", step_cycles, final_error, peak, settled);
    figure("phase_back_peak_ps", peak);
    check(final_error - offset < 20 && final_error - offset > -20, "phase step back not settled within 20 ps");
    check(lock, "lock lost after the phase step back");

    // FREQUENCY STEP
    period_ns = 7.5 / (1.0 + frequency_step);
    record_settled("frequency", step_cycles, final_error, peak, settled);
    figure("frequency_peak_ps", peak);
    check(final_error - offset < 20 && final_error - offset > -20, "frequency step not settled within 20 ps");
    check(lock, "lock lost after the frequency step");
    period_ns = 7.5;
    record_settled("frequency_back", step_cycles, final_error, peak, settled);

    // STANDBY AND WAKE
    watch_loss = 1'b0;
    standby(standby_us, "", 5.0, taken);
    check(taken > 0 && taken <= 1.5, "relock after standby over 1.5 us");
    figure("relock_us", taken);
    if (taken > 0) begin
      #1000;
      standby(3.0, "", 5.0, taken);
      check(taken > 0 && taken <= 1.5, "relock after a short standby over 1.5 us");
      figure("relock_short_us", taken);
    end

    // TEMPERATURE MOVE IN STANDBY
    if (drift_path != "" && taken > 0) begin
      #1000;
      standby(standby_us, drift_path, 20.0, taken);
      figure("drift_relock_us", taken);
      check(taken > 0, "no lock within 20 us after the temperature move");
    end

    $display("failures %0d", failures);
    if (failures > 0) $fatal(1);
    $finish;
  end

endmodule
