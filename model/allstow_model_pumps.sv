// Integral and proportional charge pumps, both mirrored from vbn.
`timescale 1ns / 1ps

module allstow_model_pumps (
    input  logic       up,
    input  logic       dn,
    input  logic       en,
    input  logic       biased,
    input  logic [1:0] nsel,
    output real        i_integral,    // into vctrl
    output real        i_proportional // into vbp
);

  real integral_a [0:2] = '{5.2e-6, 6.5e-6, 7.8e-6};  // N = 4, 5, 6
  real proportional_a [0:2] = '{112e-6, 140e-6, 168e-6};
  real up_excess = 0.0;  // (I_up - I_dn) / I
  event retune;

  int  ratio;
  real drive;

  initial begin
    i_integral = 0.0;
    i_proportional = 0.0;
  end

  // up lowers vctrl and vbp, which raises the ring's frequency
  always @(up, dn, en, biased, nsel, retune) begin
    ratio = (nsel == 2'b00) ? 0 : (nsel == 2'b01) ? 1 : 2;
    drive = (dn ? 1.0 - up_excess / 2 : 0.0) - (up ? 1.0 + up_excess / 2 : 0.0);
    if (en && biased) begin
      i_integral = integral_a[ratio] * drive;
      i_proportional = proportional_a[ratio] * drive;
    end else begin
      i_integral = 0.0;
      i_proportional = 0.0;
    end
  end

endmodule
