* proportional pump pulse testbench: charge against pulse width, pfd pairs, and the dummy node over one-sided trains

.param frac=0.42
.param aup=0 adn=0 tup=2n tdn=2n wup=1n wdn=1n period=100n

* SUPPLIES
vs vdd 0 {vdd}
vsd vdd_drive 0 {vdd}

* BIAS
* Stand-in for the ring's tail bias, as in the pump bench: 4 um of W per 100 uA at L = 0.5 um.
ibias vdd vbn 400u
xmbias vbn vbn 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 m=1
cwvbn vbn 0 40f

* CONTROL INPUTS
* The pfd's output stage: the flip-flop's Q_N (an inv_1 here) drives up and dn through an inv_2 and
* upb and dnb through a buf_16, with the pfd's and the top level's route on each line. The sources
* have 50 ps edges, and a width is taken between their 50 % points.
vup up_src 0 dc 0 pulse(0 {aup*vdd} {tup} 50p 50p {wup-50p} {period})
vdn dn_src 0 dc 0 pulse(0 {adn*vdd} {tdn} 50p 50p {wdn-50p} {period})
xupq up_qn up_src vdd_drive 0 sg13g2_inv_1
xupinv up up_qn vdd_drive 0 sg13g2_inv_2
xupbuf upb up_qn vdd_drive 0 sg13g2_buf_16
xdnq dn_qn dn_src vdd_drive 0 sg13g2_inv_1
xdninv dn dn_qn vdd_drive 0 sg13g2_inv_2
xdnbuf dnb dn_qn vdd_drive 0 sg13g2_buf_16
cwupqn up_qn 0 1f
cwdnqn dn_qn 0 1f
cwup up 0 9f
cwupb upb 0 9f
cwdn dn 0 9f
cwdnb dnb 0 9f
ven en_src 0 {vdd}
xenbuf en en_src vdd_drive 0 sg13g2_buf_1

* DEVICES UNDER TEST
* cp_integ is the pfd's other load, with its output held at the same point.
xinteg vdd 0 up upb dn dnb vbn en vctrl cp_integ
xprop vdd 0 up upb dn dnb vbn en out cp_prop
vctl vctrl 0 {frac*vdd}

* HELD OUTPUT
* vbp as in the loop: C2 (8 pF of cap_cmim) fed from the control point through 380 Ohm of rppd.
* vam reads the current from cp_prop into that node, positive into vbp.
vhold held_src 0 {frac*vdd}
xrhold held_src held 0 rppd w=1u l=1.2u b=0 m=1
xc2a held 0 cap_cmim w=51.6u l=51.6u m=1
xc2b held 0 cap_cmim w=51.6u l=51.6u m=1
vam out held 0

.control
set num_threads=1

op
let vsup = v(vdd)
set supply = "$&vsup"

* FIGURES
* A pulse's charge is i(vam) integrated from 0.5 ns before it to 20 ns after its end, less the idle
* current of the nanosecond before, so a slow tail of the switch-over is counted. It is compared with
* the static current of that side at the same point (I) times the source width (w).
* prop_charge_dev_pct is the largest |Q - I w| / (I w) over both sides and every width.
* A pair's net charge is compared with the mean of the two static currents times the error, and
* prop_pair_err_pct is the largest |Q - I e| / (I x 0.5 ns) over every error, zero included.
* prop_dummy_mv is the largest |v(dummy) - v(out)| over both trains.
* These four are the worst over the window's ends and middle. The ratios of single pulses and pairs
* are printed at mid-window.
set worst_dev = 0
set worst_pair = 0
set worst_dummy = 0
set singles = ( )
set pairs = ( )
set short = 0

