// Reset test of allstow_ctrl: counts output bits that are X or Z after reset.
`timescale 1ns / 1ps

module allstow_reset_tb;

  localparam int OUTPUT_BITS = 25;

  logic       clk_ref = 1'b0;
  logic       rst_n;
  logic       sleep = 1'b0;
  logic [2:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;
  logic       div_clk = 1'b0;
  logic       late = 1'b0;

  logic [OUTPUT_BITS-1:0] outputs_default;
  logic [OUTPUT_BITS-1:0] outputs_fast;

  // Product build and the bench start build of the transistor loop
  allstow_ctrl dut_default (
      .clk_ref  (clk_ref),
      .rst_n    (rst_n),
      .sleep    (sleep),
      .reg_addr (reg_addr),
      .reg_wdata(reg_wdata),
      .reg_we   (reg_we),
      .reg_rdata(outputs_default[24:17]),
      .div_clk  (div_clk),
      .late     (late),
      .band     (outputs_default[16:14]),
      .nsel     (outputs_default[13:12]),
      .en_analog(outputs_default[11]),
      .en_pump  (outputs_default[10]),
      .en_pfd   (outputs_default[9]),
      .hold     (outputs_default[8]),
      .preset   (outputs_default[7]),
      .psel     (outputs_default[6:5]),
      .div_rst  (outputs_default[4]),
      .en_out   (outputs_default[3]),
      .lock     (outputs_default[2]),
      .lock_lost(outputs_default[1]),
      .cal_error(outputs_default[0])
  );

  allstow_ctrl #(
      .BIAS_CYCLES(2),
      .RESET_BAND (3'd3),
      .RESET_NSEL (2'd2),
      .BENCH_START(1'b1)
  ) dut_fast (
      .clk_ref  (clk_ref),
      .rst_n    (rst_n),
      .sleep    (sleep),
      .reg_addr (reg_addr),
      .reg_wdata(reg_wdata),
      .reg_we   (reg_we),
      .reg_rdata(outputs_fast[24:17]),
      .div_clk  (div_clk),
      .late     (late),
      .band     (outputs_fast[16:14]),
      .nsel     (outputs_fast[13:12]),
      .en_analog(outputs_fast[11]),
      .en_pump  (outputs_fast[10]),
      .en_pfd   (outputs_fast[9]),
      .hold     (outputs_fast[8]),
      .preset   (outputs_fast[7]),
      .psel     (outputs_fast[6:5]),
      .div_rst  (outputs_fast[4]),
      .en_out   (outputs_fast[3]),
      .lock     (outputs_fast[2]),
      .lock_lost(outputs_fast[1]),
      .cal_error(outputs_fast[0])
  );

  logic [2*OUTPUT_BITS-1:0] unknown = '0;

  task automatic sample(input string when);
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      if ($isunknown(outputs_default[i])) unknown[i] = 1'b1;
      if ($isunknown(outputs_fast[i])) unknown[OUTPUT_BITS+i] = 1'b1;
    end
    $display("%-28s default %b fast %b", when, outputs_default, outputs_fast);
  endtask

  initial begin
    // Asynchronous reset, before any clock edge. The reset starts unknown so
    // that asserting it is an edge, as at power-up.
    #0.5 rst_n = 1'b0;
    #0.5 sample("reset, no clock");

    repeat (4) begin
      #3.75 clk_ref = 1'b1;
      #3.75 clk_ref = 1'b0;
    end
    sample("reset, four clocks");

    rst_n = 1'b1;
    for (int addr = 0; addr < 8; addr++) begin
      reg_addr = 3'(addr);
      #3.75 clk_ref = 1'b1;
      #3.75 clk_ref = 1'b0;
      sample($sformatf("released, address %0d", addr));
    end

    $display("reset_unknown = %0d", $countones(unknown));
    $finish;
  end

endmodule
