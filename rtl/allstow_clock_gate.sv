// Latch-based clock gate at the root of the control logic's clock.
`timescale 1ns / 1ps

module allstow_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef ALLSTOW_KIT_CELLS
  sg13g2_lgcp_1 u_gate (
      .GCLK(gated_clk),
      .CLK (clk),
      .GATE(enable)
  );
`else
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;
`endif

endmodule
