v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {CML LATCH} 20 -460 0 0 0.4 0.4 {}
T {tracks d while ck is high, holds while ckb is high} 20 -430 0 0 0.2 0.2 {}
N 40 -400 120 -400 {lab=vdd}
N 120 -400 240 -400 {lab=vdd}
N 120 -400 120 -380 {lab=vdd}
N 240 -400 240 -380 {lab=vdd}
N 120 -320 120 -280 {lab=qb}
N 120 -280 120 -240 {lab=qb}
N 120 -280 400 -280 {lab=qb}
N 400 -280 400 -240 {lab=qb}
N 400 -280 460 -280 {lab=qb}
N 460 -280 460 -210 {lab=qb}
N 460 -210 480 -210 {lab=qb}
N 460 -280 600 -280 {lab=qb}
N 240 -320 240 -260 {lab=q}
N 240 -260 240 -240 {lab=q}
N 240 -260 340 -260 {lab=q}
N 340 -260 520 -260 {lab=q}
N 520 -260 520 -240 {lab=q}
N 340 -260 340 -210 {lab=q}
N 340 -210 360 -210 {lab=q}
N 520 -260 600 -260 {lab=q}
N 20 -210 80 -210 {lab=d}
N 20 -250 180 -250 {lab=db}
N 180 -250 180 -210 {lab=db}
N 180 -210 200 -210 {lab=db}
N 120 -180 120 -160 {lab=tr}
N 240 -180 240 -160 {lab=tr}
N 120 -160 180 -160 {lab=tr}
N 180 -160 240 -160 {lab=tr}
N 180 -160 180 -140 {lab=tr}
N 400 -180 400 -160 {lab=hd}
N 520 -180 520 -160 {lab=hd}
N 400 -160 460 -160 {lab=hd}
N 460 -160 520 -160 {lab=hd}
N 460 -160 460 -140 {lab=hd}
N 20 -110 140 -110 {lab=ck}
N 20 -150 400 -150 {lab=ckb}
N 400 -150 400 -110 {lab=ckb}
N 400 -110 420 -110 {lab=ckb}
N 180 -80 180 -60 {lab=t}
N 460 -80 460 -60 {lab=t}
N 180 -60 320 -60 {lab=t}
N 320 -60 460 -60 {lab=t}
N 320 -60 320 -40 {lab=t}
N 20 -10 280 -10 {lab=nbias}
N 320 20 320 60 {lab=vss}
N 40 60 320 60 {lab=vss}
C {devices/iopin.sym} 40 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 60 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 20 -210 0 0 {name=p3 lab=d}
C {devices/ipin.sym} 20 -250 0 0 {name=p4 lab=db}
C {devices/ipin.sym} 20 -110 0 0 {name=p5 lab=ck}
C {devices/ipin.sym} 20 -150 0 0 {name=p6 lab=ckb}
C {devices/ipin.sym} 20 -10 0 0 {name=p7 lab=nbias}
C {devices/opin.sym} 600 -260 0 0 {name=p8 lab=q}
C {devices/opin.sym} 600 -280 0 0 {name=p9 lab=qb}
C {sg13g2_pr/rppd.sym} 120 -350 0 0 {name=RL_N w=0.5e-6 l=4.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 240 -350 0 0 {name=RL_P w=0.5e-6 l=4.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {2.4 kohm each: 0.35 to 0.4 V swing} 270 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -210 0 0 {name=MD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -210 0 0 {name=MDB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 -210 0 1 {name=l2 sig_type=std_logic lab=vss}
T {input pair, sized with the hold pair} 60 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -210 0 0 {name=MH l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -210 0 0 {name=MHB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 -210 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l4 sig_type=std_logic lab=vss}
T {hold pair, regenerates within
a quarter period at slow} 540 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -110 0 0 {name=MC l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -110 0 0 {name=MCB l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -110 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -110 0 1 {name=l6 sig_type=std_logic lab=vss}
T {5u: keeps the tail node near 0.25 V at slow} 200 -100 0 0 0.2 0.2 {}
T {matches MC} 480 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -10 0 0 {name=MT l=0.26u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l7 sig_type=std_logic lab=vss}
T {4x MREF: 180 uA} 360 0 0 0 0.2 0.2 {}
