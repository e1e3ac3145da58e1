.SUBCKT allstow_ctrl clk_ref rst_n sleep reg_addr.2 reg_addr.1 reg_addr.0 reg_wdata.7 reg_wdata.6 reg_wdata.5 reg_wdata.4 reg_wdata.3 reg_wdata.2 reg_wdata.1 reg_wdata.0 reg_we reg_rdata.7 reg_rdata.6 reg_rdata.5 reg_rdata.4 reg_rdata.3 reg_rdata.2 reg_rdata.1 reg_rdata.0 div_clk late band.2 band.1 band.0 nsel.1 nsel.0 en_analog en_pump en_pfd hold preset psel.1 psel.0 div_rst en_out lock lock_lost cal_error vdd vss
X0 lock div_clk vdd vss sg13g2_inv_1
.ENDS allstow_ctrl
