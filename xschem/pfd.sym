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
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -120 0 -100 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 120 0 100 {}
T {vss} 5 85 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ref dir=in}
L 4 -100 -40 -80 -40 {}
T {ref} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=div dir=in}
L 4 -100 0 -80 0 {}
T {div} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=en dir=in}
L 4 -100 40 -80 40 {}
T {en} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=up dir=out}
L 4 80 -80 100 -80 {}
T {up} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=upb dir=out}
L 4 80 -40 100 -40 {}
T {upb} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=dn dir=out}
L 4 80 0 100 0 {}
T {dn} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=dnb dir=out}
L 4 80 40 100 40 {}
T {dnb} 75 34 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=late dir=out}
L 4 80 80 100 80 {}
T {late} 75 74 0 1 0.2 0.2 {}
T {@symname} -25 -25 0 0 0.25 0.25 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
