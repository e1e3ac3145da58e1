v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ONE OUTPUT OF THE FOLDED CML-TO-CMOS CONVERTER} 0 -380 0 0 0.4 0.4 {}
T {out follows xa: pull-up mirrors xb, pull-down mirrors xa through z} 0 -350 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -320 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 20 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -200 0 0 {name=p3 lab=xa}
C {devices/ipin.sym} 0 -260 0 0 {name=p4 lab=xb}
C {devices/opin.sym} 340 -140 0 0 {name=p5 lab=out}
N 0 -200 80 -200 {lab=xa}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MPM l=0.26u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l2 lab=vdd}
T {1:1 copy of the xa current} 0 -170 0 0 0.2 0.2 {}
N 120 -170 120 -140 {lab=z}
N 120 -140 120 -110 {lab=z}
N 60 -140 120 -140 {lab=z}
N 120 -140 190 -140 {lab=z}
N 190 -140 190 -80 {lab=z}
N 160 -80 190 -80 {lab=z}
N 190 -80 220 -80 {lab=z}
C {devices/capa.sym} 60 -110 0 0 {name=cw_z m=1 value=0.5f}
C {devices/lab_pin.sym} 60 -80 0 0 {name=l3 lab=vss}
T {5 um} 0 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -80 0 1 {name=MNM l=0.26u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -80 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 120 -50 0 0 {name=l5 lab=vss}
T {diode of the
pull-down mirror} 100 -30 0 0 0.2 0.2 {}
N 0 -260 200 -260 {lab=xb}
N 200 -260 200 -200 {lab=xb}
N 200 -200 220 -200 {lab=xb}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -200 0 0 {name=MPU l=0.26u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -230 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l7 lab=vdd}
T {1:1 pull-up,
one mirror delay} 280 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -80 0 0 {name=MND l=0.26u w=3.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -80 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 260 -50 0 1 {name=l9 lab=vss}
T {1.13:1 pull-down evens
out its extra mirror} 280 -60 0 0 0.2 0.2 {}
N 260 -170 260 -140 {lab=out}
N 260 -140 260 -110 {lab=out}
N 260 -140 340 -140 {lab=out}
