// Two-flip-flop synchroniser for a level from another clock domain.
`timescale 1ns / 1ps

module allstow_sync #(
    parameter bit RESET_VALUE = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic level_in,
    output logic level_out
);

  logic first;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first     <= RESET_VALUE;
      level_out <= RESET_VALUE;
    end else begin
      first     <= level_in;
      level_out <= first;
    end
  end

endmodule
