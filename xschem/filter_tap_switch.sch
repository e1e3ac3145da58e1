v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -200 0 0 {name=p1 lab=sel}
C {devices/iopin.sym} 40 0 0 1 {name=p2 lab=tap}
C {devices/iopin.sym} 440 0 0 0 {name=p3 lab=vctrl}
C {devices/iopin.sym} 40 -300 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} 40 -270 0 1 {name=p5 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -200 0 0 {name=xselinv VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=MTP l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MTN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 40 -200 80 -200 {}
N 80 -200 160 -200 {}
N 240 -200 260 -200 {}
N 260 -200 280 -200 {}
N 280 -200 280 -60 {}
N 80 -200 80 240 {}
N 80 240 280 240 {}
N 280 240 280 60 {}
N 320 -30 320 0 {}
N 320 0 320 30 {}
N 320 0 440 0 {}
N 320 -90 320 -120 {}
N 320 -120 120 -120 {}
N 120 -120 120 0 {}
N 120 0 120 120 {}
N 120 120 320 120 {}
N 320 120 320 90 {}
N 40 0 120 0 {}
C {devices/capa.sym} 260 -170 0 0 {name=cwselb m=1 value=1.5f}
C {devices/lab_pin.sym} 260 -140 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 320 60 0 1 {name=l3 lab=vss}
T {twice the NMOS} 360 -75 0 0 0.2 0.2 {}
T {16u: C1 settles in 0.5 us} 360 45 0 0 0.2 0.2 {}
T {static drive} 160 -250 0 0 0.2 0.2 {}
