v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {INVERTER, PMOS 2U, NMOS 1U} 0 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -160 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 80 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -40 0 0 {name=p3 lab=a}
C {devices/opin.sym} 200 -40 0 0 {name=p4 lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=MN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 20 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 120 50 0 1 {name=l4 lab=vss}
T {2:1, threshold near mid supply} 140 -10 0 0 0.2 0.2 {}
N 0 -40 60 -40 {lab=a}
N 60 -100 60 -40 {lab=a}
N 60 -40 60 20 {lab=a}
N 60 -100 80 -100 {lab=a}
N 60 20 80 20 {lab=a}
N 120 -70 120 -40 {lab=y}
N 120 -40 120 -10 {lab=y}
N 120 -40 200 -40 {lab=y}