foreach point 0.36 0.42 0.48
  alterparam frac = $point
  alterparam aup = 0
  alterparam adn = 0
  reset

  * STATIC CURRENTS
  alter vup dc = $supply
  op
  let current = -i(vam)
  set iup = "$&current"
  alter vup dc = 0
  alter vdn dc = $supply
  op
  let current = i(vam)
  set idn = "$&current"
  alter vdn dc = 0
  if $point = 0.42
    let mean = 0.5e6*($iup + $idn)
    echo "prop_pulse_ua = $&mean"
  end

  * SINGLE PULSES
  * side 0 is up (charge out of vbp), side 1 is dn (charge into vbp)
  foreach side 0 1
    foreach ps 300 600 1500
      let width = $ps*1e-12
      set width = "$&width"
      if $side = 0
        alterparam aup = 1
        alterparam adn = 0
        alterparam wup = $width
        set side_current = $iup
      else
        alterparam aup = 0
        alterparam adn = 1
        alterparam wdn = $width
        set side_current = $idn
      end
      let stop = 2n + $width + 20n
      set stop = "$&stop"
      reset
      tran 2p $stop 0 10p
      let last = length(time) - 1
      if time[last] < $stop - 1p
        set short = 1
      end
      let idle = (time ge 0.5n)*(time le 1.5n)
      let counted = time ge 1.5n
      let base = integ(i(vam)*idle)[last]/1n
      let total = integ(i(vam)*counted)[last]
      let delivered = abs(total - base*($stop - 1.5n))
      let ideal = $side_current*$width
      let ratio = delivered/ideal
      let deviation = 100*abs(delivered - ideal)/ideal
      if $point = 0.42
        set singles = ( $singles "$&ratio" )
      end
      if deviation > $worst_dev
        set worst_dev = "$&deviation"
      end
    end
  end

  * PFD PAIRS
  * Both sides are on for the 0.5 ns reset time, and the leading side rises earlier by the error.
  * A positive error is dn leading, a net charge into vbp.
  alterparam aup = 1
  alterparam adn = 1
  foreach ps 0 100 500 -100 -500
    let lead = abs($ps)*1e-12
    let late = 2n + lead
    let long = 0.5n + lead
    if $ps < 0
      alterparam tup = 2n
      alterparam tdn = $&late
      alterparam wup = $&long
      alterparam wdn = 0.5n
    else
      alterparam tdn = 2n
      alterparam tup = $&late
      alterparam wdn = $&long
      alterparam wup = 0.5n
    end
    let stop = 2n + lead + 0.5n + 5n
    set stop = "$&stop"
    reset
    tran 2p $stop 0 10p
    let last = length(time) - 1
    if time[last] < $stop - 1p
      set short = 1
    end
    let idle = (time ge 0.5n)*(time le 1.5n)
    let counted = time ge 1.5n
    let base = integ(i(vam)*idle)[last]/1n
    let total = integ(i(vam)*counted)[last]
    let net = total - base*($stop - 1.5n)
    let current = 0.5*($iup + $idn)
    let ideal = current*$ps*1e-12
    let deviation = 100*abs(net - ideal)/(current*0.5n)
    if $point = 0.42
      if $ps = 0
        let femto = 1e15*net
        set pairs = ( $pairs "$&femto" )
      else
        let ratio = net/ideal
        set pairs = ( $pairs "$&ratio" )
      end
    end
    if deviation > $worst_pair
      set worst_pair = "$&deviation"
    end
  end
  alterparam tup = 2n
  alterparam tdn = 2n

  * ONE-SIDED TRAINS
  * Ten reference cycles with one side on for 1.5 ns in each, up and then dn, and 5 ns after the
  * last pulse.
  alterparam period = 7.5n
  foreach side 0 1
    if $side = 0
      alterparam aup = 1
      alterparam adn = 0
      alterparam wup = 1.5n
    else
      alterparam aup = 0
      alterparam adn = 1
      alterparam wdn = 1.5n
    end
    reset
    tran 5p 76n 0 20p
    if time[length(time) - 1] < 76n - 1p
      set short = 1
    end
    let distance = 1e3*vecmax(abs(v(xprop.dummy) - v(out)))
    if distance > $worst_dummy
      set worst_dummy = "$&distance"
    end
  end
  alterparam period = 100n
end

* A transient that stopped early leaves the figures unprinted, so that their rows fail.
if $short = 1
  echo "Error: a transient stopped before its end"
  quit 1
end

echo "prop_up_ratio_300ps = $singles[1]"
echo "prop_up_ratio_600ps = $singles[2]"
echo "prop_up_ratio_1500ps = $singles[3]"
echo "prop_dn_ratio_300ps = $singles[4]"
echo "prop_dn_ratio_600ps = $singles[5]"
echo "prop_dn_ratio_1500ps = $singles[6]"
echo "prop_pair_zero_fc = $pairs[1]"
echo "prop_pair_ratio_p100ps = $pairs[2]"
echo "prop_pair_ratio_p500ps = $pairs[3]"
echo "prop_pair_ratio_m100ps = $pairs[4]"
echo "prop_pair_ratio_m500ps = $pairs[5]"
echo "prop_charge_dev_pct = $worst_dev"
echo "prop_pair_err_pct = $worst_pair"
echo "prop_dummy_mv = $worst_dummy"

* CPU TIME OF THIS RUN
shell python3 $ROOT/allstow/cputime.py
.endc

.end
