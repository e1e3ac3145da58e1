* hold testbench: C1 preset to mid-window, then droop over 100 us of standby

.param tpre=20n
.param tpre_end=1.02u
.param thold=1.1u
.param twake=101.2u

* SUPPLY
* The filter and the two idle pumps have their own sources so that standby current can be read.
vs vdd 0 {vdd}
vsf vddf 0 {vdd}
vsc vddc 0 {vdd}

* CONTROL INPUTS
* Every control reaches the block through a kit buffer, as it will from the logic.
vpresrc pre_src 0 pwl(0 0 {tpre} 0 {tpre+30p} {vdd} {tpre_end} {vdd} {tpre_end+30p} 0)
vholdsrc hold_src 0 pwl(0 0 {thold} 0 {thold+30p} {vdd} {twake} {vdd} {twake+30p} 0)
vsel1src sel1_src 0 0
vsel0src sel0_src 0 0
xprebuf preset pre_src vdd 0 sg13g2_buf_1
xholdbuf hold hold_src vdd 0 sg13g2_buf_1
xsel1buf psel1 sel1_src vdd 0 sg13g2_buf_1
xsel0buf psel0 sel0_src vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST
xdut vddf 0 vctrl vbp hold preset psel1 psel0 loop_filter

* LOADS
* Both pumps sit on their nodes, disabled, with vbn off as in standby.
vpumpsrc pump_src 0 0
xpumplo pump_lo pump_src vdd 0 sg13g2_buf_1
xpumphi pump_hi pump_src vdd 0 sg13g2_inv_1
vvbn vbn 0 0
xinteg vddc 0 pump_lo pump_hi pump_lo pump_hi vbn pump_lo vctrl cp_integ
xprop vddc 0 pump_lo pump_hi pump_lo pump_hi vbn pump_lo vbp cp_prop
* Estimated input load of the vco on vctrl (replica amplifier gate and route).
cvco vctrl 0 5f

.ic v(xdut.c1)=0 v(vctrl)=0 v(xdut.mid)=0
.tran 2n {twake+0.5u} 0 50n

.control
set num_threads=1
run
let vsup = v(vdd)[0]

* PRESET
meas tran vpreset find v(xdut.c1) at=1.0u
let settle_level = vpreset - 0.002
meas tran tsettle when v(xdut.c1)=$&settle_level rise=1
let preset_settle_us = (tsettle - 20e-9)*1e6
let preset_frac = vpreset/vsup

* DROOP
let tstart = 1.2e-6
let tend = 101.1e-6
meas tran vstart find v(xdut.c1) at=$&tstart
meas tran vend find v(xdut.c1) at=$&tend
let droop_mv = abs(vend - vstart)*1e3
meas tran vbuffer find v(xdut.bo) at=$&tend
meas tran vctrl_end find v(vctrl) at=$&tend
let buffer_offset_mv = (vbuffer - vend)*1e3
let vctrl_offset_mv = (vctrl_end - vend)*1e3

* STANDBY CURRENT
meas tran ifilter avg i(vsf) from=50u to=100u
meas tran ipumps avg i(vsc) from=50u to=100u
let standby_ua = -(ifilter + ipumps)*1e6
let filter_standby_ua = -ifilter*1e6

* WAKE
let twake_after = 101.2e-6 + 0.3e-6
meas tran vwake find v(xdut.c1) at=$&twake_after
meas tran vbefore find v(xdut.c1) at=101.1e-6
let wake_step_mv = abs(vwake - vbefore)*1e3

echo "droop_mv = $&droop_mv"
echo "standby_ua = $&standby_ua"
echo "filter_standby_ua = $&filter_standby_ua"
echo "preset_settle_us = $&preset_settle_us"
echo "preset_frac = $&preset_frac"
echo "buffer_offset_mv = $&buffer_offset_mv"
echo "vctrl_offset_mv = $&vctrl_offset_mv"
echo "wake_step_mv = $&wake_step_mv"

* CPU TIME OF THIS RUN
shell python3 $ROOT/allstow/cputime.py
.endc

.end
