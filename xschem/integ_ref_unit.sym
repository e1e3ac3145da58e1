v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=pd dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=en dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=vbn dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {en} -36 -26 0 0 0.15 0.15 {}
T {vbn} -36 14 0 0 0.15 0.15 {}
T {@name} 5 -56 0 0 0.15 0.15 {}
