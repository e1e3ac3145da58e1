v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -6 -12 6 -12 {}
L 4 6 -12 6 12 {}
L 4 6 12 -6 12 {}
L 4 -6 12 -6 -12 {}
L 4 0 -20 0 -12 {}
L 4 0 12 0 20 {}
L 4 6 0 20 0 {}
B 5 -2.5 -22.5 2.5 -17.5 {name=top dir=inout}
B 5 -2.5 17.5 2.5 22.5 {name=bot dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=vss dir=inout}
