v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -50 50 -50 {}
L 4 50 -50 50 50 {}
L 4 50 50 -50 50 {}
L 4 -50 50 -50 -50 {}
L 4 -30 -70 -30 -50 {}
L 4 0 -70 0 -50 {}
L 4 30 -70 30 -50 {}
L 4 -30 50 -30 70 {}
L 4 -10 50 -10 70 {}
L 4 10 50 10 70 {}
L 4 30 50 30 70 {}
B 5 -32.5 -72.5 -27.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=pd dir=in}
B 5 27.5 -72.5 32.5 -67.5 {name=psw dir=out}
B 5 -32.5 67.5 -27.5 72.5 {name=vss dir=inout}
B 5 -12.5 67.5 -7.5 72.5 {name=na dir=inout}
B 5 7.5 67.5 12.5 72.5 {name=nb dir=inout}
B 5 27.5 67.5 32.5 72.5 {name=nsw dir=out}
T {vdd} -40 -46 0 0 0.12 0.12 {}
T {pd} -8 -46 0 0 0.12 0.12 {}
T {psw} 20 -46 0 0 0.12 0.12 {}
T {vss} -40 36 0 0 0.12 0.12 {}
T {na} -18 36 0 0 0.12 0.12 {}
T {nb} 2 36 0 0 0.12 0.12 {}
T {nsw} 20 36 0 0 0.12 0.12 {}
T {@symname} -30 -6 0 0 0.2 0.2 {}
T {@name} 54 -66 0 0 0.15 0.15 {}
