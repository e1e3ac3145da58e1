* pump testbench: cp_integ and cp_prop currents and matching over the control window

* SUPPLY
* Each pump has its own supply source so that its idle current can be read.
vs vdd 0 {vdd}
vsi vddi 0 {vdd}
vsp vddp 0 {vdd}

* BIAS
* Stand-in for the ring's tail bias: 4 um of W per 100 uA at L = 0.5 um.
ibias vdd vbn 400u
xmbias vbn vbn 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 m=1

* CONTROL INPUTS
* up, upb, dn, dnb and en come from kit cells, as they will from the pfd and the logic.
vupsrc up_src 0 0
vdnsrc dn_src 0 0
vensrc en_src 0 {vdd}
xupinv1 upb up_src vdd 0 sg13g2_inv_1
xupinv2 up upb vdd 0 sg13g2_inv_1
xdninv1 dnb dn_src vdd 0 sg13g2_inv_1
xdninv2 dn dnb vdd 0 sg13g2_inv_1
xenbuf en en_src vdd 0 sg13g2_buf_1

* DEVICES UNDER TEST
xinteg vddi 0 up upb dn dnb vbn en out_integ cp_integ
xprop vddp 0 up upb dn dnb vbn en out_prop cp_prop

* OUTPUT HOLD
* Both outputs are held at the same swept voltage, vprop through a copy of vint.
vint out_integ 0 0.5
eprop prop_hold 0 out_integ 0 1
vprop out_prop prop_hold 0

.control
set num_threads=1

op
let vsup = v(vdd)

* SWEEP
* The control window is 0.36 to 0.48 of vdd. The end is half a step past it so that rounding cannot drop
* the last point, and index 6 is mid-window (0.42 of vdd).
let lo = 0.36*vsup
let hi = 0.485*vsup
let step = 0.01*vsup
set lo = "$&lo"
set hi = "$&hi"
set step = "$&step"
set supply = "$&vsup"

* IDLE
alter vupsrc dc = 0
alter vdnsrc dc = 0
op
let integ_idle_ua = -i(vsi)*1e6
let prop_idle_ua = -i(vsp)*1e6
set integ_idle_ua = "$&integ_idle_ua"
set prop_idle_ua = "$&prop_idle_ua"

* UP ALONE
alter vupsrc dc = $supply
dc vint $lo $hi $step
let iu_integ = -i(vint)
let iu_prop = -i(vprop)
set upplot = $curplot

* DN ALONE
alter vupsrc dc = 0
alter vdnsrc dc = $supply
dc vint $lo $hi $step
let id_integ = i(vint)
let id_prop = i(vprop)

* FIGURES
* Deviation is from the nominal currents: six units of 1.3 uA in cp_integ and seven of 8 uA in cp_prop.
let iu_integ = {$upplot}.iu_integ
let iu_prop = {$upplot}.iu_prop
let integ_nom = 6*1.3e-6
let prop_nom = 7*8e-6
let integ_dev_pct = 100*max(vecmax(abs(iu_integ/integ_nom - 1)), vecmax(abs(id_integ/integ_nom - 1)))
let prop_dev_pct = 100*max(vecmax(abs(iu_prop/prop_nom - 1)), vecmax(abs(id_prop/prop_nom - 1)))
let integ_match_pct = 100*vecmax(abs(iu_integ - id_integ))/integ_nom
let prop_match_pct = 100*vecmax(abs(iu_prop - id_prop))/prop_nom
let integ_ua = 0.5*(iu_integ[6] + id_integ[6])*1e6
let prop_ua = 0.5*(iu_prop[6] + id_prop[6])*1e6
let vbn_mv = v(vbn)[6]*1e3
echo "integ_dev_pct = $&integ_dev_pct"
echo "integ_match_pct = $&integ_match_pct"
echo "prop_dev_pct = $&prop_dev_pct"
echo "prop_match_pct = $&prop_match_pct"
echo "integ_ua = $&integ_ua"
echo "prop_ua = $&prop_ua"
echo "integ_idle_ua = $integ_idle_ua"
echo "prop_idle_ua = $prop_idle_ua"
echo "vbn_mv = $&vbn_mv"

* DISABLED
* en low with up and dn both high must leave no current at the outputs.
alter vupsrc dc = $supply
alter vdnsrc dc = $supply
alter vensrc dc = 0
op
let off_na = (abs(i(vint)) + abs(i(vprop)))*1e9
echo "pump_off_na = $&off_na"

* CPU TIME OF THIS RUN
shell python3 $ROOT/allstow/cputime.py
.endc

.end
