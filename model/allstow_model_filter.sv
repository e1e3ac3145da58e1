// Loop filter: C1 behind the hold switch, droop while held, three-level preset.
`timescale 1ns / 1ps

module allstow_model_filter (
    input  real        i_integral,
    input  logic       hold,
    input  logic       preset,
    input  logic [1:0] psel,
    output real        vctrl,
    output real        vctrl_slope  // V/s, until the next change
);

  real c1_f = 30e-12;
  real window_lo = 0.432;
  real window_hi = 0.576;
  real preset_settle_s = 0.3e-6;   // to 1% of the step
  real droop_v_per_s = -0.6;       // C1 while held
  real wake_step_v = 0.0;          // charge sharing as hold opens

  real  c1 = 0.0;
  real  updated = 0.0;
  real  slope = 0.0;
  real  level;
  event retune;

  initial begin
    vctrl = 0.0;
    vctrl_slope = 0.0;
  end

  function automatic real preset_level(input logic [1:0] select);
    case (select)
      2'b01:   preset_level = window_lo;
      2'b10:   preset_level = window_hi;
      default: preset_level = (window_lo + window_hi) / 2;
    endcase
  endfunction

  // STATE UPDATE
  task automatic advance;
    real now, dt, tau;
    now = $realtime * 1e-9;
    dt = now - updated;
    if (preset) begin
      tau = preset_settle_s / $ln(100.0);
      level = preset_level(psel);
      c1 = level + (c1 - level) * $exp(-dt / tau);
    end else begin
      c1 = c1 + slope * dt;
    end
    updated = now;
  endtask

  task automatic publish;
    real tau;
    if (preset) begin
      tau = preset_settle_s / $ln(100.0);
      slope = (preset_level(psel) - c1) / tau;
    end else if (hold) begin
      slope = droop_v_per_s;
    end else begin
      slope = i_integral / c1_f;
    end
    vctrl = c1;
    vctrl_slope = slope;
  endtask

  always @(i_integral, preset, psel, retune) begin
    advance();
    publish();
  end

  // The step comes only as hold falls from high. A hold tied low starts from x, and that first
  // change is no wake: taken as one, it moved C1 by wake_step_v in the step bench before its run.
  logic held = 1'b0;
  always @(hold) begin
    advance();
    if (held === 1'b1 && hold === 1'b0) c1 = c1 + wake_step_v;
    held = hold;
    publish();
  end

  // The preset settles exponentially, so its slope is refreshed often.
  always begin
    #5;
    if (preset) begin
      advance();
      publish();
    end
  end

  task automatic set_c1(input real volts);
    advance();
    c1 = volts;
    publish();
  endtask

endmodule
