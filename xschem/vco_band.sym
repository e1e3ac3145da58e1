v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -40 50 -40 {}
L 4 50 -40 50 40 {}
L 4 50 40 -50 40 {}
L 4 -50 40 -50 -40 {}
L 4 -15 -5 15 -5 {}
L 4 -15 5 15 5 {}
L 4 0 -40 0 -5 {}
L 4 0 5 0 25 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=node dir=inout}
L 4 0 -60 0 -40 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=band[2:0] dir=in}
L 4 -70 0 -50 0 {}
T {band[2:0]} -47 -12 0 0 0.15 0.15 {}
B 5 67.5 -2.5 72.5 2.5 {name=vdd dir=inout}
L 4 50 0 70 0 {}
T {vdd} 47 -12 0 1 0.15 0.15 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 60 0 40 {}
T {@name} 55 -35 0 0 0.2 0.2 {}
T {@symname} 55 20 0 0 0.2 0.2 {}
