* Behavioural ring oscillator with the ports of vco, for loop bring-up and the model's fits
* Quadrature integrators with amplitude control stand in for the ring. vbp follows vctrl through
* the replica buffer's output resistance. The frequency follows vctrl through the tail bias and
* vbp alone through the loads; the defaults are the ring bench's typical figures for band 1.
.subckt vco vdd vss vctrl vbp vbn band[2] band[1] band[0] en outp outn
.param fzero=800e6 kvco=4.138e9 kbias=1.351e9 vzero=0.530 rbuffer=478 bandstep=0.2 bandzero=1 amplitude_gain=2e9

* replica buffer, and the tail bias at the ring's density of 4 um per 100 uA
ebuffer buffered vss vctrl vss 1
rbuffer buffered vbp {rbuffer}
ibias vdd vbn 400u
xtail vbn vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4 m=1

* frequency from vbp and the band code
bfreq freq vss v = v(en) > 0.6 ? max(1e8, {fzero}*(1 - {bandstep}*((v(band[2])>0.6)*4 + (v(band[1])>0.6)*2 + (v(band[0])>0.6) - {bandzero})) - {kvco}*(v(vctrl) - {vzero}) - {kbias}*(v(vbp) - v(vctrl))) : 1e8

* quadrature integrators
cx x vss 1p
cy y vss 1p
bx x vss i = 1p*(6.2831853*v(freq)*v(y) - {amplitude_gain}*(1 - v(x)*v(x) - v(y)*v(y))*v(x))
by y vss i = 1p*(-6.2831853*v(freq)*v(x) - {amplitude_gain}*(1 - v(x)*v(x) - v(y)*v(y))*v(y))
ikick vss x pulse(0 10u 0 10p 10p 100p 1)

* outputs at the ring's levels
boutp op vss v = (v(vdd) + v(vctrl))/2 + 1.5*(v(vdd) - v(vctrl))/2*max(-1, min(1, v(x)*2))
boutn on vss v = (v(vdd) + v(vctrl))/2 - 1.5*(v(vdd) - v(vctrl))/2*max(-1, min(1, v(x)*2))
routp op outp 500
routn on outn 500
.ends vco
