// Single-vector wrapper of allstow_ctrl for d_cosim, whose port order Verilator would otherwise choose.
`timescale 1ns / 1ps

// Integer parameters, so that Verilator's -G values need no width.
module allstow_ctrl_cosim #(
    parameter int BIAS_CYCLES = 133,  // as allstow_ctrl
    parameter int RESET_BAND  = 4,
    parameter int RESET_NSEL  = 2,
    parameter int BENCH_START = 0
) (
    input  logic [16:0] din,
    output logic [24:0] dout
);

  allstow_ctrl #(
      .BIAS_CYCLES(BIAS_CYCLES),
      .RESET_BAND (3'(RESET_BAND)),
      .RESET_NSEL (2'(RESET_NSEL)),
      .BENCH_START(BENCH_START != 0)
  ) u_ctrl (
      .clk_ref  (din[16]),
      .rst_n    (din[15]),
      .sleep    (din[14]),
      .reg_we   (din[13]),
      .reg_addr (din[12:10]),
      .reg_wdata(din[9:2]),
      .div_clk  (din[1]),
      .late     (din[0]),
      .reg_rdata(dout[24:17]),
      .band     (dout[16:14]),
      .nsel     (dout[13:12]),
      .en_analog(dout[11]),
      .en_pump  (dout[10]),
      .en_pfd   (dout[9]),
      .hold     (dout[8]),
      .preset   (dout[7]),
      .psel     (dout[6:5]),
      .div_rst  (dout[4]),
      .en_out   (dout[3]),
      .lock     (dout[2]),
      .lock_lost(dout[1]),
      .cal_error(dout[0])
  );

endmodule
