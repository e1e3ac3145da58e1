// Ring oscillator with replica bias: eight tuning curves and the vbp node.
`timescale 1ns / 1ps

module allstow_model_ring (
    input  logic       en,
    input  logic       biased,
    input  logic [2:0] band,
    input  real        vctrl,
    input  real        vctrl_slope,
    input  real        i_proportional,
    output logic       clk,
    output real        f_hz,
    output real        vbp
);

  localparam int POINTS = 16;

  // TUNING TABLE
  // Frequency against vbp for each band, on one set of control voltages.
  // Beyond the table the end segments are extended.
  int  points = 2;
  real tune_v [0:POINTS-1];
  real tune_f [0:7][0:POINTS-1];
  real f_floor_hz = 50e6;

  // PROPORTIONAL PATH
  // Ring phase per charge into vbp (x = vbp - vctrl > 0, the ring slows) and
  // per charge out of it (x < 0), measured at two ring frequencies and
  // interpolated linearly in frequency between and beyond them. The ring
  // answers the two signs differently, so each sign of x has its own gain.
  // A kick on vbp also moves vbn through the replica's feedback, which
  // recovers more slowly than vbp, so part of the phase comes through a tail
  // state w that follows x with tail_tau_s:
  //   f = f_band(vctrl) - (kq(f, sign x) x + kq_tail(f) w) / R_b
  //   dw/dt = (x - w) / tail_tau_s
  real kq_low_hz = 500e6;
  real kq_low = 1.9e12;           // cycles/C, charge in
  real kq_low_out = 1.9e12;       // cycles/C, charge out
  real kq_high_hz = 900e6;
  real kq_high = 1.9e12;
  real kq_high_out = 1.9e12;
  real kq_low_tail = 0.0;         // cycles/C, through the tail
  real kq_high_tail = 0.0;
  real tail_tau_s = 18e-9;
  real vbp_tau_s = 7.7e-9;        // R_b C2
  real c2_f = 16e-12;

  // STATE
  real phase = 0.0;   // cycles since the last edge of clk
  real x = 0.0;       // vbp - vctrl
  real w = 0.0;       // tail of x
  real updated = 0.0;
  real v_start = 0.0;
  real v_slope = 0.0;
  real v_time = 0.0;
  real i_used = 0.0;
  event retune;

  initial begin
    clk = 1'b0;
    f_hz = 0.0;
    vbp = 0.0;
  end

  function automatic real tuning(input logic [2:0] code, input real volts);
    int k;
    k = 0;
    while (k < points - 2 && volts > tune_v[k + 1]) k = k + 1;
    tuning = tune_f[code][k] + (tune_f[code][k + 1] - tune_f[code][k]) *
        (volts - tune_v[k]) / (tune_v[k + 1] - tune_v[k]);
    if (tuning < f_floor_hz) tuning = f_floor_hz;
  endfunction

  function automatic real kvco(input logic [2:0] code, input real volts);
    kvco = (tuning(code, volts + 1e-3) - tuning(code, volts - 1e-3)) / 2e-3;
  endfunction

  // One measured point (the loop bench's own band) gives a gain that does not follow the frequency.
  function automatic real kq(input real f_ring, input real x_now);
    real share;
    share = (kq_high_hz > kq_low_hz) ? (f_ring - kq_low_hz) / (kq_high_hz - kq_low_hz) : 0.0;
    if (x_now >= 0.0) kq = kq_low + (kq_high - kq_low) * share;
    else kq = kq_low_out + (kq_high_out - kq_low_out) * share;
    if (kq < 0.0) kq = 0.0;
  endfunction

  function automatic real kq_tail(input real f_ring);
    real share;
    share = (kq_high_hz > kq_low_hz) ? (f_ring - kq_low_hz) / (kq_high_hz - kq_low_hz) : 0.0;
    kq_tail = kq_low_tail + (kq_high_tail - kq_low_tail) * share;
  endfunction

  function automatic real r_bias();
    r_bias = vbp_tau_s / c2_f;
  endfunction

  function automatic real frequency_now();
    real volts;
    volts = v_start + v_slope * (updated - v_time);
    frequency_now = tuning(band, volts) - (kq(tuning(band, volts), x) * x + kq_tail(tuning(band, volts)) * w) / r_bias();
    if (frequency_now < f_floor_hz) frequency_now = f_floor_hz;
  endfunction

  // PHASE INTEGRATION
  // vctrl moves linearly and vbp relaxes to vctrl plus I R_b between events,
  // x(t) = s + d exp(-t / tau), and the tail w(t) = s + a exp(-t / tau) +
  // b exp(-t / tail_tau_s), so the phase gained over a step is integrated in
  // closed form, split where x changes sign (at most once).
  function automatic real x_area(input real s, input real d, input real t1, input real t2);
    x_area = s * (t2 - t1) + d * vbp_tau_s * ($exp(-t1 / vbp_tau_s) - $exp(-t2 / vbp_tau_s));
  endfunction

  // Equal time constants make a of the tail infinite, so the tail's is kept 0.1 % clear of vbp's.
  function automatic real tail_tau();
    tail_tau = tail_tau_s;
    if (tail_tau > 0.999 * vbp_tau_s && tail_tau < 1.001 * vbp_tau_s) tail_tau = 1.001 * vbp_tau_s;
  endfunction

  task automatic advance;
    real now, dt, volts, f_now, settled, decay, turn, proportional, a, b, slow;
    now = $realtime * 1e-9;
    dt = now - updated;
    if (dt > 0.0) begin
      volts = v_start + v_slope * (updated - v_time);
      f_now = tuning(band, volts);
      settled = i_used * r_bias();
      decay = $exp(-dt / vbp_tau_s);
      // x crosses zero at exp(-t / tau) = -s / d, where that lies inside the step
      turn = dt;
      if (x != settled && -settled / (x - settled) > decay && -settled / (x - settled) < 1.0)
        turn = -vbp_tau_s * $ln(-settled / (x - settled));
      proportional = kq(f_now, x) / r_bias() * x_area(settled, x - settled, 0.0, turn) +
          kq(f_now, settled) / r_bias() * x_area(settled, x - settled, turn, dt);
      a = (x - settled) * vbp_tau_s / (vbp_tau_s - tail_tau());
      b = w - settled - a;
      slow = $exp(-dt / tail_tau());
      proportional = proportional + kq_tail(f_now) / r_bias() *
          (settled * dt + a * vbp_tau_s * (1.0 - decay) + b * tail_tau() * (1.0 - slow));
      if (en && biased)
        phase = phase + f_now * dt + kvco(band, volts) * v_slope * dt * dt / 2 - proportional;
      w = settled + a * decay + b * slow;
      x = settled + (x - settled) * decay;
      updated = now;
    end
    f_hz = (en && biased) ? frequency_now() : 0.0;
    vbp = v_start + v_slope * (updated - v_time) + x;
  endtask

  always @(vctrl, vctrl_slope, i_proportional, band, en, biased, retune) begin
    advance();
    v_start = vctrl;
    v_slope = vctrl_slope;
    v_time = $realtime * 1e-9;
    i_used = i_proportional;
    if (!(en && biased)) begin
      phase = 0.0;
      x = 0.0;
      w = 0.0;
    end
    f_hz = (en && biased) ? frequency_now() : 0.0;
    disable edges.waiting;
  end

  // EDGES
  always begin : edges
    real wait_s;
    if (!(en && biased)) begin
      clk = 1'b0;
      @(en, biased);
    end else begin
      advance();
      wait_s = (0.5 - phase) / f_hz;
      if (wait_s < 0.5e-12) begin
        clk = !clk;
        phase = phase - 0.5;
      end else begin : waiting
        #(wait_s * 1e9);
      end
    end
  end

endmodule
