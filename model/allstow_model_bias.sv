// Replica bias of the ring: vbp's large-signal settling after enable.
`timescale 1ns / 1ps

module allstow_model_bias (
    input  logic en,
    output logic ready
);

  real settle_s = 100e-9;  // vbp on C2 from the disabled state

  initial ready = 1'b0;

  always @(en) begin
    ready = 1'b0;
    if (en) begin
      #(settle_s * 1e9);
      if (en) ready = 1'b1;
    end
  end

endmodule
