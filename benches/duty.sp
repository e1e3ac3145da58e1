* oscillator and output buffer at 800 MHz: duty cycle at clk_out, vctrl set by one Newton step in the band that holds 800 MHz

.param vctl=0.53 bit2=0 bit1=0 bit0=1

* SUPPLY AND CONTROL
vsup vdd 0 {vdd}
vctl vctrl_src 0 {vctl}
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

* BUFFER UNDER TEST AND ITS LOAD
xbuffer vdd 0 outp outn en en clk_out outbuf
xclk_load clk_out 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1

* OTHER RING LOADS
* The divider counting 6, whose clock goes to a kit cell as at the PFD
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

* C2 starts at vctrl, near where the replica bias holds it, to shorten each settling.
* The ring is kicked apart at the start, and the output synchroniser starts in its
* reset state so that the operating point converges in every mismatch sample.
.ic v(vbp)={vctl} v(outp)=0.9 v(outn)=0.7
.nodeset v(xbuffer.en_q)=0

.csparam vsup={vdd}

.control
set num_threads=1
let ftarget = 0.8e9
let half = vsup/2

* BAND, START POINT AND TUNING SLOPE BY CORNER SUPPLY
* typical band 1 near 0.482 V, slow band 0 near 0.452 V, fast band 3 near 0.517 V, read off the
* ring bench's band ends on the extracted vco, with each band's mean slope over the window
let code = 1
let v_a = 0.482
let slope = -3.46e9
if vsup < 1.17
  let code = 0
  let v_a = 0.452
  let slope = -3.38e9
end
if vsup > 1.23
  let code = 3
  let v_a = 0.517
  let slope = -3.28e9
end
let b2 = floor(code / 4)
let b1 = floor((code - 4 * b2) / 2)
let b0 = code - 4 * b2 - 2 * b1
alterparam bit2 = $&b2
alterparam bit1 = $&b1
alterparam bit0 = $&b0

* ONE NEWTON STEP ON VCTRL
* Frequency over cycles 8 to 20 of a 30 ns run, as in the duty run
let v_now = v_a
alterparam vctl = $&v_a
reset
tran 12.5p 30n 0 12.5p
let diff = v(outp) - v(outn)
meas tran ta when diff=0 rise=8
meas tran tb when diff=0 rise=20
let f_a = 12 / (tb - ta)
let v_now = v_a + (ftarget - f_a) / slope
let fmhz = f_a/1e6
echo "start: vctrl $&v_a V, $&fmhz MHz"

* DUTY AT CLK_OUT
* 24 whole periods after 8 ns of settling; the run stops one period after the count needs
alterparam vctl = $&v_now
reset
let tstop = 8e-9 + 26 / ftarget
tran 12.5p $&tstop 0 12.5p
let diff = v(outp) - v(outn)
meas tran ta when diff=0 rise=8
meas tran tb when diff=0 rise=20
let f_ring = 12 / (tb - ta)
meas tran tr0 when v(clk_out)=$&half rise=1 td=8n
let high = 0
let k = 0
let tr = tr0
while k < 24
  meas tran tf when v(clk_out)=$&half fall=1 td=$&tr
  meas tran tn when v(clk_out)=$&half rise=1 td=$&tf
  let high = high + (tf - tr)
  let tr = tn
  let k = k + 1
end
let duty = 100*high/(tr - tr0)
let f_mhz = f_ring/1e6
echo "band = $&code"
echo "vctrl_v = $&v_now"
echo "f_mhz = $&f_mhz"
echo "duty_pct = $&duty"

* CPU TIME OF THIS RUN
shell python3 $ROOT/allstow/cputime.py
.endc

.end
