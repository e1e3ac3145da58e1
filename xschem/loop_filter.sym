v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -22.5 -122.5 -17.5 -117.5 {name=vdd dir=inout}
L 4 -20 -120 -20 -100 {}
T {@@vdd} -17 -95 0 0 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=vss dir=inout}
L 4 -20 120 -20 100 {}
T {@@vss} -17 80 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vctrl dir=inout}
L 4 80 -60 100 -60 {}
T {@@vctrl} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vbp dir=inout}
L 4 80 -20 100 -20 {}
T {@@vbp} 75 -26 0 1 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=hold dir=in}
L 4 -100 -60 -80 -60 {}
T {@@hold} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=preset dir=in}
L 4 -100 -20 -80 -20 {}
T {@@preset} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=psel[1] dir=in}
L 4 -100 20 -80 20 {}
T {@@psel[1]} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=psel[0] dir=in}
L 4 -100 60 -80 60 {}
T {@@psel[0]} -75 54 0 0 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
