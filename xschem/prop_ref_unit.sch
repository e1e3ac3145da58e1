v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 120 -100 0 0 {name=p1 lab=pd}
C {devices/ipin.sym} -40 0 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -40 120 0 0 {name=p3 lab=vbn}
C {devices/iopin.sym} 120 200 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 0 0 0 {name=MRC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 120 0 0 {name=MR l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -40 0 20 0 {}
N -40 120 20 120 {}
N 60 -30 60 -100 {}
N 60 -100 120 -100 {}
N 60 30 60 60 {}
N 60 60 60 90 {}
N 60 60 120 60 {}
N 60 150 60 200 {}
N 60 200 120 200 {}
C {devices/capa.sym} 120 90 0 0 {name=cwrs m=1 value=0.5f}
C {devices/lab_pin.sym} 120 120 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 60 0 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 60 120 0 1 {name=l3 lab=vss}
T {cascode and unit enable, holds MR near the tail's Vds} 100 -15 0 0 0.2 0.2 {}
T {1u/0.5u like the ring's tail fingers, 21.9 uA at 0.87 of their density} 100 135 0 0 0.2 0.2 {}
