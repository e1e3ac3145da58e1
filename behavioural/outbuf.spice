* Output buffer of the settling run, with the ports of outbuf
* The buffer is outside the loop, and the settling run carries no ring waveform for it.
.subckt outbuf vdd vss inp inn en en_bias clk_out
bout clk_out vss v = 0
.ends outbuf
