v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -140 {}
B 5 -22.5 -162.5 -17.5 -157.5 {name=vdd dir=inout}
L 4 -20 -160 -20 -140 {}
T {@@vdd} -17 -135 0 0 0.2 0.2 {}
B 5 -22.5 157.5 -17.5 162.5 {name=vss dir=inout}
T {@@vss} -17 140 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=up dir=in}
L 4 -100 -100 -80 -100 {}
T {@@up} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=upb dir=in}
L 4 -100 -60 -80 -60 {}
T {@@upb} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=dn dir=in}
L 4 -100 -20 -80 -20 {}
T {@@dn} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=dnb dir=in}
L 4 -100 20 -80 20 {}
T {@@dnb} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vbn dir=in}
L 4 -100 60 -80 60 {}
T {@@vbn} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=en dir=in}
L 4 -100 100 -80 100 {}
T {@@en} -75 94 0 0 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=out dir=out}
L 4 80 -100 100 -100 {}
T {@@out} 75 -106 0 1 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} 85 -160 0 0 0.2 0.2 {}
