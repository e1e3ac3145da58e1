// Real-number model of the Allstow PLL's analog blocks.
`timescale 1ns / 1ps

module allstow_pll_model (
    input  logic       ref_clk,
    input  logic [2:0] band,
    input  logic [1:0] nsel,
    input  logic       en_analog,
    input  logic       en_pump,
    input  logic       en_pfd,
    input  logic       en_out,
    input  logic       hold,
    input  logic       preset,
    input  logic [1:0] psel,
    input  logic       div_rst,
    output logic       div_clk,
    output logic       late,
    output logic       clk_out,
    output real        vctrl,
    output real        f_ring_hz,
    output real        phase_error_s
);

  logic biased;
  logic ring_clk;
  logic up;
  logic dn;
  real  vctrl_slope;
  real  i_integral;
  real  i_proportional;
  real  vbp;

  allstow_model_bias u_bias (
      .en   (en_analog),
      .ready(biased)
  );

  allstow_model_ring u_ring (
      .en            (en_analog),
      .biased        (biased),
      .band          (band),
      .vctrl         (vctrl),
      .vctrl_slope   (vctrl_slope),
      .i_proportional(i_proportional),
      .clk           (ring_clk),
      .f_hz          (f_ring_hz),
      .vbp           (vbp)
  );

  allstow_model_pumps u_pumps (
      .up            (up),
      .dn            (dn),
      .en            (en_pump),
      .biased        (biased),
      .nsel          (nsel),
      .i_integral    (i_integral),
      .i_proportional(i_proportional)
  );

  allstow_model_filter u_filter (
      .i_integral (i_integral),
      .hold       (hold),
      .preset     (preset),
      .psel       (psel),
      .vctrl      (vctrl),
      .vctrl_slope(vctrl_slope)
  );

  allstow_model_pfd u_pfd (
      .ref_clk      (ref_clk),
      .div_clk      (div_clk),
      .en           (en_pfd),
      .up           (up),
      .dn           (dn),
      .late         (late),
      .phase_error_s(phase_error_s)
  );

  allstow_model_divider u_divider (
      .clk   (ring_clk),
      .en    (en_analog),
      .biased(biased),
      .nsel  (nsel),
      .rst   (div_rst),
      .div   (div_clk)
  );

  allstow_model_outbuf u_outbuf (
      .clk    (ring_clk),
      .en     (en_out),
      .clk_out(clk_out)
  );

  // PARAMETERS
  // Plain "name value" lines. A tuning point is tune_v<k>, and band b's
  // frequency there tune_f<b>_<k>. An unknown name stops the run, so that a
  // misspelt parameter never leaves a default in place.
  function automatic bit is_digit(input byte character);
    is_digit = character >= "0" && character <= "9";
  endfunction

  task automatic set_param(input string name, input real value);
    int point;
    if (name == "vdd") ;
    else if (name == "temp") ;
    else if (name == "window_lo") u_filter.window_lo = value;
    else if (name == "window_hi") u_filter.window_hi = value;
    else if (name == "c1") u_filter.c1_f = value;
    else if (name == "preset_settle_s") u_filter.preset_settle_s = value;
    else if (name == "droop_v_per_s") u_filter.droop_v_per_s = value;
    else if (name == "wake_step_v") u_filter.wake_step_v = value;
    else if (name == "c2") u_ring.c2_f = value;
    else if (name == "kq_low_hz") u_ring.kq_low_hz = value;
    else if (name == "kq_low_cycles_per_c") u_ring.kq_low = value;
    else if (name == "kq_high_hz") u_ring.kq_high_hz = value;
    else if (name == "kq_high_cycles_per_c") u_ring.kq_high = value;
    else if (name == "kq_low_out_cycles_per_c") u_ring.kq_low_out = value;
    else if (name == "kq_high_out_cycles_per_c") u_ring.kq_high_out = value;
    else if (name == "kq_low_tail_cycles_per_c") u_ring.kq_low_tail = value;
    else if (name == "kq_high_tail_cycles_per_c") u_ring.kq_high_tail = value;
    else if (name == "kq_tail_tau_s") u_ring.tail_tau_s = value;
    else if (name == "vbp_tau_s") u_ring.vbp_tau_s = value;
    else if (name == "bias_settle_s") u_bias.settle_s = value;
    else if (name == "i_integral_n4") u_pumps.integral_a[0] = value;
    else if (name == "i_integral_n5") u_pumps.integral_a[1] = value;
    else if (name == "i_integral_n6") u_pumps.integral_a[2] = value;
    else if (name == "i_proportional_n4") u_pumps.proportional_a[0] = value;
    else if (name == "i_proportional_n5") u_pumps.proportional_a[1] = value;
    else if (name == "i_proportional_n6") u_pumps.proportional_a[2] = value;
    else if (name == "pump_up_excess") u_pumps.up_excess = value;
    else if (name == "pfd_reset_delay_s") u_pfd.reset_delay_s = value;
    else if (name == "pfd_window_s") u_pfd.window_s = value;
    else if (name == "div_delay_s") u_divider.delay_s = value;
    else if (name == "div_freerun_period_s") u_divider.freerun_period_s = value;
    else begin
      if (name.len() == 9 && name.substr(0, 5) == "tune_f" && is_digit(name[6]) && name[7] == "_" &&
          is_digit(name[8]) && name[6] < "8") begin
        u_ring.tune_f[name[6] - "0"][name[8] - "0"] = value;
      end else if (name.len() == 10 && name.substr(0, 5) == "tune_f" && is_digit(name[6]) && name[7] == "_" &&
                   is_digit(name[8]) && is_digit(name[9]) && name[6] < "8" && name.substr(8, 9) < "16") begin
        u_ring.tune_f[name[6] - "0"][10 * (name[8] - "0") + name[9] - "0"] = value;
      end else if (name.len() >= 7 && name.len() <= 8 && name.substr(0, 5) == "tune_v" && is_digit(name[6]) &&
                   (name.len() == 7 || is_digit(name[7]))) begin
        point = (name.len() == 7) ? name[6] - "0" : 10 * (name[6] - "0") + name[7] - "0";
        if (point >= 16) begin
          $display("allstow_pll_model: tuning point %s beyond the table", name);
          $fatal(1);
        end
        u_ring.tune_v[point] = value;
        if (point + 1 > u_ring.points) u_ring.points = point + 1;
      end else begin
        $display("allstow_pll_model: unknown parameter %s", name);
        $fatal(1);
      end
    end
  endtask

  task automatic load_params(input string path);
    int    file, fields;
    string line, name;
    real   value;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("allstow_pll_model: cannot read %s", path);
      $fatal(1);
    end
    u_ring.points = 0;
    while ($fgets(line, file) > 0) begin
      if (line.len() > 0 && line[0] != "#" && line[0] != "\n") begin
        fields = $sscanf(line, "%s %f", name, value);
        if (fields != 2) begin
          $display("allstow_pll_model: bad line in %s: %s", path, line);
          $fatal(1);
        end
        set_param(name, value);
      end
    end
    $fclose(file);
    if (u_ring.points < 2) begin
      $display("allstow_pll_model: %s holds no tuning table", path);
      $fatal(1);
    end
    -> u_ring.retune;
    -> u_pumps.retune;
    -> u_filter.retune;
  endtask

  task automatic set_c1(input real volts);
    u_filter.set_c1(volts);
  endtask

  task automatic stop_divider(input logic level);
    u_divider.stopped_level = level;
    u_divider.stopped = 1'b1;
  endtask

  task automatic release_divider();
    u_divider.stopped = 1'b0;
  endtask

endmodule
