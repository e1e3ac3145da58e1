v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -30 -30 30 {}
L 4 -30 -30 22 0 {}
L 4 -30 30 22 0 {}
A 4 26 0 4 0 360 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=in}
L 4 -60 0 -30 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
L 4 30 0 60 0 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
L 4 0 -50 0 -17 {}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
L 4 0 17 0 50 {}
T {@name} 10 -35 0 0 0.2 0.2 {}
