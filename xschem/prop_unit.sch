v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -40 -220 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -40 -190 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -40 -120 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -40 -60 0 0 {name=p4 lab=selb}
C {devices/ipin.sym} -40 60 0 0 {name=p5 lab=sel}
C {devices/opin.sym} 440 120 0 0 {name=p6 lab=na}
C {devices/opin.sym} 600 120 0 0 {name=p7 lab=psw}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=MSP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -60 0 0 {name=MUP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MC l=1u w=12.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 0 0 0 {name=MO l=1u w=12.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N -40 -120 40 -120 {}
N 40 -120 120 -120 {}
N 120 -120 120 -90 {}
N 40 -120 40 120 {}
N 40 120 120 120 {}
N 120 120 120 90 {}
N -40 -60 80 -60 {}
N -40 60 80 60 {}
N 120 -30 120 0 {}
N 120 0 120 30 {}
N 120 0 280 0 {}
N 280 -30 280 0 {}
N 280 0 330 0 {}
N 330 0 380 0 {}
N 380 0 400 0 {}
N 380 0 380 60 {}
N 380 60 540 60 {}
N 540 60 540 0 {}
N 540 0 560 0 {}
N 440 30 440 120 {}
N 600 30 600 120 {}
C {devices/capa.sym} 330 30 0 0 {name=cwgate m=1 value=0.5f}
C {devices/lab_pin.sym} 330 60 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 240 -60 0 0 {name=l2 lab=sel}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 60 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 280 -90 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -60 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 600 0 0 1 {name=l10 lab=vdd}
T {static select of the mirror gate, no DC current} 0 150 0 0 0.2 0.2 {}
T {gate to vdd when not selected} 220 -140 0 0 0.2 0.2 {}
T {MC into the NMOS bias, MO to the steering switches,
ten 1.25u/1u fingers at the density of MPD: 40 uA each} 380 -120 0 0 0.2 0.2 {}
