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
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 -20 40 -20 60 {}
L 4 0 40 0 60 {}
L 4 20 40 20 60 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=pd dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=sel dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=selb dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=vss dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=na dir=out}
B 5 17.5 57.5 22.5 62.5 {name=psw dir=out}
T {pd} 14 -36 0 0 0.12 0.12 {}
T {sel} -36 -26 0 0 0.12 0.12 {}
T {selb} -36 14 0 0 0.12 0.12 {}
T {na psw} -8 26 0 0 0.12 0.12 {}
T {@name} 44 -56 0 0 0.15 0.15 {}
