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
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 20 40 20 60 {}
L 4 -20 40 -20 60 {}
L 4 0 40 0 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=b dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=hold dir=in}
B 5 17.5 -62.5 22.5 -57.5 {name=holdb dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=bo dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=vss dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=vdd dir=inout}
T {a} -36 -6 0 0 0.15 0.15 {}
T {b} 36 -6 0 1 0.15 0.15 {}
T {bo} -5 22 0 0 0.15 0.15 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
