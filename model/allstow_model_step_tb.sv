`timescale 1ns / 1ps

module allstow_model_step_tb;

  string params_path;
  int    band_code = 0;
  int    nsel_code = 2;
  real   vctrl_start = 0.5;
  real   step_ps = 200.0;
  int    cycles = 100;
  real   frequency_step = 0.0;  // relative rise of the reference's frequency
  int    frequency_cycle = 0;   // record after which the reference's period changes
  int    locked = 0;            // start in lock at vctrl instead of from the divider's release

  // REFERENCE
  real  period_ns = 7.5;
  real  shift_ns = 0.0;
  logic clk_ref = 1'b0;
  logic released = 1'b0;
  int   rises = 0;  // reference edges since the divider's release, the first is record 0

  // The period from the edge of record frequency_cycle to the next one is the first at the new frequency.
  always begin
    real used;
    used = shift_ns;
    #(period_ns / 2 + used);
    shift_ns = shift_ns - used;
    clk_ref = 1'b1;
    if (released) begin
      if (rises == frequency_cycle && frequency_step != 0.0) period_ns = period_ns / (1.0 + frequency_step);
      rises++;
    end
    #(period_ns / 2);
    clk_ref = 1'b0;
  end

  // MODEL IN THE RUN STATE
  logic [2:0] band;
  logic [1:0] nsel;
  logic       en_analog = 1'b0;
  logic       en_pump = 1'b0;
  logic       en_pfd = 1'b0;
  logic       div_rst = 1'b1;
  logic       div_clk, late, clk_out;
  real        vctrl, f_ring_hz, phase_error_s;

  allstow_pll_model u_pll (
      .ref_clk      (clk_ref),
      .band         (band),
      .nsel         (nsel),
      .en_analog    (en_analog),
      .en_pump      (en_pump),
      .en_pfd       (en_pfd),
      .en_out       (1'b0),
      .hold         (1'b0),
      .preset       (1'b0),
      .psel         (2'b00),
      .div_rst      (div_rst),
      .div_clk      (div_clk),
      .late         (late),
      .clk_out      (clk_out),
      .vctrl        (vctrl),
      .f_ring_hz    (f_ring_hz),
      .phase_error_s(phase_error_s)
  );

  initial begin
    if (!$value$plusargs("params=%s", params_path)) begin
      $display("FAIL: no +params=FILE");
      $fatal(1);
    end
    void'($value$plusargs("band=%d", band_code));
    void'($value$plusargs("nsel=%d", nsel_code));
    void'($value$plusargs("vctrl=%f", vctrl_start));
    void'($value$plusargs("step_ps=%f", step_ps));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("frequency_step=%f", frequency_step));
    void'($value$plusargs("frequency_cycle=%d", frequency_cycle));
    void'($value$plusargs("locked=%d", locked));
    band = band_code[2:0];
    nsel = nsel_code[1:0];
    u_pll.load_params(params_path);
    u_pll.set_c1(vctrl_start);

    // The transistor bench starts with vbp at its equilibrium, so the bias wait is skipped.
    u_pll.u_bias.settle_s = 0.0;
    en_analog = 1'b1;
    if (locked != 0) begin
      // In lock the divider has run and the pfd has paired its edges for many cycles. The divider
      // is released with the pumps off, and the pfd opens half a cycle ahead of its first pair, so
      // that no pulse of the release reaches the loop. The step sets the first pair's error.
      @(posedge clk_ref);
      #0.1;
      div_rst = 1'b0;
      repeat (2) @(posedge clk_ref);
      #0.1;
      shift_ns = step_ps / 1000.0;
      #(period_ns / 2);
      en_pump = 1'b1;
      en_pfd = 1'b1;
      released = 1'b1;
    end else begin
      // As the logic closes the loop: pumps and pfd on one edge, the divider released on the next.
      @(posedge clk_ref);
      #0.1;
      en_pump = 1'b1;
      en_pfd = 1'b1;
      @(posedge clk_ref);
      #0.1;
      div_rst = 1'b0;
      released = 1'b1;
      shift_ns = step_ps / 1000.0;
    end

    for (int k = 0; k < cycles; k++) begin
      @(posedge clk_ref);
      #(period_ns / 2);
      $display("step %0d %.3f", k, phase_error_s * 1e12);
    end
    $display("failures 0");
    $finish;
  end

endmodule
