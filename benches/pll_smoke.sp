allstow control logic in d_cosim, register writes to lock

* SUPPLY
vsupply vdd 0 {vdd}

* REFERENCE AND DIVIDED CLOCK
vref ref_src 0 pulse(0 {vdd} 1n 30p 30p 3.72n 7.5n)
vdiv div_src 0 pulse(0 {vdd} 1.3n 30p 30p 3.72n 7.5n)

* REGISTER PORT
* BAND = 5 is written at the reference edge of 38.5 ns and CTRL = 0x1A
* (override, restart, N = 6) at 46 ns, then STATUS stays on the read port.
* Each source carries the bits that move together, and moves on a falling
* edge of the reference.
vrst rst_n_src 0 pwl(0 0 12.25n 0 12.28n {vdd})
vwe reg_we_src 0 pwl(0 0 34.75n 0 34.78n {vdd} 49.75n {vdd} 49.78n 0)
va1 reg_addr1_src 0 pwl(0 0 49.75n 0 49.78n {vdd})
vband_write band_write_src 0 pwl(0 0 34.75n 0 34.78n {vdd} 42.25n {vdd} 42.28n 0) $ reg_addr[0] reg_wdata[2] reg_wdata[0]
vctrl_write ctrl_write_src 0 pwl(0 0 42.25n 0 42.28n {vdd} 49.75n {vdd} 49.78n 0) $ reg_wdata[4] reg_wdata[3] reg_wdata[1]
vlow low_src 0 0 $ sleep, late and the other address and data bits

* INPUT PATHS
* Each source drives its net through a kit buffer, and a second kit buffer
* loads the net and feeds the bridge.
xdrive_ref ref ref_src vdd 0 sg13g2_buf_1
xsense_ref ref_sense ref vdd 0 sg13g2_buf_1
aref [ref_sense] [ref_d] adc_logic
xdrive_div div div_src vdd 0 sg13g2_buf_1
xsense_div div_sense div vdd 0 sg13g2_buf_1
adiv [div_sense] [div_d] adc_logic
xdrive_rst_n rst_n rst_n_src vdd 0 sg13g2_buf_1
xsense_rst_n rst_n_sense rst_n vdd 0 sg13g2_buf_1
arst_n [rst_n_sense] [rst_n_d] adc_logic
xdrive_reg_we reg_we reg_we_src vdd 0 sg13g2_buf_1
xsense_reg_we reg_we_sense reg_we vdd 0 sg13g2_buf_1
areg_we [reg_we_sense] [reg_we_d] adc_logic
xdrive_reg_addr1 reg_addr1 reg_addr1_src vdd 0 sg13g2_buf_1
xsense_reg_addr1 reg_addr1_sense reg_addr1 vdd 0 sg13g2_buf_1
areg_addr1 [reg_addr1_sense] [reg_addr1_d] adc_logic
xdrive_band_write band_write band_write_src vdd 0 sg13g2_buf_1
xsense_band_write band_write_sense band_write vdd 0 sg13g2_buf_1
aband_write [band_write_sense] [band_write_d] adc_logic
xdrive_ctrl_write ctrl_write ctrl_write_src vdd 0 sg13g2_buf_1
xsense_ctrl_write ctrl_write_sense ctrl_write vdd 0 sg13g2_buf_1
actrl_write [ctrl_write_sense] [ctrl_write_d] adc_logic
xdrive_low low low_src vdd 0 sg13g2_buf_1
xsense_low low_sense low vdd 0 sg13g2_buf_1
alow [low_sense] [low_d] adc_logic

cw_ref ref 0 5f $ 50 um to the PFD and the logic
cw_div div 0 3f $ 30 um from the divider
cw_rst_n rst_n 0 2f $ 20 um
cw_reg_we reg_we 0 2f $ 20 um
cw_reg_addr1 reg_addr1 0 2f $ 20 um
cw_band_write band_write 0 2f $ 20 um
cw_ctrl_write ctrl_write 0 2f $ 20 um
cw_low low 0 2f $ 20 um

* CONTROL LOGIC
* The fast build starts in override from reset with a two-cycle bias wait.
* Inputs are packed as in allstow_ctrl_cosim: clk_ref rst_n sleep reg_we
* reg_addr[2:0] reg_wdata[7:0] div_clk late. Outputs are reg_rdata[7:0] band[2:0]
* nsel[1:0] en_analog en_pump en_pfd hold preset psel[1:0] div_rst en_out lock lock_lost
* cal_error.
actrl [ref_d rst_n_d low_d reg_we_d low_d reg_addr1_d band_write_d low_d low_d low_d ctrl_write_d ctrl_write_d band_write_d ctrl_write_d band_write_d div_d low_d]
+ [rdata7_d rdata6_d rdata5_d rdata4_d rdata3_d rdata2_d rdata1_d rdata0_d band2_d band1_d band0_d nsel1_d nsel0_d en_analog_d en_pump_d en_pfd_d hold_d preset_d psel1_d psel0_d div_rst_d en_out_d lock_d lock_lost_d cal_error_d] allstow_logic

