v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {CML GAIN STAGE} 20 -460 0 0 0.4 0.4 {}
N 40 -400 120 -400 {lab=vdd}
N 120 -400 240 -400 {lab=vdd}
N 120 -400 120 -380 {lab=vdd}
N 240 -400 240 -380 {lab=vdd}
N 120 -320 120 -280 {lab=qb}
N 120 -280 120 -240 {lab=qb}
N 120 -280 400 -280 {lab=qb}
N 240 -320 240 -260 {lab=q}
N 240 -260 240 -240 {lab=q}
N 240 -260 400 -260 {lab=q}
N 20 -210 80 -210 {lab=d}
N 20 -250 180 -250 {lab=db}
N 180 -250 180 -210 {lab=db}
N 180 -210 200 -210 {lab=db}
N 120 -180 120 -160 {lab=t}
N 240 -180 240 -160 {lab=t}
N 120 -160 180 -160 {lab=t}
N 180 -160 240 -160 {lab=t}
N 180 -160 180 -140 {lab=t}
N 20 -110 140 -110 {lab=nbias}
N 180 -80 180 -40 {lab=vss}
N 40 -40 180 -40 {lab=vss}
N 320 -280 320 -240 {lab=qb}
N 360 -260 360 -240 {lab=q}
N 320 -180 320 -160 {lab=vss}
N 360 -180 360 -160 {lab=vss}
C {devices/iopin.sym} 40 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -40 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 20 -210 0 0 {name=p3 lab=d}
C {devices/ipin.sym} 20 -250 0 0 {name=p4 lab=db}
C {devices/ipin.sym} 20 -110 0 0 {name=p5 lab=nbias}
C {devices/opin.sym} 400 -260 0 0 {name=p6 lab=q}
C {devices/opin.sym} 400 -280 0 0 {name=p7 lab=qb}
C {sg13g2_pr/rppd.sym} 120 -350 0 0 {name=RL_N w=0.5e-6 l=4.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 240 -350 0 0 {name=RL_P w=0.5e-6 l=4.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {2.4 kohm: 0.45 V swing, as the latches} 270 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -210 0 0 {name=MA l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -210 0 0 {name=MB l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 -210 0 1 {name=l2 sig_type=std_logic lab=vss}
T {16u: near moderate inversion,
gain 2.2 at slow with bcs resistors} 60 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -110 0 0 {name=MT l=0.26u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -110 0 1 {name=l3 sig_type=std_logic lab=vss}
T {4x MREF: 190 uA} 200 -100 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 -210 0 0 {name=cw_qb m=1 value=1f}
C {devices/capa.sym} 360 -210 0 0 {name=cw_q m=1 value=1f}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 -160 0 1 {name=l5 sig_type=std_logic lab=vss}
T {10 um to the next stage} 380 -200 0 0 0.2 0.2 {}
