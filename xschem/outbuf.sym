v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
L 4 0 -70 0 -50 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 0 50 0 70 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inp dir=in}
L 4 -100 -30 -80 -30 {}
T {inp} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=inn dir=in}
L 4 -100 -10 -80 -10 {}
T {inn} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=en dir=in}
L 4 -100 10 -80 10 {}
T {en} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=en_bias dir=in}
L 4 -100 30 -80 30 {}
T {en_bias} -75 24 0 0 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=clk_out dir=out}
L 4 80 -30 100 -30 {}
T {clk_out} 75 -36 0 1 0.15 0.15 {}
T {@symname} 10 30 0 0 0.2 0.2 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