* OUTPUT PATHS
* Each bridge drives a kit buffer, loaded by a kit inverter that stands for the
* input of the receiving block until allstow_pll is assembled.
ardata7 [rdata7_d] [rdata7_bridge] dac_logic
xdrive_rdata7 rdata7 rdata7_bridge vdd 0 sg13g2_buf_1
xload_rdata7 rdata7_load rdata7 vdd 0 sg13g2_inv_1
cw_rdata7 rdata7 0 2f $ 20 um
ardata6 [rdata6_d] [rdata6_bridge] dac_logic
xdrive_rdata6 rdata6 rdata6_bridge vdd 0 sg13g2_buf_1
xload_rdata6 rdata6_load rdata6 vdd 0 sg13g2_inv_1
cw_rdata6 rdata6 0 2f $ 20 um
ardata5 [rdata5_d] [rdata5_bridge] dac_logic
xdrive_rdata5 rdata5 rdata5_bridge vdd 0 sg13g2_buf_1
xload_rdata5 rdata5_load rdata5 vdd 0 sg13g2_inv_1
cw_rdata5 rdata5 0 2f $ 20 um
ardata4 [rdata4_d] [rdata4_bridge] dac_logic
xdrive_rdata4 rdata4 rdata4_bridge vdd 0 sg13g2_buf_1
xload_rdata4 rdata4_load rdata4 vdd 0 sg13g2_inv_1
cw_rdata4 rdata4 0 2f $ 20 um
ardata3 [rdata3_d] [rdata3_bridge] dac_logic
xdrive_rdata3 rdata3 rdata3_bridge vdd 0 sg13g2_buf_1
xload_rdata3 rdata3_load rdata3 vdd 0 sg13g2_inv_1
cw_rdata3 rdata3 0 2f $ 20 um
ardata2 [rdata2_d] [rdata2_bridge] dac_logic
xdrive_rdata2 rdata2 rdata2_bridge vdd 0 sg13g2_buf_1
xload_rdata2 rdata2_load rdata2 vdd 0 sg13g2_inv_1
cw_rdata2 rdata2 0 2f $ 20 um
ardata1 [rdata1_d] [rdata1_bridge] dac_logic
xdrive_rdata1 rdata1 rdata1_bridge vdd 0 sg13g2_buf_1
xload_rdata1 rdata1_load rdata1 vdd 0 sg13g2_inv_1
cw_rdata1 rdata1 0 2f $ 20 um
ardata0 [rdata0_d] [rdata0_bridge] dac_logic
xdrive_rdata0 rdata0 rdata0_bridge vdd 0 sg13g2_buf_1
xload_rdata0 rdata0_load rdata0 vdd 0 sg13g2_inv_1
cw_rdata0 rdata0 0 2f $ 20 um
aband2 [band2_d] [band2_bridge] dac_logic
xdrive_band2 band2 band2_bridge vdd 0 sg13g2_buf_1
xload_band2 band2_load band2 vdd 0 sg13g2_inv_1
cw_band2 band2 0 2f $ 20 um
aband1 [band1_d] [band1_bridge] dac_logic
xdrive_band1 band1 band1_bridge vdd 0 sg13g2_buf_1
xload_band1 band1_load band1 vdd 0 sg13g2_inv_1
cw_band1 band1 0 2f $ 20 um
aband0 [band0_d] [band0_bridge] dac_logic
xdrive_band0 band0 band0_bridge vdd 0 sg13g2_buf_1
xload_band0 band0_load band0 vdd 0 sg13g2_inv_1
cw_band0 band0 0 2f $ 20 um
ansel1 [nsel1_d] [nsel1_bridge] dac_logic
xdrive_nsel1 nsel1 nsel1_bridge vdd 0 sg13g2_buf_1
xload_nsel1 nsel1_load nsel1 vdd 0 sg13g2_inv_1
cw_nsel1 nsel1 0 2f $ 20 um
ansel0 [nsel0_d] [nsel0_bridge] dac_logic
xdrive_nsel0 nsel0 nsel0_bridge vdd 0 sg13g2_buf_1
xload_nsel0 nsel0_load nsel0 vdd 0 sg13g2_inv_1
cw_nsel0 nsel0 0 2f $ 20 um
aen_analog [en_analog_d] [en_analog_bridge] dac_logic
xdrive_en_analog en_analog en_analog_bridge vdd 0 sg13g2_buf_1
xload_en_analog en_analog_load en_analog vdd 0 sg13g2_inv_1
cw_en_analog en_analog 0 2f $ 20 um
aen_pump [en_pump_d] [en_pump_bridge] dac_logic
xdrive_en_pump en_pump en_pump_bridge vdd 0 sg13g2_buf_1
xload_en_pump en_pump_load en_pump vdd 0 sg13g2_inv_1
cw_en_pump en_pump 0 2f $ 20 um
aen_pfd [en_pfd_d] [en_pfd_bridge] dac_logic
xdrive_en_pfd en_pfd en_pfd_bridge vdd 0 sg13g2_buf_1
xload_en_pfd en_pfd_load en_pfd vdd 0 sg13g2_inv_1
cw_en_pfd en_pfd 0 2f $ 20 um
ahold [hold_d] [hold_bridge] dac_logic
xdrive_hold hold hold_bridge vdd 0 sg13g2_buf_1
xload_hold hold_load hold vdd 0 sg13g2_inv_1
cw_hold hold 0 2f $ 20 um
apreset [preset_d] [preset_bridge] dac_logic
xdrive_preset preset preset_bridge vdd 0 sg13g2_buf_1
xload_preset preset_load preset vdd 0 sg13g2_inv_1
cw_preset preset 0 2f $ 20 um
apsel1 [psel1_d] [psel1_bridge] dac_logic
xdrive_psel1 psel1 psel1_bridge vdd 0 sg13g2_buf_1
xload_psel1 psel1_load psel1 vdd 0 sg13g2_inv_1
cw_psel1 psel1 0 2f $ 20 um
apsel0 [psel0_d] [psel0_bridge] dac_logic
xdrive_psel0 psel0 psel0_bridge vdd 0 sg13g2_buf_1
xload_psel0 psel0_load psel0 vdd 0 sg13g2_inv_1
cw_psel0 psel0 0 2f $ 20 um
adiv_rst [div_rst_d] [div_rst_bridge] dac_logic
xdrive_div_rst div_rst div_rst_bridge vdd 0 sg13g2_buf_1
xload_div_rst div_rst_load div_rst vdd 0 sg13g2_inv_1
cw_div_rst div_rst 0 2f $ 20 um
alock [lock_d] [lock_bridge] dac_logic
xdrive_lock lock lock_bridge vdd 0 sg13g2_buf_1
xload_lock lock_load lock vdd 0 sg13g2_inv_1
cw_lock lock 0 2f $ 20 um
alock_lost [lock_lost_d] [lock_lost_bridge] dac_logic
xdrive_lock_lost lock_lost lock_lost_bridge vdd 0 sg13g2_buf_1
xload_lock_lost lock_lost_load lock_lost vdd 0 sg13g2_inv_1
cw_lock_lost lock_lost 0 2f $ 20 um
acal_error [cal_error_d] [cal_error_bridge] dac_logic
xdrive_cal_error cal_error cal_error_bridge vdd 0 sg13g2_buf_1
xload_cal_error cal_error_load cal_error vdd 0 sg13g2_inv_1
cw_cal_error cal_error 0 2f $ 20 um

