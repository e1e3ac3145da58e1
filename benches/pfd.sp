* pfd testbench: dead zone, reset pulse and late at phase errors

.param period=7.5n
.param err=0
.param tedge=1n
.param ton=8.8n
.param npulse=1000
.param stuck=0
.param tstick={tedge+err+npulse*period}

* SUPPLIES
* The source buffers have their own supply, so i(vs) is the block alone.
vs vdd 0 {vdd}
vsrc vdd_src 0 {vdd}

* STIMULUS
* Both clocks and en reach the block through kit buffers, as they will from the
* reference input and the divider. In the first run en rises just after a ref
* edge, as the logic drives it, and in the others just before the first edge.
* The divider stops after npulse cycles, low, or high where vstick steps up at
* its next rising edge.
vref ref_src 0 pulse(0 {vdd} {tedge} 100p 100p {period/2-100p} {period})
vdiv div_run 0 pulse(0 {vdd} {tedge+err} 100p 100p {period/2-100p} {period} {npulse})
vstick div_src div_run pwl(0 0 {tstick} 0 {tstick+100p} {stuck*vdd})
ven en_src 0 pwl(0 0 {ton} 0 {ton+0.1n} {vdd})
xrefbuf ref ref_src vdd_src 0 sg13g2_buf_1
xdivbuf div div_src vdd_src 0 sg13g2_buf_1
xenbuf en en_src vdd_src 0 sg13g2_buf_1
* Route of the clock inputs, about 100 um each.
cref ref 0 10f
cdiv div 0 10f
cen en 0 5f

* DEVICE UNDER TEST
xdut vdd 0 ref div en up upb dn dnb late pfd

* LOADS
* 20 fF on each output stands in for the pump switch gates and their route.
cup up 0 20f
cupb upb 0 20f
cdn dn 0 20f
cdnb dnb 0 20f
* late goes to one flip-flop of the logic.
clate late 0 5f

* A tighter reltol lets the step grow between edges and still resolves them to a few ps.
* rshunt puts 1 Tohm on every node, about 1 pA, because without it the operating
* point does not converge at slow, -40 C.
.option reltol=2e-4 gminsteps=0 rshunt=1e12
.tran 5p 32n 0 200p

.control
set num_threads=1

* ZERO ERROR AND GATING
* en opens the gates at 8.8 ns, so the first edges pass at 16 ns and the second
* cycle after that is measured.
* Vectors die with their plot at each run, so results carried between runs are kept in variables.
run
let vsup = v(vdd)[0]
let hv = 0.5*vsup
set half = "$&hv"
set supply = "$&vsup"
meas tran gate_up max v(up) from=0 to=15n
meas tran gate_dn max v(dn) from=0 to=15n
meas tran ref_edge4 when v(ref)=$half rise=4
meas tran ref_edge5 when v(ref)=$half rise=5
meas tran late_a find v(late) at=$&ref_edge4
meas tran late_b find v(late) at=$&ref_edge5
meas tran up_rise when v(up)=$half rise=2
meas tran up_fall when v(up)=$half fall=2
meas tran dn_rise when v(dn)=$half rise=2
meas tran dn_fall when v(dn)=$half fall=2
meas tran upb_fall when v(upb)=$half fall=2
meas tran upb_rise when v(upb)=$half rise=2
meas tran dnb_fall when v(dnb)=$half fall=2
meas tran dnb_rise when v(dnb)=$half rise=2
let low10 = 0.1*vsup
let high90 = 0.9*vsup
meas tran ref_rise10 when v(ref)=$&low10 rise=4
meas tran ref_rise90 when v(ref)=$&high90 rise=4
meas tran up_rise10 when v(up)=$&low10 rise=2
meas tran up_rise90 when v(up)=$&high90 rise=2
let cycle_end = ref_edge4 + 7.5e-9
meas tran up_area integ v(up) from=$&ref_edge4 to=$&cycle_end
meas tran dn_area integ v(dn) from=$&ref_edge4 to=$&cycle_end
meas tran supply_current avg i(vs) from=$&ref_edge4 to=$&cycle_end
let gated_ok = (gate_up lt hv) * (gate_dn lt hv)
let late_at_zero = ((late_a gt hv) + (late_b gt hv))/2
let reset_ns = (up_fall - up_rise)*1e9
let reset_dn_ns = (dn_fall - dn_rise)*1e9
let up_skew_ps = (upb_fall - up_rise)*1e12
let up_fall_skew_ps = (upb_rise - up_fall)*1e12
let dn_skew_ps = (dnb_fall - dn_rise)*1e12
let dn_fall_skew_ps = (dnb_rise - dn_fall)*1e12
let offset_ps = (up_area - dn_area)/vsup*1e12
let ref_edge_ps = (ref_rise90 - ref_rise10)*1e12
let up_edge_ps = (up_rise90 - up_rise10)*1e12
let power_uw = -supply_current*vsup*1e6
echo "gated_ok = $&gated_ok"
echo "late_at_zero = $&late_at_zero"
echo "reset_ns = $&reset_ns"
echo "reset_dn_ns = $&reset_dn_ns"
echo "up_skew_ps = $&up_skew_ps"
echo "up_fall_skew_ps = $&up_fall_skew_ps"
echo "dn_skew_ps = $&dn_skew_ps"
echo "dn_fall_skew_ps = $&dn_fall_skew_ps"
echo "offset_ps = $&offset_ps"
echo "ref_edge_ps = $&ref_edge_ps"
echo "up_edge_ps = $&up_edge_ps"
echo "power_uw = $&power_uw"

