* Behavioural divider with the ports of divider, for loop bring-up
* d_fdiv counts a fixed ratio, so the ratio is the parameter ratio, not nsel.
.subckt divider vdd vss inp inn nsel[1] nsel[0] en rst div
.param ratio=6
bdiff diff vss v = v(inp) - v(inn)
aclock [diff] [clock] divider_adc
areset [rst] [reset] divider_logic_adc
adiv clock divided divider_count
aand [divided notreset] gated divider_and
ainv reset notreset divider_inv
adac [gated] [div] divider_dac
.model divider_adc adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
.model divider_logic_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model divider_count d_fdiv(div_factor={ratio} high_cycles={ratio/2} i_count=0 rise_delay=30p fall_delay=30p)
.model divider_and d_and(rise_delay=1p fall_delay=1p)
.model divider_inv d_inverter(rise_delay=1p fall_delay=1p)
.model divider_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends divider
