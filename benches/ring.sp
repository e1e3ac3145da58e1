Allstow ring oscillator, eight bands at both ends of the control window

* CONTROL WINDOW
.param vlo_frac=0.36 vhi_frac=0.48
.param side=0 bit2=0 bit1=0 bit0=0

* SUPPLY AND CONTROL
vsup vdd 0 {vdd}
vctl vctrl_src 0 {vdd*(vlo_frac + side*(vhi_frac - vlo_frac))}
xrctl vctrl_src vctrl 0 rppd w=0.5e-6 l=2e-6 b=0 m=1
ven en_src 0 {vdd}
xren en_src en 0 rppd w=0.5e-6 l=2e-6 b=0 m=1

* BAND CODE
vb2 b2_src 0 {bit2*vdd}
vb1 b1_src 0 {bit1*vdd}
vb0 b0_src 0 {bit0*vdd}
xrb2 b2_src band2 0 rppd w=0.5e-6 l=2e-6 b=0 m=1
xrb1 b1_src band1 0 rppd w=0.5e-6 l=2e-6 b=0 m=1
xrb0 b0_src band0 0 rppd w=0.5e-6 l=2e-6 b=0 m=1

xdut vdd 0 vctrl vbp vbn band2 band1 band0 en outp outn vco

* LOADS
* The output buffer into 200 fF and the divider counting 6, whose clock goes to a kit cell as at the PFD
xbuffer vdd 0 outp outn en en clk_out outbuf
xclk_load clk_out 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
vratio ratio_src 0 {vdd}
xrratio ratio_src ratio 0 rppd w=0.5e-6 l=2e-6 b=0 m=1
xdivider vdd 0 outp outn ratio 0 en 0 div divider
xdiv_load div_load div vdd 0 sg13g2_buf_1
* 8 pF stands in for C2 of loop_filter. vbn drives the current mirror of each pump
* (4u/0.5u and 4.25u/0.5u, in saturation whenever the ring runs). The top level's wire estimates load vbn, vbp and the ring's outputs.
xc2a vbp 0 cap_cmim w=51.6e-6 l=51.6e-6 m=1
xc2b vbp 0 cap_cmim w=51.6e-6 l=51.6e-6 m=1
xmirror_integ vdd vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xmirror_prop vdd vbn 0 0 sg13_lv_nmos w=4.25u l=0.5u ng=1 m=1
cwvbn vbn 0 40f
cwvbp vbp 0 30f
cwoutp outp 0 6f
cwoutn outn 0 6f

* The ring starts from its bias point with a differential kick.
.ic v(outp)=0.9 v(outn)=0.7

.control
* Each run lasts 23 periods of the frequency expected from the band above, less 10 %, with the
* step set by that band's own period. A failed count voids the run, so the expected frequency
* takes the ratio of the two bands above, which grows from band to band.
set fstep = 4e9
set fexpect = 1.1e9
foreach side 0 1
  alterparam side = $side
  if $side = 0
    set tag = lo
  else
    set tag = hi
  end
  let code = 0
  while code < 8
    let b2 = floor(code / 4)
    let b1 = floor((code - 4 * b2) / 2)
    let b0 = code - 4 * b2 - 2 * b1
    alterparam bit2 = $&b2
    alterparam bit1 = $&b1
    alterparam bit0 = $&b0
    reset

    let tstep = 1 / (50 * $fstep)
    let tstop = 23 / $fexpect
    * The divider's latches flip in a time of their own, and with steps of 0.1 ns on the
    * slowest bands (typical, band 6 at V_hi) Newton fails as they flip, so the step is capped.
    let tmax = tstep
    if tmax > 5e-11
      let tmax = 5e-11
    end
    tran $&tstep $&tstop 0 $&tmax
    let diff = v(outp) - v(outn)
    meas tran ta when diff=0 rise=8
    meas tran tb when diff=0 rise=18
    let fcur = 10 / (tb - ta)
    let f_b{$&code}_$tag = fcur
    print f_b{$&code}_$tag

    let ratio = 0.6
    if code = 0
      set fside = "$&fcur"
    else
      let ratio = fcur / $fabove
    end
    let fnext = 0.9 * ratio * fcur
    set fabove = "$&fcur"
    set fstep = "$&fcur"
    set fexpect = "$&fnext"
    destroy all
    let code = code + 1
  end
  * V_hi runs band 0 at 0.35 to 0.55 of its frequency at V_lo
  let fnext = 0.3 * $fside
  set fstep = $fside
  set fexpect = "$&fnext"
end

* CPU TIME OF THIS RUN
shell python3 $ROOT/allstow/cputime.py
.endc

.end
