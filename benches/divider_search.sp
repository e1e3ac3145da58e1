Allstow divider counting the ring's own edges at every point where the band search counts

* SEARCH POINT
* Each band at mid-window, then band 7 at V_hi and band 0 at V_lo, where the search's
* last count goes when the target lies beyond the end bands.
.param vfrac=0.42 bit2=0 bit1=0 bit0=0

* RUN PLAN
* One run a point, in periods of a guess at the ring's frequency: the ring settles for ten,
* then N = 4, 5 and 6 are each released from reset for two divided periods and some slack,
* with the ratio changed in the middle of two periods of reset between them.
.param fguess=0.5e9 per={1/fguess}
.param rel4={10*per} rst5={rel4 + 15*per} rel5={rst5 + 2*per}
.param rst6={rel5 + 18*per} rel6={rst6 + 2*per} tend={rel6 + 21*per}

* SUPPLIES AND CONTROL
vsup vdd 0 {vdd}
vlogic vdl 0 {vdd}
vctl vctrl_src 0 {vdd*vfrac}
xrctl vctrl_src vctrl 0 rppd w=0.5e-6 l=2e-6 b=0 m=1
ven en_src 0 {vdd}
xren en_src en 0 rppd w=0.5e-6 l=2e-6 b=0 m=1

* BAND CODE AND RATIO FROM KIT CELLS
vb2 b2_src 0 {bit2*vdd}
vb1 b1_src 0 {bit1*vdd}
vb0 b0_src 0 {bit0*vdd}
xbb2 band2 b2_src vdl 0 sg13g2_buf_1
xbb1 band1 b1_src vdl 0 sg13g2_buf_1
xbb0 band0 b0_src vdl 0 sg13g2_buf_1
vn1 n1_src 0 pwl(0 0 {rst6 + per} 0 {rst6 + per + 30p} {vdd})
vn0 n0_src 0 pwl(0 0 {rst5 + per} 0 {rst5 + per + 30p} {vdd} {rst6 + per} {vdd} {rst6 + per + 30p} 0)
xbn1 nsel1 n1_src vdl 0 sg13g2_buf_1
xbn0 nsel0 n0_src vdl 0 sg13g2_buf_1

* The divider is held in reset while the ring settles, as the logic holds it through the bias wait.
vrst rst_src 0 pwl(0 {vdd} {rel4} {vdd} {rel4 + 30p} 0 {rst5} 0 {rst5 + 30p} {vdd} {rel5} {vdd}
+ {rel5 + 30p} 0 {rst6} 0 {rst6 + 30p} {vdd} {rel6} {vdd} {rel6 + 30p} 0)
xbrst rst rst_src vdl 0 sg13g2_buf_1

* RING AND ITS LOADS
* The output buffer is biased with its output stopped, as during the search.
xring vdd 0 vctrl vbp vbn band2 band1 band0 en outp outn vco
xbuffer vdd 0 outp outn 0 en clk_out outbuf
xclk_load clk_out 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
xc2a vbp 0 cap_cmim w=51.6e-6 l=51.6e-6 m=1
xc2b vbp 0 cap_cmim w=51.6e-6 l=51.6e-6 m=1
xmirror_integ vdd vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xmirror_prop vdd vbn 0 0 sg13_lv_nmos w=4.25u l=0.5u ng=1 m=1
cwvbn vbn 0 40f
cwvbp vbp 0 30f
cwoutp outp 0 6f
cwoutn outn 0 6f

* DEVICE UNDER TEST
xdut vdd 0 outp outn nsel1 nsel0 en rst div divider
xpfd_load q qn div vdl vdl vdl 0 sg13g2_dfrbp_1

.ic v(outp)=0.9 v(outn)=0.7
.csparam vsup={vdd}
.save v(outp) v(outn) v(div)

.control
set num_threads=1
let half = 0.5*vsup

* Search points as code and control fraction; band 7 at V_hi and band 0 at V_lo come last.
let codes = vector(10)
let fracs = vector(10)
let j = 0
while j < 8
  let codes[j] = j
  let fracs[j] = 0.42
  let j = j + 1
end
let codes[8] = 7
let fracs[8] = 0.48
let codes[9] = 0
let fracs[9] = 0.36

* Each run is timed from a guess below the ring's frequency: the last band's measured
* frequency times the ratio of the last two bands, less 15 %. A run that comes out short
* fails its count instead of passing.
let count_ok = 1
let worst_error = 0
let fmin_ok = 1e12
let fguess = 0.5e9
let fring = 0
let fprev = 0
let fband0 = 0
let point_ok = 1
let frac = 0.42
let miss = 0
let point = 0
while point < 10
  let code = codes[point]
  let b2 = floor(code/4)
  let b1 = floor((code - 4*b2)/2)
  let b0 = code - 4*b2 - 2*b1
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  let frac = fracs[point]
  alterparam vfrac = $&frac
  if point = 1
    let fguess = 0.85*0.6*fring
  end
  if point > 1
    let fguess = 0.85*fring*fring/fprev
  end
  if point = 8
    let fguess = 0.85*0.6*fring
  end
  if point = 9
    let fguess = 0.85*fband0
  end
  alterparam fguess = $&fguess
  reset
  let period = 1/fguess
  let tstop = 68*period
  * With steps of 0.1 ns Newton fails at vctrl as the divider's latches flip (typical, band 6),
  * so the step is capped at 50 ps.
  let tmax = period/40
  if tmax > 5e-11
    let tmax = 5e-11
  end
  tran $&tmax $&tstop 0 $&tmax

  * ring frequency before the first release
  let diff = v(outp) - v(outn)
  let t_ring0 = 4*period
  meas tran ta when diff=0 rise=1 td=$&t_ring0
  meas tran tb when diff=0 rise=6 td=$&t_ring0
  let fprev = fring
  let fring = 5/(tb - ta)
  let ring_period = 1/fring
  let fghz = fring/1e9
  if point = 0
    let fband0 = fring
  end

  * two divided periods after each release
  let point_ok = 1
  foreach nval 4 5 6
    if $nval = 4
      let t_release = 10*period
    end
    if $nval = 5
      let t_release = 27*period
    end
    if $nval = 6
      let t_release = 47*period
    end
    meas tran d2 when v(div)=$&half rise=2 td=$&t_release
    meas tran d3 when v(div)=$&half rise=3 td=$&t_release
    meas tran d4 when v(div)=$&half rise=4 td=$&t_release
    let counts = vector(2)
    let counts[0] = (d3 - d2)/ring_period
    let counts[1] = (d4 - d3)/ring_period
    let miss = vecmax(abs(counts - $nval))
    echo "case band $&code at $&frac of vdd, ring $&fghz GHz, N=$nval: counts $&counts"
    if miss > worst_error
      let worst_error = miss
    end
    if miss > 0.25
      let point_ok = 0
      let count_ok = 0
    end
  end
  if point_ok = 1
    if fring < fmin_ok
      let fmin_ok = fring
    end
  end
  destroy all
  let point = point + 1
end

let fmin_ok_ghz = fmin_ok/1e9
echo "search_count_ok = $&count_ok"
echo "search_count_error = $&worst_error"
echo "search_fmin_ok_ghz = $&fmin_ok_ghz"

* CPU TIME OF THIS RUN
shell python3 $ROOT/allstow/cputime.py
.endc

.end
