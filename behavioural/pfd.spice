* Behavioural tristate PFD with the ports of pfd, for loop bring-up
* late is left low: the behavioural loop is judged from the phase error alone.
.subckt pfd vdd vss ref div en up upb dn dnb late
aadc [ref div en] [dref ddiv den] pfd_adc
agate [dref den] refgated pfd_and
adffup one refgated zero reset dup dupb pfd_dff
adffdn one ddiv zero reset ddn ddnb pfd_dff
areset [dup ddn] reset pfd_reset
adac [dup dupb ddn ddnb zero] [up upb dn dnb late] pfd_dac
aone one pfd_high
azero zero pfd_low
.model pfd_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model pfd_and d_and(rise_delay=1p fall_delay=1p)
.model pfd_reset d_and(rise_delay=400p fall_delay=10p)
.model pfd_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p)
.model pfd_high d_pullup
.model pfd_low d_pulldown
.model pfd_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends pfd
