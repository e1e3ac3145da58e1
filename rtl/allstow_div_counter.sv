// Free-running count of divided-clock edges, carried into the reference domain in Gray code.
`timescale 1ns / 1ps

module allstow_div_counter #(
    parameter int WIDTH = 11
) (
    input  logic             div_clk,
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count
);

  // DIVIDED CLOCK DOMAIN
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;
  logic [WIDTH-1:0] gray;

  assign binary_next = binary + 1'b1;

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // REFERENCE DOMAIN
  // Only one Gray bit can be moving at a sampling edge, so every sample is
  // either the previous or the next count even when div_clk is the faster clock.
  logic [WIDTH-1:0] gray_first;
  logic [WIDTH-1:0] gray_synced;
  logic [WIDTH-1:0] decoded;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_first  <= '0;
      gray_synced <= '0;
    end else begin
      gray_first  <= gray;
      gray_synced <= gray_first;
    end
  end

  for (genvar i = 0; i < WIDTH; i++) begin : g_decode
    assign decoded[i] = ^gray_synced[WIDTH-1:i];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count <= '0;
    else count <= decoded;
  end

endmodule
