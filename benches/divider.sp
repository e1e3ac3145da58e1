* divider counting test, N = 4 5 6 from 0.1 GHz to above the ring's highest frequency, with no input and at the ring's smallest swing

.param fin=1.8e9 nratio=6 mode=0 standby=0
.param per={1/fin} edge={0.25/fin}
.param vfrac=0.45 cm_drop=0.29
* Input levels: mode 0 from vctrl to vdd, mode 1 no swing at the ring's common mode,
* mode 2 the ring's smallest swing (slow, band 0 at the top of the window: 1.074 V to 0.626 V at 1.14 V);
* in standby the ring is off and its loads pull both outputs to vdd
.param vhi_in={standby > 0.5 ? vdd : (mode < 0.5 ? vdd : (mode < 1.5 ? vdd - cm_drop : vdd - 0.066))}
.param vlo_in={standby > 0.5 ? vdd : (mode < 0.5 ? vfrac*vdd : (mode < 1.5 ? vdd - cm_drop : vdd - 0.066 - 0.448))}
.param trel={6/fin} tend={trel + 5.5*nratio/fin}
.param n1={nratio > 5.5 ? 1 : 0} n0={abs(nratio - 5) < 0.5 ? 1 : 0}

* SUPPLIES
vs vdd 0 {vdd}
vl vdl 0 {vdd}

* RING STAND-IN
* Trapezoids between vdd and vctrl, with the ring's output resistance in series.
vp srcp 0 pulse({vlo_in} {vhi_in} 0 {edge} {edge} {per/2 - edge} {per})
vn srcn 0 pulse({vhi_in} {vlo_in} 0 {edge} {edge} {per/2 - edge} {per})
xrp srcp inp 0 rppd w=0.5e-6 l=1.67e-6 m=1 b=0
xrn srcn inn 0 rppd w=0.5e-6 l=1.67e-6 m=1 b=0

* CONTROL FROM KIT CELLS
* in standby en is low and rst stays high, as the logic leaves them
vrst rst_src 0 pulse({vdd} {standby > 0.5 ? vdd : 0} {trel} 30p 30p 1 2)
ven en_src 0 {standby > 0.5 ? 0 : vdd}
vn1 n1_src 0 {n1*vdd}
vn0 n0_src 0 {n0*vdd}
xbrst rst rst_src vdl 0 sg13g2_buf_1
xben en en_src vdl 0 sg13g2_buf_1
xbn1 nsel1 n1_src vdl 0 sg13g2_buf_1
xbn0 nsel0 n0_src vdl 0 sg13g2_buf_1

* DEVICE UNDER TEST
xdut vdd 0 inp inn nsel1 nsel0 en rst div divider

* PFD INPUT AS LOAD
xload q qn div vdl vdl vdl 0 sg13g2_dfrbp_1

* EDGE PROBE
* Edges of div are measured on a copy that switches to a fast square wave after tend,
* so a stopped divider gives wrong counts instead of a failed measurement.
vfake fake 0 pulse(0 {vdd} {tend} 20p 20p {per/2} {per})
bsafe dsafe 0 v = time < {tend} ? v(div) : v(fake)

.csparam vsup={vdd}

.control
set num_threads=1
let ladder = vector(8)
let ladder[0] = 0.1e9
let ladder[1] = 0.2e9
let ladder[2] = 0.4e9
let ladder[3] = 1.5e9
let ladder[4] = 1.8e9
let ladder[5] = 2.2e9
let ladder[6] = 2.6e9
let ladder[7] = 3.0e9

* REQUIRED FREQUENCY BY CORNER SUPPLY
let freq_req = 1.8e9
if vsup < 1.17
  let freq_req = 1.5e9
end
if vsup > 1.23
  let freq_req = 2.2e9
end
let half = vsup/2

* FREQUENCY LADDER
* Only two steps above the required frequency are run, to keep the bench short.
let count_all = 1
let freerun = 0
let freerun_mhz = 0
let small_ok = 1
let reset_toggles = 0
let standby_ua = 0
let fmax_ok = 0
let climbing = 1
let above = 0
let i = 0
while i < length(ladder)
  let f = ladder[i]
  let run_f = 0
  if f < 0.5e9
    let run_f = 1
  end
  if abs(f - freq_req) < 1e6
    let run_f = 1
  end
  if f > freq_req + 1e6
    let run_f = climbing
  end
  if run_f = 1
    let pass_f = 1
    foreach nval 4 5 6
      alterparam fin = $&f
      alterparam nratio = $nval
      reset
      let tstop = 6/f + 5.5*$nval/f + 5/f
      let tstep = 1/(32*f)
      * With steps of 0.1 ns on the quarter-period edges below 0.3 GHz, Newton fails at inp
      * as the latches flip (typical, 0.1 GHz), so the step is capped at 50 ps.
      let tmax = tstep
      if tmax > 5e-11
        let tmax = 5e-11
      end
      tran $&tstep $&tstop 0 $&tmax
      let td_meas = 6/f
      meas tran t2 when v(dsafe)=$&half rise=2 td=$&td_meas
      meas tran t3 when v(dsafe)=$&half rise=3 td=$&td_meas
      meas tran t4 when v(dsafe)=$&half rise=4 td=$&td_meas
      meas tran t5 when v(dsafe)=$&half rise=5 td=$&td_meas
      let counts = vector(3)
      let counts[0] = (t3 - t2)*f
      let counts[1] = (t4 - t3)*f
      let counts[2] = (t5 - t4)*f
      let worst = vecmax(abs(counts - $nval))
      let fghz = f/1e9
      echo "case f=$&fghz GHz N=$nval counts $&counts"
      if worst > 0.25
        let pass_f = 0
        if f < freq_req + 1e6
          let count_all = 0
        end
      end
    end
    if pass_f = 0
      let climbing = 0
    end
    if climbing = 1
      let fmax_ok = f/1e9
    end
    if f < 0.5e9
      let climbing = 1
    end
    if f > freq_req + 1e6
      let above = above + 1
    end
    if above > 1
      let climbing = 0
    end
  end
  let i = i + 1
