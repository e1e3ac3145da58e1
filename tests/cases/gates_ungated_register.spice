.SUBCKT allstow_ctrl clk_ref rst_n div_clk sleep q vdd vss
X0 rst_first clk_ref vdd rst_n vdd vss sg13g2_dfrbpq_1
X1 rst_sync clk_ref rst_first rst_n vdd vss sg13g2_dfrbpq_1
X2 sleep_first clk_ref sleep rst_sync vdd vss sg13g2_dfrbpq_1
X3 sleep_synced clk_ref sleep_first rst_sync vdd vss sg13g2_dfrbpq_1
X4 clk_gated clk_ref enable vdd vss sg13g2_lgcp_1
X5 enable sleep_synced vdd vss sg13g2_inv_1
X6 q clk_ref d rst_sync vdd vss sg13g2_dfrbpq_1
X7 count div_clk d rst_sync vdd vss sg13g2_dfrbpq_1
X8 d q vdd vss sg13g2_inv_1
.ENDS allstow_ctrl