* MODELS
.model allstow_logic d_cosim simulation="$ROOT/build/cosim/allstow_ctrl_fast.so" delay=10p
.model adc_logic adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
.model dac_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p

* RUN
* KLU ran this deck about 15% faster than the default solver.
.option klu
.tran 100p 400n

.meas tran pump_rise when v(en_pump)={vdd/2} rise=1
.meas tran lock_rise when v(lock)={vdd/2} rise=1
.meas tran lock_peak max v(lock) from=0 to=400n
.meas tran lock_seen param='lock_peak > vdd/2 ? 1 : 0'
.meas tran lock_time_ns param='lock_rise*1e9'
.meas tran en_pump_time_ns param='pump_rise*1e9'
.meas tran lock_cycles param='(lock_rise - pump_rise)/7.5n'

* BAND AND STATUS AT THE END
.meas tran band2_end find v(band2) at=390n
.meas tran band1_end find v(band1) at=390n
.meas tran band0_end find v(band0) at=390n
.meas tran rdata0_end find v(rdata0) at=390n
.meas tran rdata1_end find v(rdata1) at=390n
.meas tran rdata2_end find v(rdata2) at=390n
.meas tran rdata3_end find v(rdata3) at=390n
.meas tran rdata4_end find v(rdata4) at=390n
.meas tran rdata5_end find v(rdata5) at=390n
.meas tran rdata6_end find v(rdata6) at=390n
.meas tran rdata7_end find v(rdata7) at=390n
.meas tran band_seen param='4*(band2_end > vdd/2) + 2*(band1_end > vdd/2) + (band0_end > vdd/2)'
.meas tran status_read param='1*(rdata0_end > vdd/2) + 2*(rdata1_end > vdd/2) + 4*(rdata2_end > vdd/2) + 8*(rdata3_end > vdd/2) + 16*(rdata4_end > vdd/2) + 32*(rdata5_end > vdd/2) + 64*(rdata6_end > vdd/2) + 128*(rdata7_end > vdd/2)'
.end
