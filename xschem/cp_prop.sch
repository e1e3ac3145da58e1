v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Drawn by tools/schematics/draw_pump.py; edit the script, not this file.} -400 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=up}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=upb}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=dn}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=dnb}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=en}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=out}
T {ENABLE} -40 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MIE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l1 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 60 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {enable inverter, static load only} -40 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MIE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 380 60 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 90 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 60 0 0 {name=l8 sig_type=std_logic lab=vss}
T {enable inverter} 360 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 60 0 0 {name=MPU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 90 0 0 {name=l9 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 780 60 0 0 {name=l10 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 60 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {pd to vdd when disabled} 760 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=MNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l14 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l16 sig_type=std_logic lab=vss}
T {na and nb to vss when disabled} 1160 110 0 0 0.2 0.2 {}
T {REFERENCE FROM VBN} -40 200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MR l=0.5u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l17 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} -20 320 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 350 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 320 0 0 {name=l20 sig_type=std_logic lab=vss}
T {8 x 1u/0.5u: a 1 um finger runs at 0.87 of the tail density, 21.9 uA} -40 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MRC l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 0 {name=l21 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 380 320 0 0 {name=l22 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 350 0 0 {name=l23 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 420 320 0 0 {name=l24 sig_type=std_logic lab=vss}
T {cascode and enable, holds MR near the tail's Vds} 360 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=MPD l=1u w=70u ng=56 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 350 0 0 {name=l25 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 780 320 0 0 {name=l26 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 820 290 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 320 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {7 fingers a unit, so every 1.25u/1u finger carries 3.125 uA} 760 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 320 0 0 {name=MPC l=1u w=80u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l29 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l30 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {200 uA into the NMOS bias, same fingers as MPO} 1160 370 0 0 0.2 0.2 {}
T {NMOS CASCODE BIAS} -40 460 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 580 0 0 {name=RSB w=0.5u l=1.16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 550 0 0 {name=l33 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 0 610 0 0 {name=l34 sig_type=std_logic lab=nb}
T {0.74 kOhm: 0.15 V of margin on MNR's drain at 200 uA} -40 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 580 0 0 {name=MNRC l=0.5u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 550 0 0 {name=l35 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 380 580 0 0 {name=l36 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 420 610 0 0 {name=l37 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 420 580 0 0 {name=l38 sig_type=std_logic lab=vss}
T {wide cascode, low Vdsat} 360 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 580 0 0 {name=MNR l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 550 0 0 {name=l39 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 780 580 0 0 {name=l40 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 820 610 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 580 0 0 {name=l42 sig_type=std_logic lab=vss}
T {L 1u for output resistance, 6.25 uA per um} 760 630 0 0 0.2 0.2 {}
T {SINK, STEERED BY UP} -40 720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MNO l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 0 {name=l43 sig_type=std_logic lab=nom}
C {devices/lab_pin.sym} -20 840 0 0 {name=l44 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 870 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 840 0 0 {name=l46 sig_type=std_logic lab=vss}
T {same as MNR} -40 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 840 0 0 {name=MNC l=0.5u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 810 0 0 {name=l47 sig_type=std_logic lab=nsw}
C {devices/lab_pin.sym} 380 840 0 0 {name=l48 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 420 870 0 0 {name=l49 sig_type=std_logic lab=nom}
C {devices/lab_pin.sym} 420 840 0 0 {name=l50 sig_type=std_logic lab=vss}
T {cascode keeps the sink flat down to 0.3 of vdd} 360 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 840 0 0 {name=MNSW l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 810 0 0 {name=l51 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 780 840 0 0 {name=l52 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 820 870 0 0 {name=l53 sig_type=std_logic lab=nsw}
C {devices/lab_pin.sym} 820 840 0 0 {name=l54 sig_type=std_logic lab=vss}
T {to out on up} 760 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 840 0 0 {name=MNSX l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l55 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 1180 840 0 0 {name=l56 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l57 sig_type=std_logic lab=nsw}
C {devices/lab_pin.sym} 1220 840 0 0 {name=l58 sig_type=std_logic lab=vss}
T {same as MNSW, equal gate area on up and upb} 1160 890 0 0 0.2 0.2 {}
T {SOURCE, STEERED BY DN} -40 980 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MPO l=1u w=80u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l59 sig_type=std_logic lab=psw}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l60 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {200 uA, L 1u keeps it flat up to 0.65 of vdd} -40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1100 0 0 {name=MPSW l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l63 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l64 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l65 sig_type=std_logic lab=psw}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {to out on dn} 360 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=MPSX l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l67 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l68 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l69 sig_type=std_logic lab=psw}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {same as MPSW} 760 1150 0 0 0.2 0.2 {}
T {DUMMY FOLLOWER} -40 1240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1360 0 0 {name=MFT l=1u w=10u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l71 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 1360 0 0 {name=l72 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1360 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {25 uA tail from pd, off with the pump} -40 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1360 0 0 {name=MFA l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1390 0 0 {name=l75 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 380 1360 0 0 {name=l76 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l77 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 1360 0 0 {name=l78 sig_type=std_logic lab=tail}
T {PMOS pair, bulk on source for headroom at the top of the window} 360 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1360 0 0 {name=MFB l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1390 0 0 {name=l79 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 780 1360 0 0 {name=l80 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l81 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 1360 0 0 {name=l82 sig_type=std_logic lab=tail}
T {same as MFA, unity-gain feedback} 760 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1360 0 0 {name=MFLA l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l83 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 1180 1360 0 0 {name=l84 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 1220 1390 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1360 0 0 {name=l86 sig_type=std_logic lab=vss}
T {mirror load, L 1u} 1160 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1360 0 0 {name=MFLB l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1330 0 0 {name=l87 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 1580 1360 0 0 {name=l88 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 1620 1390 0 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1360 0 0 {name=l90 sig_type=std_logic lab=vss}
T {same as MFLA} 1560 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1360 0 0 {name=CD model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1330 0 0 {name=l91 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 2000 1390 0 0 {name=l92 sig_type=std_logic lab=vss}
T {holds the dummy node while one path alone is steered to out} 1960 1410 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOAD} -40 1500 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 1620 0 0 {name=cwout m=1 value=5f}
C {devices/lab_pin.sym} 0 1590 0 0 {name=l93 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 0 1650 0 0 {name=l94 sig_type=std_logic lab=vss}
T {50 um over eight slices} -40 1670 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1620 0 0 {name=cwpd m=1 value=10f}
C {devices/lab_pin.sym} 400 1590 0 0 {name=l95 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 400 1650 0 0 {name=l96 sig_type=std_logic lab=vss}
T {100 um over 192 PMOS fingers} 360 1670 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1620 0 0 {name=cwna m=1 value=6f}
C {devices/lab_pin.sym} 800 1590 0 0 {name=l97 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 800 1650 0 0 {name=l98 sig_type=std_logic lab=vss}
T {60 um over eight slices} 760 1670 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1620 0 0 {name=cwnb m=1 value=6f}
C {devices/lab_pin.sym} 1200 1590 0 0 {name=l99 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1200 1650 0 0 {name=l100 sig_type=std_logic lab=vss}
T {60 um over eight slices} 1160 1670 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1620 0 0 {name=cwenb m=1 value=1f}
C {devices/lab_pin.sym} 1600 1590 0 0 {name=l101 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1600 1650 0 0 {name=l102 sig_type=std_logic lab=vss}
T {10 um} 1560 1670 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1620 0 0 {name=cwrs m=1 value=2f}
C {devices/lab_pin.sym} 2000 1590 0 0 {name=l103 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 2000 1650 0 0 {name=l104 sig_type=std_logic lab=vss}
T {20 um} 1960 1670 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1820 0 0 {name=cwnmid m=1 value=2f}
C {devices/lab_pin.sym} 0 1790 0 0 {name=l105 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 0 1850 0 0 {name=l106 sig_type=std_logic lab=vss}
T {20 um} -40 1870 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1820 0 0 {name=cwnom m=1 value=2f}
C {devices/lab_pin.sym} 400 1790 0 0 {name=l107 sig_type=std_logic lab=nom}
C {devices/lab_pin.sym} 400 1850 0 0 {name=l108 sig_type=std_logic lab=vss}
T {20 um} 360 1870 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1820 0 0 {name=cwnsw m=1 value=4f}
C {devices/lab_pin.sym} 800 1790 0 0 {name=l109 sig_type=std_logic lab=nsw}
C {devices/lab_pin.sym} 800 1850 0 0 {name=l110 sig_type=std_logic lab=vss}
T {40 um over eight slices} 760 1870 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1820 0 0 {name=cwpsw m=1 value=4f}
C {devices/lab_pin.sym} 1200 1790 0 0 {name=l111 sig_type=std_logic lab=psw}
C {devices/lab_pin.sym} 1200 1850 0 0 {name=l112 sig_type=std_logic lab=vss}
T {40 um over eight slices} 1160 1870 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1820 0 0 {name=cwdummy m=1 value=6f}
C {devices/lab_pin.sym} 1600 1790 0 0 {name=l113 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 1600 1850 0 0 {name=l114 sig_type=std_logic lab=vss}
T {60 um to CD} 1560 1870 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1820 0 0 {name=cwtail m=1 value=0.5f}
C {devices/lab_pin.sym} 2000 1790 0 0 {name=l115 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2000 1850 0 0 {name=l116 sig_type=std_logic lab=vss}
T {5 um} 1960 1870 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2020 0 0 {name=cwfold m=1 value=1f}
C {devices/lab_pin.sym} 0 1990 0 0 {name=l117 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 0 2050 0 0 {name=l118 sig_type=std_logic lab=vss}
T {10 um} -40 2070 0 0 0.2 0.2 {}
