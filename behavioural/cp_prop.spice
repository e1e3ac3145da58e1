* Behavioural proportional pump with the ports of cp_prop: sinks on up, sources on dn
.subckt cp_prop vdd vss up upb dn dnb vbn en out
.param current=25u
bpump out vss i = v(en) > 0.6 ? {current}*((v(up) > 0.6) - (v(dn) > 0.6)) : 0
.ends cp_prop
