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
  // The count runs in groups of four bits, and the carry into each group above
  // the first is a register set one edge ahead (when every bit below is one
  // short of all ones). No carry then runs further than a group, which the
  // counter needs to keep up with the ring over 4 at the slow corner.
  localparam int GROUP = 4;
  localparam int GROUPS = (WIDTH + GROUP - 1) / GROUP;

  logic [WIDTH-1:0]  binary;
  logic [WIDTH-1:0]  binary_next;
  logic [WIDTH-1:0]  gray;
  logic [WIDTH-1:0]  toggle;
  logic [GROUPS-1:1] carry_ahead;
  logic [GROUPS-1:1] carry_ahead_next;
  logic [GROUPS-1:0] carry;

  assign carry = {carry_ahead, 1'b1};

  for (genvar i = 0; i < WIDTH; i++) begin : g_toggle
    localparam int LOW = (i / GROUP) * GROUP;
    if (i == LOW) begin : g_first
      assign toggle[i] = carry[i/GROUP];
    end else begin : g_above
      assign toggle[i] = carry[i/GROUP] & (&binary[i-1:LOW]);
    end
  end

  for (genvar k = 1; k < GROUPS; k++) begin : g_carry
    assign carry_ahead_next[k] = !binary[0] && (&binary[k*GROUP-1:1]);
  end

  assign binary_next = binary ^ toggle;

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      binary      <= '0;
      gray        <= '0;
      carry_ahead <= '0;
    end else begin
      binary      <= binary_next;
      gray        <= binary_next ^ (binary_next >> 1);
      carry_ahead <= carry_ahead_next;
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