end

* NO INPUT
* Both inputs at the ring's common mode, reset released at 6/fin = 5 ns; div is watched from 10 to 45 ns,
* and from 2 to 5 ns, where reset must hold it.
* Two common modes: 0.29 V below vdd (slow, top of the window) and 0.35 V below (slow, bottom).
alterparam fin = 1.2e9
alterparam mode = 1
foreach cmd 0.29 0.35
  alterparam cm_drop = $cmd
  foreach nval 4 5 6
    alterparam nratio = $nval
    reset
    tran 10p 45n
    let dsel = v(div)
    meas tran dtop max dsel from=10n to=45n
    meas tran dbot min dsel from=10n to=45n
    meas tran rtop max dsel from=2n to=5n
    meas tran rbot min dsel from=2n to=5n
    if rtop - rbot > half
      let reset_toggles = 1
    end
    let f_free = 0
    if dtop - dbot > half
      let tt = time
      let j = 0
      let n_rise = 0
      let t_first = 0
      let t_last = 0
      let above = 0
      if dsel[0] > half
        let above = 1
      end
      while j < length(tt)
        if tt[j] > 10n
          if dsel[j] > half
            if above = 0
              let n_rise = n_rise + 1
              if n_rise = 1
                let t_first = tt[j]
              end
              let t_last = tt[j]
            end
            let above = 1
          else
            let above = 0
          end
        end
        let j = j + 1
      end
      if n_rise > 1
        let f_free = (n_rise - 1)/(t_last - t_first)/1e6
        let freerun = 1
      end
    end
    echo "case no input, common mode $cmd V below vdd, N=$nval: div free-runs at $&f_free MHz"
    if f_free > freerun_mhz
      let freerun_mhz = f_free
    end
  end
end
alterparam cm_drop = 0.29

* SMALLEST RING SWING
* 0.448 V at 661 MHz, as the ring gives at slow in band 0 at the top of the window.
alterparam mode = 2
let f = 0.661e9
foreach nval 4 5 6
  alterparam fin = $&f
  alterparam nratio = $nval
  reset
  let tstop = 6/f + 5.5*$nval/f + 5/f
  let tstep = 1/(32*f)
  tran $&tstep $&tstop
  let td_meas = 6/f
  meas tran t2 when v(dsafe)=$&half rise=2 td=$&td_meas
  meas tran t3 when v(dsafe)=$&half rise=3 td=$&td_meas
  meas tran t4 when v(dsafe)=$&half rise=4 td=$&td_meas
  meas tran t5 when v(dsafe)=$&half rise=5 td=$&td_meas
  let counts = vector(3)
  let counts[0] = (t3 - t2)*f
  let counts[1] = (t4 - t3)*f
  let counts[2] = (t5 - t4)*f
  let worst = vecmax(abs(counts - $nval))
  echo "case smallest swing, f=0.661 GHz N=$nval counts $&counts"
  if worst > 0.25
    let small_ok = 0
  end
end
alterparam mode = 0

* STANDBY
* en low, rst high and both inputs at vdd
alterparam standby = 1
reset
tran 31.25p 20n
meas tran isb avg i(vs) from=15n to=20n
let standby_ua = -1e6*isb
alterparam standby = 0

* SUPPLY CURRENT
* 800 MHz input, N = 6, over eight output periods
alterparam fin = 0.8e9
alterparam nratio = 6
reset
tran 31.25p 75n
meas tran iavg avg i(vs) from=15n to=75n
let idd = -iavg*1000
let req = freq_req/1e9

echo "count_ok = $&count_all"
echo "fmax_ok_ghz = $&fmax_ok"
echo "fmax_required_ghz = $&req"
echo "idd_ma = $&idd"
echo "freerun = $&freerun"
echo "freerun_mhz = $&freerun_mhz"
echo "small_swing_ok = $&small_ok"
echo "freerun_in_reset = $&reset_toggles"
echo "standby_ua = $&standby_ua"

* CPU TIME OF THIS RUN
shell python3 $ROOT/allstow/cputime.py
.endc

.end
