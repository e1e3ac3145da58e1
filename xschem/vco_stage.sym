v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -40 -30 40 0 {}
L 4 40 0 -40 30 {}
L 4 -40 30 -40 -30 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
T {vdd} 4 -77 0 0 0.15 0.15 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 100 0 80 {}
T {vss} 4 68 0 0 0.15 0.15 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=vbp dir=in}
L 4 -40 -100 -40 -80 {}
T {vbp} -36 -77 0 0 0.15 0.15 {}
B 5 -42.5 97.5 -37.5 102.5 {name=vbn dir=in}
L 4 -40 100 -40 80 {}
T {vbn} -36 68 0 0 0.15 0.15 {}
B 5 37.5 97.5 42.5 102.5 {name=en dir=in}
L 4 40 100 40 80 {}
T {en} 44 68 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
L 4 -80 -20 -60 -20 {}
T {inp} -57 -26 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
L 4 -80 20 -60 20 {}
T {inn} -57 14 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out}
L 4 80 -20 60 -20 {}
T {outp} 57 -26 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=out}
L 4 80 20 60 20 {}
T {outn} 57 14 0 1 0.15 0.15 {}
T {@name} 62 -95 0 0 0.2 0.2 {}
T {@symname} 62 82 0 0 0.2 0.2 {}
