* Behavioural output buffer with the ports of outbuf
.subckt outbuf vdd vss inp inn en clk_out
bout o vss v = v(en) > 0.6 ? v(vdd)*(0.5 + 0.5*tanh(20*(v(inp) - v(inn)))) : 0
rout o clk_out 200
.ends outbuf
