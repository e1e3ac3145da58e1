* Divider of the settling run, with the ports of divider
* The ring core passes its frequency as outp - outn in GHz. A quadrature pair turns at
* that frequency over N, and div is high while its sine is positive. Held in reset, the
* pair rests at the angle that puts the first rising edge one start delay after the
* release, as the CML divider gives its first edge after the first ring edge.
.subckt divider vdd vss inp inn nsel1 nsel0 en rst div
.param fref=133.33e6 start=0.9e-9 theta={-6.2831853*fref*start}

* ratio and hold
bratio ratio vss v = 4 + (v(nsel1) > 0.6 ? 2 : 0) + (v(nsel0) > 0.6 ? 1 : 0)
bhold hold vss v = (v(rst) > 0.6 || v(en) < 0.6) ? 1 : 0
bomega omega vss v = 6.2831853e9 * v(inp, inn) / v(ratio)

* quadrature pair, 1 V amplitude
cx x vss 1p
cy y vss 1p
bx vss x i = 1p * ((1 - v(hold)) * (-v(omega) * v(y) + 2e9 * (1 - v(x) * v(x) - v(y) * v(y)) * v(x)) + v(hold) * 2e10 * ({cos(theta)} - v(x)))
by vss y i = 1p * ((1 - v(hold)) * (v(omega) * v(x) + 2e9 * (1 - v(x) * v(x) - v(y) * v(y)) * v(y)) + v(hold) * 2e10 * ({sin(theta)} - v(y)))

* output, about 40 ps edges
bdiv div vss v = v(vdd, vss) * 0.5 * (1 + tanh(v(y) / 0.0125))
.ends divider
