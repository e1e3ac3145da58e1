v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {BIAS} 0 -660 0 0 0.4 0.4 {}
T {SELECT} 0 -220 0 0 0.4 0.4 {}
T {CLOCK BUFFER} 800 -660 0 0 0.4 0.4 {}
T {FLIP-FLOP 0 MASTER} 1380 -660 0 0 0.4 0.4 {}
T {FLIP-FLOPS 0 TO 2} 2200 -660 0 0 0.4 0.4 {}
T {OUTPUT CONVERTER} 2400 -60 0 0 0.4 0.4 {}
N 1080 -260 1110 -260 {lab=pan}
N 1110 -260 1110 60 {lab=pan}
N 1110 60 900 60 {lab=pan}
N 900 60 900 120 {lab=pan}
N 900 120 920 120 {lab=pan}
N 1080 -250 1100 -250 {lab=pap}
N 1100 -250 1100 50 {lab=pap}
N 1100 50 890 50 {lab=pap}
N 890 50 890 140 {lab=pap}
N 890 140 920 140 {lab=pap}
N 1080 120 1160 120 {lab=ga}
N 1080 140 1160 140 {lab=gb}
N 1320 120 1340 120 {lab=gca}
N 1340 120 1340 -260 {lab=gca}
N 1340 -260 1250 -260 {lab=gca}
N 1320 140 1330 140 {lab=gcb}
N 1330 140 1330 270 {lab=gcb}
N 1330 270 1130 270 {lab=gcb}
N 1130 270 1130 -250 {lab=gcb}
N 1130 -250 1140 -250 {lab=gcb}
C {devices/iopin.sym} 0 -600 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -580 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -450 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 0 -50 0 0 {name=p4 lab=nsel[1]}
C {devices/ipin.sym} 0 100 0 0 {name=p5 lab=nsel[0]}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=rst}
C {devices/ipin.sym} 800 -200 0 0 {name=p7 lab=inp}
C {devices/ipin.sym} 800 -250 0 0 {name=p8 lab=inn}
C {devices/opin.sym} 3420 160 0 0 {name=p9 lab=div}
N 0 200 40 200 {lab=rst}
C {devices/lab_pin.sym} 40 200 0 1 {name=l1 lab=rst}
N 120 -530 120 -560 {lab=vdd}
C {devices/lab_pin.sym} 120 -560 0 1 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=MENI_P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -500 0 1 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -400 0 0 {name=MENI_N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l5 lab=vss}
N 120 -470 120 -450 {lab=enb}
N 120 -450 120 -430 {lab=enb}
N 120 -450 180 -450 {lab=enb}
C {devices/lab_pin.sym} 180 -450 0 1 {name=l6 lab=enb}
N 80 -500 60 -500 {lab=en}
N 60 -500 60 -400 {lab=en}
N 60 -400 80 -400 {lab=en}
N 0 -450 60 -450 {lab=en}
T {static, small} 140 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -500 0 0 {name=MSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 -530 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 300 -500 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 260 -500 0 0 {name=l9 lab=enb}
T {2u: 60 mV drop at 55 uA} 340 -540 0 0 0.2 0.2 {}
N 300 -470 300 -440 {lab=rtop}
C {sg13g2_pr/rppd.sym} 300 -410 0 0 {name=RBIAS w=0.5e-6 l=22.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {11.6 kohm: 55 uA; rppd like
the loads, so the swing tracks} 320 -440 0 0 0.2 0.2 {}
N 300 -380 300 -330 {lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -300 0 0 {name=MREF l=0.26u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 -300 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l11 lab=vss}
N 260 -300 240 -300 {lab=nbias}
N 240 -300 240 -350 {lab=nbias}
N 240 -350 300 -350 {lab=nbias}
T {3u/0.26u: low
Vdsat for the tails} 160 -270 0 0 0.2 0.2 {}
N 300 -350 420 -350 {lab=nbias}
N 420 -350 420 -330 {lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l12 lab=enb}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l14 lab=vss}
T {off: grounds nbias} 380 -250 0 0 0.2 0.2 {}
N 420 -350 520 -350 {lab=nbias}
N 520 -350 520 -330 {lab=nbias}
C {devices/capa.sym} 520 -300 0 0 {name=cw_nbias m=1 value=10f}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l15 lab=vss}
T {100 um along eleven tails} 540 -320 0 0 0.2 0.2 {}
N 520 -350 600 -350 {lab=nbias}
C {devices/lab_pin.sym} 600 -350 0 1 {name=l16 lab=nbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MSA_P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MSA_N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 0 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 120 30 0 1 {name=l20 lab=vss}
N 120 -70 120 -50 {lab=sel_a}
N 120 -50 120 -30 {lab=sel_a}
N 120 -50 160 -50 {lab=sel_a}
C {devices/lab_pin.sym} 160 -50 0 1 {name=l21 lab=sel_a}
N 80 -100 60 -100 {lab=nsel[1]}
N 60 -100 60 0 {lab=nsel[1]}
N 60 0 80 0 {lab=nsel[1]}
N 0 -50 60 -50 {lab=nsel[1]}
N 0 100 200 100 {lab=nsel[0]}
N 200 100 200 -130 {lab=nsel[0]}
N 200 -130 260 -130 {lab=nsel[0]}
N 200 50 260 50 {lab=nsel[0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -130 0 0 {name=MNOR_P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 -160 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l23 lab=vdd}
N 300 -100 300 -80 {lab=nor_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -50 0 0 {name=MNOR_P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 -50 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 260 -50 0 0 {name=l25 lab=nsel[1]}
T {series pmos 2x} 340 -150 0 0 0.2 0.2 {}
N 300 -20 300 0 {lab=sel_bb}
N 300 0 300 20 {lab=sel_bb}
N 300 0 440 0 {lab=sel_bb}
N 440 0 440 20 {lab=sel_bb}
N 440 0 480 0 {lab=sel_bb}
N 480 0 520 0 {lab=sel_bb}
C {devices/lab_pin.sym} 480 0 3 0 {name=l26 lab=sel_bb}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 50 0 0 {name=MNOR_N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 50 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 300 80 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 50 0 0 {name=MNOR_N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 50 0 0 {name=l29 lab=nsel[1]}
C {devices/lab_pin.sym} 440 50 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 440 80 0 1 {name=l31 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -50 0 0 {name=MSB_P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -80 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 580 -50 0 1 {name=l33 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 50 0 0 {name=MSB_N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 50 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 580 80 0 1 {name=l35 lab=vss}
N 540 -50 520 -50 {lab=sel_bb}
N 520 -50 520 50 {lab=sel_bb}
N 520 50 540 50 {lab=sel_bb}
N 580 -20 580 0 {lab=sel_b}
N 580 0 580 20 {lab=sel_b}
N 580 0 640 0 {lab=sel_b}
C {devices/lab_pin.sym} 640 0 0 1 {name=l36 lab=sel_b}
T {static logic, minimum size} 100 130 0 0 0.2 0.2 {}
N 800 -200 830 -200 {lab=inp}
N 830 -200 860 -200 {lab=inp}
N 800 -250 830 -250 {lab=inn}
N 830 -250 960 -250 {lab=inn}
N 960 -250 960 -200 {lab=inn}
N 960 -200 980 -200 {lab=inn}
C {devices/capa.sym} 830 -170 0 0 {name=cw_inp m=1 value=1f}
C {devices/lab_pin.sym} 830 -140 0 1 {name=l37 lab=vss}
C {devices/capa.sym} 830 -280 2 0 {name=cw_inn m=1 value=1f}
C {devices/lab_pin.sym} 830 -310 0 1 {name=l38 lab=vss}
T {10 um} 780 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -300 0 0 {name=RL_PA_N w=0.5e-6 l=4.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l39 lab=vdd}
C {sg13g2_pr/rppd.sym} 1020 -300 0 0 {name=RL_PA_P w=0.5e-6 l=4.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l40 lab=vdd}
T {2.4 kohm: 0.45 V swing} 860 -420 0 0 0.2 0.2 {}
N 900 -270 900 -230 {lab=pan}
N 1020 -270 1020 -230 {lab=pap}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -200 0 0 {name=MI_P l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -200 0 1 {name=l41 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MI_N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l42 lab=vss}
T {3u: about 6 fF
on each ring output} 820 -40 0 0 0.2 0.2 {}
N 900 -170 900 -150 {lab=t_pa}
N 1020 -170 1020 -150 {lab=t_pa}
N 900 -150 1020 -150 {lab=t_pa}
N 960 -150 960 -130 {lab=t_pa}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -100 0 0 {name=MT_PA l=0.26u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l43 lab=nbias}
C {devices/lab_pin.sym} 960 -100 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 960 -70 0 1 {name=l45 lab=vss}
T {4x MREF: 190 uA} 980 -80 0 0 0.2 0.2 {}
N 1020 -250 1080 -250 {lab=pap}
N 1140 -250 1140 -200 {lab=gcb}
N 1140 -200 1160 -200 {lab=gcb}
N 900 -260 1080 -260 {lab=pan}
N 1250 -260 1250 -200 {lab=gca}
N 1250 -200 1280 -200 {lab=gca}
C {devices/capa.sym} 1080 -290 2 0 {name=cw_pan m=1 value=1f}
C {devices/lab_pin.sym} 1080 -320 0 1 {name=l46 lab=vss}
C {devices/capa.sym} 1080 -220 0 0 {name=cw_pap m=1 value=1f}
C {devices/lab_pin.sym} 1080 -190 0 1 {name=l47 lab=vss}
T {10 um} 1090 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 -430 0 0 {name=RS_CB w=0.5e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 -460 0 1 {name=l48 lab=vdd}
T {500 ohm: clock high
0.2 V below vdd} 1280 -470 0 0 0.2 0.2 {}
N 1260 -400 1260 -380 {lab=ctop}
N 1200 -380 1320 -380 {lab=ctop}
N 1200 -380 1200 -360 {lab=ctop}
N 1320 -380 1320 -360 {lab=ctop}
C {sg13g2_pr/rppd.sym} 1200 -330 0 0 {name=RL_CB_N w=0.5e-6 l=2.26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1320 -330 0 0 {name=RL_CB_P w=0.5e-6 l=2.26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.3 kohm: 0.48 V clock swing} 1340 -360 0 0 0.2 0.2 {}
N 1200 -300 1200 -230 {lab=ckb}
N 1320 -300 1320 -230 {lab=ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -200 0 0 {name=MK_P l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 -200 0 1 {name=l49 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=MK_N l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l50 lab=vss}
T {20u: gain 2 at slow
with bcs resistors} 1360 -330 0 0 0.2 0.2 {}
N 1200 -170 1200 -150 {lab=t_cb}
N 1320 -170 1320 -150 {lab=t_cb}
N 1200 -150 1320 -150 {lab=t_cb}
N 1260 -150 1260 -130 {lab=t_cb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -100 0 0 {name=MT_CB l=0.26u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l51 lab=nbias}
C {devices/lab_pin.sym} 1260 -100 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1260 -70 0 1 {name=l53 lab=vss}
T {8x MREF: 380 uA
for six clock pairs} 1280 -80 0 0 0.2 0.2 {}
N 1200 -280 1240 -280 {lab=ckb}
C {devices/lab_pin.sym} 1240 -280 0 1 {name=l54 lab=ckb}
C {devices/capa.sym} 1240 -310 2 0 {name=cw_ckb m=1 value=6f}
C {devices/lab_pin.sym} 1240 -340 0 1 {name=l55 lab=vss}
N 1320 -280 1370 -280 {lab=ck}
N 1370 -280 1400 -280 {lab=ck}
C {devices/lab_pin.sym} 1400 -280 0 1 {name=l56 lab=ck}
C {devices/capa.sym} 1370 -310 2 0 {name=cw_ck m=1 value=6f}
C {devices/lab_pin.sym} 1370 -340 0 1 {name=l57 lab=vss}
T {60 um to six latches} 1380 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -250 0 0 {name=MRST_m0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l58 lab=rst}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l59 lab=vss}
N 1420 -220 1420 -170 {lab=rst_s}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -140 0 0 {name=MRSTEN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -140 0 0 {name=l200 lab=en}
C {devices/lab_pin.sym} 1420 -140 0 1 {name=l201 lab=vss}
C {devices/lab_pin.sym} 1420 -110 0 1 {name=l60 lab=vss}
T {MRSTEN 4u/0.13u: resets
only while biased, so rst
in standby draws no current} 1330 -25 0 0 0.2 0.2 {}
T {sinks more than the
tail, so m0 reads 0} 1320 -200 0 0 0.2 0.2 {}
N 1420 -280 1420 -320 {lab=m0}
N 1420 -320 1540 -320 {lab=m0}
N 1540 -320 1590 -320 {lab=m0}
N 1590 -320 1640 -320 {lab=m0}
N 1540 -290 1540 -320 {lab=m0}
N 1640 -290 1640 -320 {lab=m0}
C {sg13g2_pr/rppd.sym} 1590 -380 0 0 {name=RL_m0_P w=0.5e-6 l=4.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1590 -410 0 1 {name=l61 lab=vdd}
N 1590 -350 1590 -320 {lab=m0}
T {2.4 kohm: 0.35 to 0.4 V swing} 1610 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -260 0 0 {name=MA_m0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 -260 0 0 {name=l62 lab=q1}
C {devices/lab_pin.sym} 1540 -260 0 1 {name=l63 lab=vss}
N 1540 -230 1540 -200 {lab=sa_m0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -170 0 0 {name=SA_m0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=l64 lab=sel_a}
C {devices/lab_pin.sym} 1540 -170 0 1 {name=l65 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -260 0 0 {name=MB_m0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1600 -260 0 0 {name=l66 lab=q2}
C {devices/lab_pin.sym} 1640 -260 0 1 {name=l67 lab=vss}
N 1640 -230 1640 -200 {lab=sb_m0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -170 0 0 {name=SB_m0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1600 -170 0 0 {name=l68 lab=sel_b}
C {devices/lab_pin.sym} 1640 -170 0 1 {name=l69 lab=vss}
T {q1 term for N = 4, 5; q2 term for N = 5, 6
inputs 4u as in the latch, switches 6u: 1.5x} 1380 -560 0 0 0.2 0.2 {}
N 1760 -290 1760 -300 {lab=m0b}
N 1860 -290 1860 -300 {lab=m0b}
N 1980 -290 1980 -300 {lab=m0b}
N 1760 -300 1860 -300 {lab=m0b}
N 1860 -300 1920 -300 {lab=m0b}
N 1920 -300 1980 -300 {lab=m0b}
C {sg13g2_pr/rppd.sym} 1920 -380 0 0 {name=RL_m0_N w=0.5e-6 l=4.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1920 -410 0 1 {name=l70 lab=vdd}
N 1920 -350 1920 -300 {lab=m0b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -260 0 0 {name=MAB_m0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -260 0 0 {name=l71 lab=q1b}
C {devices/lab_pin.sym} 1760 -260 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -260 0 0 {name=SAB_m0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -260 0 0 {name=l73 lab=nsel[1]}
C {devices/lab_pin.sym} 1860 -260 0 1 {name=l74 lab=vss}
N 1760 -230 1760 -210 {lab=mid_m0}
N 1760 -210 1760 -200 {lab=mid_m0}
N 1860 -230 1860 -210 {lab=mid_m0}
N 1860 -210 1860 -200 {lab=mid_m0}
N 1760 -210 1860 -210 {lab=mid_m0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -170 0 0 {name=MBB_m0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -170 0 0 {name=l75 lab=q2b}
C {devices/lab_pin.sym} 1760 -170 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -170 0 0 {name=SBB_m0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l77 lab=sel_bb}
C {devices/lab_pin.sym} 1860 -170 0 1 {name=l78 lab=vss}
T {series side 8u, so it keeps tr_m0 up at slow;
each switch shorts a term that is not used} 1700 -520 0 0 0.2 0.2 {}
N 1540 -140 1540 -120 {lab=tr_m0}
N 1640 -140 1640 -120 {lab=tr_m0}
N 1760 -140 1760 -120 {lab=tr_m0}
N 1860 -140 1860 -120 {lab=tr_m0}
N 1540 -120 1700 -120 {lab=tr_m0}
N 1700 -120 1860 -120 {lab=tr_m0}
N 1700 -120 1700 -100 {lab=tr_m0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -70 0 0 {name=MC_m0 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 -70 0 0 {name=l79 lab=ckb}
C {devices/lab_pin.sym} 1700 -70 0 1 {name=l80 lab=vss}
T {tracks while ck is low} 1540 -40 0 0 0.2 0.2 {}
N 1640 -320 1940 -320 {lab=m0}
N 1940 -320 2100 -320 {lab=m0}
N 1940 -320 1940 -260 {lab=m0}
N 2100 -320 2100 -290 {lab=m0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 -260 0 0 {name=MH_m0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 -260 0 1 {name=l81 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -260 0 0 {name=MHB_m0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 -260 0 1 {name=l82 lab=vss}
N 1980 -300 2040 -300 {lab=m0b}
N 2040 -300 2040 -260 {lab=m0b}
N 2040 -260 2060 -260 {lab=m0b}
T {hold pair as in the latch} 1960 -200 0 0 0.2 0.2 {}
N 1980 -230 1980 -210 {lab=hd_m0}
N 2100 -230 2100 -210 {lab=hd_m0}
N 1980 -210 2020 -210 {lab=hd_m0}
N 2020 -210 2100 -210 {lab=hd_m0}
N 2020 -210 2020 -100 {lab=hd_m0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -70 0 0 {name=MCB_m0 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 -70 0 0 {name=l83 lab=ck}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l84 lab=vss}
N 1700 -40 1700 -20 {lab=t_m0}
N 2020 -40 2020 -20 {lab=t_m0}
N 1700 -20 1860 -20 {lab=t_m0}
N 1860 -20 2020 -20 {lab=t_m0}
N 1860 -20 1860 0 {lab=t_m0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 30 0 0 {name=MT_m0 l=0.26u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l85 lab=nbias}
C {devices/lab_pin.sym} 1860 30 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1860 60 0 1 {name=l87 lab=vss}
T {4x MREF: 180 uA} 1880 40 0 0 0.2 0.2 {}
N 2100 -320 2140 -320 {lab=m0}
N 2140 -320 2200 -320 {lab=m0}
C {devices/capa.sym} 2140 -350 2 0 {name=cw_m0 m=1 value=1f}
C {devices/lab_pin.sym} 2140 -380 0 1 {name=l88 lab=vss}
N 2040 -300 2130 -300 {lab=m0b}
N 2130 -300 2200 -300 {lab=m0b}
C {devices/capa.sym} 2130 -270 0 0 {name=cw_m0b m=1 value=1f}
C {devices/lab_pin.sym} 2130 -240 0 1 {name=l89 lab=vss}
T {10 um} 2150 -390 0 0 0.2 0.2 {}
C {cml_latch.sym} 2280 -280 0 0 {name=xs0}
C {devices/lab_pin.sym} 2200 -280 0 0 {name=l90 lab=ck}
C {devices/lab_pin.sym} 2200 -260 0 0 {name=l91 lab=ckb}
C {devices/lab_pin.sym} 2200 -240 0 0 {name=l92 lab=nbias}
C {devices/lab_pin.sym} 2280 -360 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2280 -200 0 1 {name=l94 lab=vss}
N 2360 -320 2420 -320 {lab=q0}
N 2420 -320 2450 -320 {lab=q0}
N 2450 -320 2480 -320 {lab=q0}
N 2360 -300 2400 -300 {lab=q0b}
N 2400 -300 2480 -300 {lab=q0b}
C {devices/capa.sym} 2450 -350 2 0 {name=cw_q0 m=1 value=2f}
C {devices/lab_pin.sym} 2450 -380 0 1 {name=l95 lab=vss}
T {20 um to FF1 and the converter} 2300 -430 0 0 0.2 0.2 {}
C {cml_latch.sym} 2560 -280 0 0 {name=xm1}
C {devices/lab_pin.sym} 2480 -280 0 0 {name=l96 lab=ckb}
C {devices/lab_pin.sym} 2480 -260 0 0 {name=l97 lab=ck}
C {devices/lab_pin.sym} 2480 -240 0 0 {name=l98 lab=nbias}
C {devices/lab_pin.sym} 2560 -360 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 2560 -200 0 1 {name=l100 lab=vss}
N 2640 -320 2700 -320 {lab=m1}
N 2700 -320 2760 -320 {lab=m1}
N 2640 -300 2680 -300 {lab=m1b}
N 2680 -300 2760 -300 {lab=m1b}
C {devices/capa.sym} 2700 -350 2 0 {name=cw_m1 m=1 value=1f}
C {devices/lab_pin.sym} 2700 -380 0 1 {name=l101 lab=vss}
C {devices/capa.sym} 2680 -270 0 0 {name=cw_m1b m=1 value=1f}
C {devices/lab_pin.sym} 2680 -240 0 1 {name=l102 lab=vss}
C {cml_latch.sym} 2840 -280 0 0 {name=xs1}
C {devices/lab_pin.sym} 2760 -280 0 0 {name=l103 lab=ck}
C {devices/lab_pin.sym} 2760 -260 0 0 {name=l104 lab=ckb}
C {devices/lab_pin.sym} 2760 -240 0 0 {name=l105 lab=nbias}
C {devices/lab_pin.sym} 2840 -360 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 2840 -200 0 1 {name=l107 lab=vss}
N 2920 -320 2960 -320 {lab=q1}
N 2960 -320 3000 -320 {lab=q1}
N 3000 -320 3040 -320 {lab=q1}
N 2960 -320 2960 -380 {lab=q1}
C {devices/lab_pin.sym} 2960 -380 0 0 {name=l108 lab=q1}
C {devices/capa.sym} 3000 -350 2 0 {name=cw_q1 m=1 value=3f}
C {devices/lab_pin.sym} 3000 -380 0 1 {name=l109 lab=vss}
N 2920 -300 2940 -300 {lab=q1b}
N 2940 -300 3040 -300 {lab=q1b}
N 2940 -300 2940 -170 {lab=q1b}
N 2940 -170 2980 -170 {lab=q1b}
C {devices/lab_pin.sym} 2940 -170 0 0 {name=l110 lab=q1b}
C {devices/capa.sym} 2980 -140 0 0 {name=cw_q1b m=1 value=3f}
C {devices/lab_pin.sym} 2980 -110 0 1 {name=l111 lab=vss}
T {30 um to FF2 and back to FF0} 2860 -430 0 0 0.2 0.2 {}
C {cml_latch.sym} 3120 -280 0 0 {name=xm2}
C {devices/lab_pin.sym} 3040 -280 0 0 {name=l112 lab=ckb}
C {devices/lab_pin.sym} 3040 -260 0 0 {name=l113 lab=ck}
C {devices/lab_pin.sym} 3040 -240 0 0 {name=l114 lab=nbias}
C {devices/lab_pin.sym} 3120 -360 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 3120 -200 0 1 {name=l116 lab=vss}
N 3200 -320 3260 -320 {lab=m2}
N 3260 -320 3320 -320 {lab=m2}
N 3200 -300 3240 -300 {lab=m2b}
N 3240 -300 3320 -300 {lab=m2b}
C {devices/capa.sym} 3260 -350 2 0 {name=cw_m2 m=1 value=1f}
C {devices/lab_pin.sym} 3260 -380 0 1 {name=l117 lab=vss}
C {devices/capa.sym} 3240 -270 0 0 {name=cw_m2b m=1 value=1f}
C {devices/lab_pin.sym} 3240 -240 0 1 {name=l118 lab=vss}
C {cml_latch.sym} 3400 -280 0 0 {name=xs2}
C {devices/lab_pin.sym} 3320 -280 0 0 {name=l119 lab=ck}
C {devices/lab_pin.sym} 3320 -260 0 0 {name=l120 lab=ckb}
C {devices/lab_pin.sym} 3320 -240 0 0 {name=l121 lab=nbias}
C {devices/lab_pin.sym} 3400 -360 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 3400 -200 0 1 {name=l123 lab=vss}
N 3480 -320 3510 -320 {lab=q2}
N 3510 -320 3560 -320 {lab=q2}
C {devices/lab_pin.sym} 3560 -320 0 1 {name=l124 lab=q2}
N 3480 -300 3510 -300 {lab=q2b}
N 3510 -300 3560 -300 {lab=q2b}
C {devices/lab_pin.sym} 3560 -300 0 1 {name=l125 lab=q2b}
C {devices/capa.sym} 3510 -350 2 0 {name=cw_q2 m=1 value=3f}
C {devices/lab_pin.sym} 3510 -380 0 1 {name=l126 lab=vss}
C {devices/capa.sym} 3510 -270 0 0 {name=cw_q2b m=1 value=3f}
C {devices/lab_pin.sym} 3510 -240 0 1 {name=l127 lab=vss}
T {30 um back to FF0} 3420 -430 0 0 0.2 0.2 {}
T {FF1 and FF2 latches: 10 um between master and slave} 2560 -470 0 0 0.2 0.2 {}
N 2420 -320 2420 200 {lab=q0}
N 2420 200 2460 200 {lab=q0}
N 2400 -300 2400 250 {lab=q0b}
N 2400 250 2460 250 {lab=q0b}
N 2460 250 2550 250 {lab=q0b}
N 2550 250 2550 200 {lab=q0b}
N 2550 200 2580 200 {lab=q0b}
C {devices/capa.sym} 2460 280 0 0 {name=cw_q0b m=1 value=2f}
C {devices/lab_pin.sym} 2460 310 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 100 0 0 {name=MOL_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2500 70 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 2500 100 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 100 0 0 {name=MOL_N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 70 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 2620 100 0 1 {name=l132 lab=vdd}
T {diode loads} 2640 120 0 0 0.2 0.2 {}
N 2500 130 2500 150 {lab=x1}
N 2500 150 2500 170 {lab=x1}
N 2460 100 2440 100 {lab=x1}
N 2440 100 2440 150 {lab=x1}
N 2440 150 2500 150 {lab=x1}
N 2620 130 2620 150 {lab=x2}
N 2620 150 2620 170 {lab=x2}
N 2580 100 2570 100 {lab=x2}
N 2570 100 2570 150 {lab=x2}
N 2570 150 2620 150 {lab=x2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 200 0 0 {name=MO_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2500 200 0 1 {name=l133 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=MO_N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 200 0 1 {name=l134 lab=vss}
T {runs at fin/N: small pair} 2640 210 0 0 0.2 0.2 {}
N 2500 230 2500 270 {lab=t_oc}
N 2620 230 2620 270 {lab=t_oc}
N 2500 270 2560 270 {lab=t_oc}
N 2560 270 2620 270 {lab=t_oc}
N 2560 270 2560 290 {lab=t_oc}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 320 0 0 {name=MT_OC l=0.26u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 320 0 0 {name=l135 lab=nbias}
C {devices/lab_pin.sym} 2560 320 0 1 {name=l136 lab=vss}
C {devices/lab_pin.sym} 2560 350 0 1 {name=l137 lab=vss}
T {1x MREF: 55 uA} 2580 330 0 0 0.2 0.2 {}
N 2440 100 2440 40 {lab=x1}
N 2440 40 2680 40 {lab=x1}
N 2680 40 2680 100 {lab=x1}
N 2680 100 2700 100 {lab=x1}
N 2570 100 2570 20 {lab=x2}
N 2570 20 2790 20 {lab=x2}
N 2790 20 2790 100 {lab=x2}
N 2790 100 2820 100 {lab=x2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 100 0 0 {name=MOM_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2740 70 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 2740 100 0 1 {name=l139 lab=vdd}
N 2740 130 2740 160 {lab=z1}
N 2740 160 2740 190 {lab=z1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 220 0 1 {name=MOM_N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2740 220 0 0 {name=l140 lab=vss}
C {devices/lab_pin.sym} 2740 250 0 0 {name=l141 lab=vss}
N 2780 220 2800 220 {lab=z1}
N 2800 220 2820 220 {lab=z1}
N 2800 220 2800 160 {lab=z1}
N 2800 160 2740 160 {lab=z1}
T {copy of x1 folded
to the pull-down} 2660 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 100 0 0 {name=MOU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2860 70 0 1 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 2860 100 0 1 {name=l143 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 220 0 0 {name=MOD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2860 220 0 1 {name=l144 lab=vss}
C {devices/lab_pin.sym} 2860 250 0 1 {name=l145 lab=vss}
T {1:1 pull-up and pull-down, rail to rail} 2760 -20 0 0 0.2 0.2 {}
N 2860 130 2860 160 {lab=xo}
N 2860 160 2860 190 {lab=xo}
N 2860 160 2980 160 {lab=xo}
N 2980 130 2980 160 {lab=xo}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 100 0 0 {name=MOX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2940 100 0 0 {name=l146 lab=en}
C {devices/lab_pin.sym} 2980 70 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 2980 100 0 1 {name=l148 lab=vdd}
T {holds div low when disabled} 2900 40 0 0 0.2 0.2 {}
N 2980 160 3020 160 {lab=xo}
N 3040 100 3020 100 {lab=xo}
N 3020 100 3020 160 {lab=xo}
N 3020 160 3020 220 {lab=xo}
N 3020 220 3040 220 {lab=xo}
C {sg13g2_pr/sg13_lv_pmos.sym} 3060 100 0 0 {name=MV1_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3080 70 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 3080 100 0 1 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 220 0 0 {name=MV1_N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3080 220 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 3080 250 0 1 {name=l152 lab=vss}
N 3080 130 3080 160 {lab=d1}
N 3080 160 3080 190 {lab=d1}
N 3080 160 3140 160 {lab=d1}
N 3160 100 3140 100 {lab=d1}
N 3140 100 3140 160 {lab=d1}
N 3140 160 3140 220 {lab=d1}
N 3140 220 3160 220 {lab=d1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 100 0 0 {name=MV2_P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3200 70 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 3200 100 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 220 0 0 {name=MV2_N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3200 220 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 3200 250 0 1 {name=l156 lab=vss}
N 3200 130 3200 160 {lab=d2}
N 3200 160 3200 190 {lab=d2}
N 3200 160 3260 160 {lab=d2}
N 3280 100 3260 100 {lab=d2}
N 3260 100 3260 160 {lab=d2}
N 3260 160 3260 220 {lab=d2}
N 3260 220 3280 220 {lab=d2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 100 0 0 {name=MV3_P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 70 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 3320 100 0 1 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 220 0 0 {name=MV3_N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 220 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 3320 250 0 1 {name=l160 lab=vss}
T {fan-out 2 chain; the last stage
drives the PFD flip-flop and 20 um} 3040 280 0 0 0.2 0.2 {}
N 3320 130 3320 160 {lab=div}
N 3320 160 3320 190 {lab=div}
N 3320 160 3380 160 {lab=div}
N 3380 160 3420 160 {lab=div}
C {devices/capa.sym} 3380 190 0 0 {name=cw_div m=1 value=2f}
C {devices/lab_pin.sym} 3380 220 0 1 {name=l161 lab=vss}
T {20 um to the PFD} 3390 220 0 0 0.2 0.2 {}
C {cml_buffer.sym} 1000 160 0 0 {name=xg1}
C {devices/lab_pin.sym} 1000 80 0 1 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 1000 240 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 920 180 0 0 {name=l204 lab=nbias}
C {cml_buffer.sym} 1240 160 0 0 {name=xg2}
C {devices/lab_pin.sym} 1240 80 0 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 1240 240 0 1 {name=l206 lab=vss}
C {devices/lab_pin.sym} 1160 180 0 0 {name=l207 lab=nbias}
T {two gain stages: the preamp gives only 1.3 at slow
with bcs resistors, and a ring edge of 1 ns or more
must reach the latches as a clock edge near 0.25 ns,
or a state passes master and slave in one crossing} 860 300 0 0 0.2 0.2 {}
