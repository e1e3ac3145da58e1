* Behavioural loop filter with the ports of loop_filter: C1 on vctrl, C2 on vbp, no hold or preset
.subckt loop_filter vdd vss vctrl vbp hold preset psel[1] psel[0]
.param c_one=30p c_two=3p
rfilter vctrl c1 1
cfilter c1 vss {c_one}
c2 vbp vss {c_two}
.ends loop_filter
