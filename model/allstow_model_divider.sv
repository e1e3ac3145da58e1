// CML divider counting 4, 5 or 6 ring cycles, realigned by its reset.
`timescale 1ns / 1ps

module allstow_model_divider (
    input  logic       clk,
    input  logic       en,
    input  logic       biased,
    input  logic [1:0] nsel,
    input  logic       rst,
    output logic       div
);

  real delay_s = 0.3e-9;             // ring edge to divided edge
  real freerun_period_s = 1.48e-9;   // output with too small an input

  int   count = 0;
  int   ratio;
  logic counted = 1'b0;
  logic stopped = 1'b0;
  logic stopped_level = 1'b0;

  initial div = 1'b0;

  assign ratio = (nsel == 2'b00) ? 4 : (nsel == 2'b01) ? 5 : 6;

  // COUNTER
  always @(posedge clk, posedge rst, negedge en) begin
    // Held, the counter waits one ring edge short of its rising output, as
    // the CML divider does: its first edge follows the first ring edge.
    if (rst || !en) begin
      count = ratio - 1;
      counted = 1'b0;
    end else begin
      count = count + 1;
      if (count == ratio) begin
        count = 0;
        counted = 1'b1;
      end else if (count == ratio / 2) begin
        counted = 1'b0;
      end
    end
  end

  // FREE RUNNING
  // Before the bias settles the ring's swing is too small, and the latches
  // toggle on their own.
  logic freerun = 1'b0;

  always begin
    if (en && !biased && !rst) begin
      #(freerun_period_s * 0.5e9);
      freerun = !freerun;
    end else begin
      freerun = 1'b0;
      @(en, biased, rst);
    end
  end

  // OUTPUT
  always @(counted, freerun, stopped, stopped_level, en, biased) begin
    if (stopped) div <= #(delay_s * 1e9) stopped_level;
    else if (!en) div <= #(delay_s * 1e9) 1'b0;
    else if (!biased) div <= #(delay_s * 1e9) freerun;
    else div <= #(delay_s * 1e9) counted;
  end

endmodule
