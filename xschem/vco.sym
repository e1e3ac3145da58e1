v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
L 4 0 -140 0 -120 {}
T {vdd} 5 -160 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 0 140 0 120 {}
T {vss} 5 145 0 0 0.2 0.2 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vctrl dir=in}
L 4 -100 -90 -80 -90 {}
T {vctrl} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vbp dir=inout}
L 4 -100 -60 -80 -60 {}
T {vbp} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vbn dir=out}
L 4 -100 -30 -80 -30 {}
T {vbn} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=band[2] dir=in}
L 4 -100 0 -80 0 {}
T {band[2]} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=band[1] dir=in}
L 4 -100 30 -80 30 {}
T {band[1]} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=band[0] dir=in}
L 4 -100 60 -80 60 {}
T {band[0]} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=en dir=in}
L 4 -100 90 -80 90 {}
T {en} -75 84 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=outp dir=out}
L 4 100 -30 80 -30 {}
T {outp} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=outn dir=out}
L 4 100 30 80 30 {}
T {outn} 75 24 0 1 0.2 0.2 {}
T {@symname} -20 -5 0 0 0.25 0.25 {}
T {@name} 85 -135 0 0 0.2 0.2 {}
