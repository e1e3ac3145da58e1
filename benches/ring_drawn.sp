Allstow vco alone, fastest band at the low end of the control window

* CONTROL WINDOW
.param vlo_frac=0.36

* SUPPLY AND CONTROL
vsup vdd 0 {vdd}
vctl vctrl_src 0 {vdd*vlo_frac}
xrctl vctrl_src vctrl 0 rppd w=0.5e-6 l=2e-6 b=0 m=1
ven en_src 0 {vdd}
xren en_src en 0 rppd w=0.5e-6 l=2e-6 b=0 m=1
xrb2 0 band2 0 rppd w=0.5e-6 l=2e-6 b=0 m=1
xrb1 0 band1 0 rppd w=0.5e-6 l=2e-6 b=0 m=1
xrb0 0 band0 0 rppd w=0.5e-6 l=2e-6 b=0 m=1

xdut vdd 0 vctrl vbp vbn band2 band1 band0 en outp outn vco

* LOADS
* Input capacitance of outbuf and divider together, 13.7 to 13.9 fF on either output
* from 0.6 to 1.0 V at typical, as a kit capacitor of 14.0 fF
xloadp outp 0 cap_cmim w=3e-6 l=3e-6 m=1
xloadn outn 0 cap_cmim w=3e-6 l=3e-6 m=1

.ic v(outp)=0.9 v(outn)=0.7

.control
set num_threads=1
tran 4p 25n 0 4p
let diff = v(outp) - v(outn)
meas tran ta when diff=0 rise=8
meas tran tb when diff=0 rise=18
let fmax_ghz = 10 / (tb - ta) / 1e9
print fmax_ghz

* CPU TIME OF THIS RUN
shell python3 $ROOT/allstow/cputime.py
.endc

.end
