v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=d dir=in}
L 4 -80 -40 -60 -40 {}
T {d} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=db dir=in}
L 4 -80 -20 -60 -20 {}
T {db} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=nbias dir=in}
L 4 -80 20 -60 20 {}
T {nbias} -55 14 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=q dir=out}
L 4 60 -40 80 -40 {}
T {q} 55 -46 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=qb dir=out}
L 4 60 -20 80 -20 {}
T {qb} 55 -26 0 1 0.15 0.15 {}
T {@symname} -30 40 0 0 0.2 0.2 {}
T {@name} 65 -85 0 0 0.2 0.2 {}
