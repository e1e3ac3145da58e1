// Tristate PFD with delayed reset and the lock-window flag.
`timescale 1ns / 1ps

module allstow_model_pfd (
    input  logic ref_clk,
    input  logic div_clk,
    input  logic en,
    output logic up,
    output logic dn,
    output logic late,
    output real  phase_error_s
);

  real reset_delay_s = 0.6e-9;
  real window_s = 0.38e-9;

  real  ref_period = 7.5e-9;
  real  last_ref = -1.0;
  logic ref_seen = 1'b0;
  int   early_count = 0;
  int   cycle_count = 0;
  real  cycle_best = 1.0;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    late = 1'b0;
    phase_error_s = 0.0;
  end

  // TRISTATE
  always @(posedge ref_clk) if (en) up <= 1'b1;
  always @(posedge div_clk) if (en) dn <= 1'b1;

  always @(posedge up, posedge dn) begin
    if (up && dn) begin
      #(reset_delay_s * 1e9);
      up <= 1'b0;
      dn <= 1'b0;
    end
  end

  always @(negedge en) begin
    up <= 1'b0;
    dn <= 1'b0;
  end

  // EDGE PAIRING
  // Each divided edge belongs to the nearest reference edge. One that comes
  // in the half cycle before a reference edge is held until that edge.
  real early_time = 0.0;

  always @(posedge div_clk) begin
    real now;
    now = $realtime * 1e-9;
    if (ref_seen && now - last_ref < ref_period / 2) begin
      cycle_count = cycle_count + 1;
      if (now - last_ref < cycle_best) cycle_best = now - last_ref;
      phase_error_s = now - last_ref;
    end else begin
      early_count = early_count + 1;
      early_time = now;
      // provisional until the reference edge comes
      if (ref_seen) phase_error_s = now - last_ref - ref_period;
    end
  end

  always @(posedge ref_clk) begin
    real now;
    now = $realtime * 1e-9;
    if (ref_seen && now - last_ref < 2 * ref_period) ref_period = now - last_ref;
    cycle_count = early_count;
    cycle_best = (early_count > 0) ? now - early_time : 1.0;
    if (early_count > 0) phase_error_s = early_time - now;
    early_count = 0;
    last_ref = now;
    ref_seen = en;
  end

  // LATE
  // Judged half a reference cycle after each edge: exactly one divided edge
  // in the cycle around it, and within the window of it.
  always @(posedge ref_clk) begin
    #(ref_period * 0.5e9);
    late <= en && (cycle_count != 1 || cycle_best > window_s);
  end

  // missing reference
  always begin
    #(ref_period * 1.5e9);
    if (en && ref_seen && $realtime * 1e-9 - last_ref > 1.5 * ref_period) late <= 1'b1;
  end

endmodule
