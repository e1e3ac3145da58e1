v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 1 {name=p1 lab=a}
C {devices/iopin.sym} 600 0 0 0 {name=p2 lab=b}
C {devices/iopin.sym} 600 300 0 0 {name=p3 lab=bo}
C {devices/ipin.sym} 0 -200 0 0 {name=p4 lab=hold}
C {devices/ipin.sym} 0 -170 0 0 {name=p5 lab=holdb}
C {devices/iopin.sym} 0 -300 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 -270 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MSP l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MSN l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 180 0 0 {name=MBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 0 100 0 {}
N 100 0 100 -120 {}
N 100 -120 220 -120 {}
N 220 -120 220 -90 {}
N 100 0 100 120 {}
N 100 120 220 120 {}
N 220 120 220 90 {}
N 220 -30 220 0 {}
N 220 0 220 30 {}
N 220 0 420 0 {}
N 420 0 540 0 {}
N 540 0 600 0 {}
N 420 0 420 150 {}
N 420 210 420 240 {}
N 420 240 420 270 {}
N 420 240 500 240 {}
N 500 240 500 300 {}
N 500 300 600 300 {}
N 420 330 420 360 {}
N 420 360 540 360 {}
N 540 360 540 0 {}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l1 lab=hold}
C {devices/lab_pin.sym} 180 60 0 0 {name=l2 lab=holdb}
C {devices/lab_pin.sym} 380 180 0 0 {name=l3 lab=holdb}
C {devices/lab_pin.sym} 380 300 0 0 {name=l4 lab=hold}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 220 60 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 420 180 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 420 300 0 1 {name=l8 lab=vss}
T {twice MSN for a flat on-resistance} 260 -75 0 0 0.2 0.2 {}
T {wide because it is in series with C1} 260 75 0 0 0.2 0.2 {}
T {buffer to b in hold} 460 165 0 0 0.2 0.2 {}
T {buffer to b in hold} 460 315 0 0 0.2 0.2 {}
