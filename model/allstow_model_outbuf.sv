// Output buffer with its enable synchronised to the ring.
`timescale 1ns / 1ps

module allstow_model_outbuf (
    input  logic clk,
    input  logic en,
    output logic clk_out
);

  logic first = 1'b0;
  logic enabled = 1'b0;

  // The enable changes while the ring's clock is low, so no pulse is cut.
  always @(negedge clk) begin
    first <= en;
    enabled <= first;
  end

  assign clk_out = clk & enabled;

endmodule
