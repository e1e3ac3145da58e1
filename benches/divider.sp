* divider counting test, N = 4 5 6 from 0.4 GHz to above the ring's highest frequency

.param fin=1.8e9 nratio=6
.param per={1/fin} edge={0.25/fin}
.param vfrac=0.45 vlo={vfrac*vdd}
.param trel={6/fin} tend={trel + 5.5*nratio/fin}
.param n1={nratio > 5.5 ? 1 : 0} n0={abs(nratio - 5) < 0.5 ? 1 : 0}

* SUPPLIES
vs vdd 0 {vdd}
vl vdl 0 {vdd}

* RING STAND-IN
* Trapezoids between vdd and vctrl, with the ring's output resistance in series.
vp srcp 0 pulse({vlo} {vdd} 0 {edge} {edge} {per/2 - edge} {per})
vn srcn 0 pulse({vdd} {vlo} 0 {edge} {edge} {per/2 - edge} {per})
xrp srcp inp 0 rppd w=0.5e-6 l=1.67e-6 m=1 b=0
xrn srcn inn 0 rppd w=0.5e-6 l=1.67e-6 m=1 b=0

* CONTROL FROM KIT CELLS
vrst rst_src 0 pulse({vdd} 0 {trel} 30p 30p 1 2)
ven en_src 0 {vdd}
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
let ladder = vector(6)
let ladder[0] = 0.4e9
let ladder[1] = 1.5e9
let ladder[2] = 1.8e9
let ladder[3] = 2.2e9
let ladder[4] = 2.6e9
let ladder[5] = 3.0e9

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
.endc

.end
