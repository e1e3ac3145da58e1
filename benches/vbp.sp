Allstow vco: drive resistance of vbp at its DC point

* vbp's drive resistance, the replica buffer's output with its rppd, sets the ring's phase
* shift for the proportional pump's charge, and so the loop's bandwidth and damping. The
* ring sits at its DC point (its stages balanced) in band 3 at mid-window, and a test current
* of 20 uA into and out of vbp moves vbp by the drive resistance times the current.

* SUPPLY AND CONTROL
vsup vdd 0 {vdd}
vctl vctrl_src 0 {0.42*vdd}
xrctl vctrl_src vctrl 0 rppd w=0.5e-6 l=2e-6 b=0 m=1
ven en_src 0 {vdd}
xren en_src en 0 rppd w=0.5e-6 l=2e-6 b=0 m=1
vb2 b2_src 0 0
vb1 b1_src 0 {vdd}
vb0 b0_src 0 {vdd}
xrb2 b2_src band2 0 rppd w=0.5e-6 l=2e-6 b=0 m=1
xrb1 b1_src band1 0 rppd w=0.5e-6 l=2e-6 b=0 m=1
xrb0 b0_src band0 0 rppd w=0.5e-6 l=2e-6 b=0 m=1

xdut vdd 0 vctrl vbp vbn band2 band1 band0 en outp outn vco

* LOADS
* C2 and both pumps' mirrors as in the ring bench; at DC only the mirrors' gates matter.
xc2a vbp 0 cap_cmim w=51.6e-6 l=51.6e-6 m=1
xc2b vbp 0 cap_cmim w=51.6e-6 l=51.6e-6 m=1
xmirror_integ vdd vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xmirror_prop vdd vbn 0 0 sg13_lv_nmos w=4.25u l=0.5u ng=1 m=1

* TEST CURRENT INTO VBP
itest 0 vbp dc 0

* DRIVE'S SUPPLY CURRENT
* The drive's whole current flows through its diode load (XMLV and XMDV, 20 fingers of 3u/0.26u).
* A copy of that load sees the same gate and drain voltage through esense, so its current is the
* drive's at the DC point; the vco's own devices are renumbered by extraction and cannot be probed.
vcopy vdd copy_source 0
xcopy copy_drain xdut.vbp_drive copy_source vdd sg13_lv_pmos w=60u l=0.26u ng=20 m=1
esense copy_drain 0 xdut.vbp_drive 0 1

.control
set num_threads=1
alter itest dc = 20e-6
op
let vbp_in = v(vbp)
set vin = "$&vbp_in"
alter itest dc = -20e-6
op
let vbp_out = v(vbp)
set vout = "$&vbp_out"
alter itest dc = 0
op
let vbp_mv = v(vbp)*1e3
let vbp_over_vctrl_mv = (v(vbp) - v(vctrl))*1e3
let vbp_drive_ua = i(vcopy)*1e6
let vbp_drive_kohm = ($vin - $vout)/40e-6/1e3
echo "vbp_drive_kohm = $&vbp_drive_kohm"
echo "vbp_mv = $&vbp_mv"
echo "vbp_over_vctrl_mv = $&vbp_over_vctrl_mv"
echo "vbp_drive_ua = $&vbp_drive_ua"

* CPU TIME OF THIS RUN
shell python3 $ROOT/allstow/cputime.py
.endc
.end
