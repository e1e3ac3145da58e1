* output buffer at 800 MHz into 200 fF: duty, supply current, glitch-free enable, input load and standby

.param fin=0.8e9 phase=0 standby=0
.param per={1/fin} edge={0.25/fin}
.param vfrac=0.45 vlo={standby > 0.5 ? vdd : vfrac*vdd}
.param toff={30*per + phase*per} ton={toff + 12.3*per}

* SUPPLIES
vs vdd 0 {vdd}
vl vdl 0 {vdd}

* RING STAND-IN
* Trapezoids between vdd and vctrl, with the ring's output resistance in series.
* In standby both inputs rest at vdd, as the disabled ring leaves them.
vp srcp 0 pulse({vlo} {vdd} 0 {edge} {edge} {per/2 - edge} {per})
vn srcn 0 pulse({vdd} {vlo} 0 {edge} {edge} {per/2 - edge} {per})
xrp srcp inp 0 rppd w=0.5e-6 l=1.67e-6 m=1 b=0
xrn srcn inn 0 rppd w=0.5e-6 l=1.67e-6 m=1 b=0

* ENABLES FROM KIT CELLS
ven en_src 0 pwl(0 {(1 - standby)*vdd} {toff} {(1 - standby)*vdd} {toff + 30p} 0 {ton} 0 {ton + 30p} {(1 - standby)*vdd})
vbias bias_src 0 {(1 - standby)*vdd}
xben en en_src vdl 0 sg13g2_buf_1
xbbias en_bias bias_src vdl 0 sg13g2_buf_1

* DEVICE UNDER TEST
xdut vdd 0 inp inn en en_bias clk_out outbuf
xload clk_out 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1

.csparam vsup={vdd}
.csparam tper={1/fin}

.control
set num_threads=1
let half = vsup/2
let glitch = 0
let duty_sum = 0
let duty_n = 0
let duty_worst = 50
let idd_sum = 0
let load_change = 0

* EN AT FOUR CLOCK PHASES
foreach ph 0 0.25 0.5 0.75
  alterparam phase = $ph
  alterparam standby = 0
  reset
  let toff = 30*tper + $ph*tper
  let ton = toff + 12.3*tper
  let tstop = ton + 10*tper
  let tstep = tper/200
  tran $&tstep $&tstop

  * duty over ten periods before en falls
  let t0 = 16*tper
  meas tran tr0 when v(clk_out)=$&half rise=1 td=$&t0
  let high = 0
  let k = 0
  let tr = tr0
  while k < 10
    meas tran tf when v(clk_out)=$&half fall=1 td=$&tr
    meas tran tn when v(clk_out)=$&half rise=1 td=$&tf
    let high = high + (tf - tr)
    let tr = tn
    let k = k + 1
  end
  let duty = 100*high/(tr - tr0)
  let duty_sum = duty_sum + duty
  let duty_n = duty_n + 1
  if abs(duty - 50) > abs(duty_worst - 50)
    let duty_worst = duty
  end
  let t1 = tr0
  let t2 = tr
  meas tran iavg avg i(vs) from=$&t1 to=$&t2
  let idd_sum = idd_sum - iavg

  * every pulse from before en falls until after en rises again
  let tstart = toff - 3*tper
  meas tran tr when v(clk_out)=$&half rise=1 td=$&tstart
  let tend = ton + 5*tper
  let min_high = tper
  let min_low = tper
  let max_low = 0
  while tr < tend
    meas tran tf when v(clk_out)=$&half fall=1 td=$&tr
    meas tran tn when v(clk_out)=$&half rise=1 td=$&tf
    if tf - tr < min_high
      let min_high = tf - tr
    end
    if tn - tf < min_low
      let min_low = tn - tf
    end
    if tn - tf > max_low
      let max_low = tn - tf
    end
    let tr = tn
  end
  let hi_pct = 100*min_high/tper
  let lo_pct = 100*min_low/tper
  let gap = max_low/tper
  if min_high < 0.4*tper
    let glitch = 1
  end
  if min_low < 0.4*tper
    let glitch = 1
  end
  * the output must actually stop while en is low
  if max_low < 5*tper
    let glitch = 1
  end

  * INPUT LOAD WITH EN HIGH AND LOW
  * Delay from the stand-in's edge to the differential crossing at the inputs, in cycle 26
  * (output running) and in cycle 38 (output stopped since at least four cycles).
  let vin = v(inp) - v(inn)
  let k_on = 26
  let k_off = 38
  let td_on_r = (k_on - 0.25)*tper
  let td_off_r = (k_off - 0.25)*tper
  let td_on_f = (k_on + 0.25)*tper
  let td_off_f = (k_off + 0.25)*tper
  meas tran ton_r when vin=0 rise=1 td=$&td_on_r
  meas tran toff_r when vin=0 rise=1 td=$&td_off_r
  meas tran ton_f when vin=0 fall=1 td=$&td_on_f
  meas tran toff_f when vin=0 fall=1 td=$&td_off_f
  let shift_r = 1e12*((toff_r - k_off*tper) - (ton_r - k_on*tper))
  let shift_f = 1e12*((toff_f - (k_off + 0.5)*tper) - (ton_f - (k_on + 0.5)*tper))
  echo "phase $ph: duty $&duty %, shortest high $&hi_pct %, shortest low $&lo_pct %, stop $&gap periods, input shift rise $&shift_r ps fall $&shift_f ps"
  if abs(shift_r) > load_change
    let load_change = abs(shift_r)
  end
  if abs(shift_f) > load_change
    let load_change = abs(shift_f)
  end
end

* STANDBY
alterparam standby = 1
reset
tran 10p 20n
meas tran isb avg i(vs) from=15n to=20n
let standby_ua = -1e6*isb

* shifts below 0.01 ps are solver noise
let load_change = floor(100*load_change + 0.5)/100
let duty_mean = duty_sum/duty_n
let idd = 1000*idd_sum/duty_n
echo "duty_pct = $&duty_mean"
echo "duty_worst_pct = $&duty_worst"
echo "idd_ma = $&idd"
echo "en_glitch = $&glitch"
echo "en_load_change_ps = $&load_change"
echo "standby_ua = $&standby_ua"

* CPU TIME OF THIS RUN
shell python3 $ROOT/allstow/cputime.py
.endc

.end