* LATE AT FIXED ERRORS
* late is read at the ref edges of the second and third cycles. A reading of 0.5
* means it changed between them. From here on en rises at 0.3 ns, so every
* flip-flop starts from reset, and the first edges come at 2 ns, after it.
alterparam tedge=2n
alterparam ton=0.3n
set names = ( plus minus plus_small minus_small )
set count = 1
foreach error 0.6n -0.6n 0.3n -0.3n
  alterparam err=$error
  reset
  tran 5p 18n 0 200p
  meas tran ref_edge2 when v(ref)=$half rise=2
  meas tran ref_edge3 when v(ref)=$half rise=3
  meas tran late_a find v(late) at=$&ref_edge2
  meas tran late_b find v(late) at=$&ref_edge3
  let late_read = ((late_a gt $half) + (late_b gt $half))/2
  echo "late_at_$names[$count] = $&late_read"
  let next = $count + 1
  set count = "$&next"
end

* DEAD ZONE
* Net up minus dn pulse over the second cycle, at +-20 ps of error.
set count = 1
foreach error 20p -20p
  alterparam err=$error
  reset
  tran 5p 18n 0 200p
  meas tran ref_edge2 when v(ref)=$half rise=2
  let cycle_end = ref_edge2 + 7.5e-9
  meas tran up_area integ v(up) from=$&ref_edge2 to=$&cycle_end
  meas tran dn_area integ v(dn) from=$&ref_edge2 to=$&cycle_end
  let net_ps = (up_area - dn_area)/$supply*1e12
  set net_$names[$count] = "$&net_ps"
  let next = $count + 1
  set count = "$&next"
end
let net_plus_ps = $net_plus
let net_minus_ps = $net_minus
let deadzone_ok = (net_plus_ps gt 0) * (net_minus_ps lt 0)
echo "net_plus_ps = $&net_plus_ps"
echo "net_minus_ps = $&net_minus_ps"
echo "deadzone_ok = $&deadzone_ok"

* WINDOW SEARCH
* Bisection on each sign of error between 0.2 ns and 0.8 ns, to 19 ps, with
* late read at the second ref edge.
set count = 1
foreach sign 1 -1
  set low = 0.2e-9
  set high = 0.8e-9
  while $high - $low gt 20e-12
    let middle = ($low + $high)/2
    let trial = $sign*middle
    alterparam err=$&trial
    reset
    tran 5p 10n 0 200p
    meas tran ref_edge2 when v(ref)=$half rise=2
    meas tran late_a find v(late) at=$&ref_edge2
    let middle = ($low + $high)/2
    if late_a gt $half
      set high = "$&middle"
    else
      set low = "$&middle"
    end
  end
  let found = ($low + $high)/2*1e9
  set window_$names[$count] = "$&found"
  let next = $count + 1
  set count = "$&next"
end
let window_plus_ns = $window_plus
let window_minus_ns = $window_minus
let window_ns = window_plus_ns
if window_minus_ns lt window_plus_ns
  let window_ns = window_minus_ns
end
echo "window_plus_ns = $&window_plus_ns"
echo "window_minus_ns = $&window_minus_ns"
echo "window_ns = $&window_ns"

* STOPPED DIVIDER
* Four good cycles, then div stays high or low from the edge at which it should
* next rise (ref edge 5). late must be low at that edge and high two ref edges later.
alterparam err=0
alterparam npulse=4
set levels = ( low high )
set count = 1
foreach level 0 1
  alterparam stuck=$level
  reset
  tran 5p 48n 0 200p
  meas tran ref_edge5 when v(ref)=$half rise=5
  meas tran ref_edge7 when v(ref)=$half rise=7
  meas tran late_a find v(late) at=$&ref_edge5
  meas tran late_b find v(late) at=$&ref_edge7
  let stopped_read = (late_a lt $half) * (late_b gt $half)
  echo "late_div_$levels[$count] = $&stopped_read"
  let next = $count + 1
  set count = "$&next"
end

* CPU TIME OF THIS RUN
shell python3 $ROOT/allstow/cputime.py
.endc

.end
