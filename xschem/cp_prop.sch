v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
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
T {enable inverter} -40 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 60 0 0 {name=MIE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 30 0 0 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 320 60 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 360 90 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 60 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 60 0 0 {name=MPU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 700 90 0 0 {name=l9 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 660 60 0 0 {name=l10 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 700 30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 60 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {pd to vdd when disabled} 640 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 60 0 0 {name=MNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l13 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1000 60 0 0 {name=l14 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1040 90 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 60 0 0 {name=l16 sig_type=std_logic lab=vss}
T {na and nb to vss when disabled} 980 110 0 0 0.15 0.15 {}
T {REFERENCE FROM VBN} -40 200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MR l=0.5u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l17 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} -20 320 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 350 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 320 0 0 {name=l20 sig_type=std_logic lab=vss}
T {6 units of 1u/0.5u at vbn, 25 uA each} -40 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 320 0 0 {name=MRC l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 290 0 0 {name=l21 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 320 320 0 0 {name=l22 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 360 350 0 0 {name=l23 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 360 320 0 0 {name=l24 sig_type=std_logic lab=vss}
T {cascode and enable, holds MR near vbn's own Vds} 300 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 320 0 0 {name=MPDS l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 700 350 0 0 {name=l25 sig_type=std_logic lab=pds}
C {devices/lab_pin.sym} 660 320 0 0 {name=l26 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 700 290 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 320 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {copy of the output switch drop} 640 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 320 0 0 {name=MPD l=1u w=52.5u ng=42 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 350 0 0 {name=l29 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1000 320 0 0 {name=l30 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1040 290 0 0 {name=l31 sig_type=std_logic lab=pds}
C {devices/lab_pin.sym} 1040 320 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {7 fingers per unit against 8 at the outputs: a 1 um finger carries 0.87 of the tail's current per um} 980 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 320 0 0 {name=MPCS l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l33 sig_type=std_logic lab=pcs}
C {devices/lab_pin.sym} 1340 320 0 0 {name=l34 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1380 290 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {copy of the output switch drop} 1320 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 320 0 0 {name=MPC l=1u w=60u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 350 0 0 {name=l37 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1680 320 0 0 {name=l38 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1720 290 0 0 {name=l39 sig_type=std_logic lab=pcs}
C {devices/lab_pin.sym} 1720 320 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {feeds the NMOS cascode diode} 1660 370 0 0 0.15 0.15 {}
T {NMOS CASCODE BIAS} -40 460 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 580 0 0 {name=RSB w=0.5u l=1.68u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 550 0 0 {name=l41 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 0 610 0 0 {name=l42 sig_type=std_logic lab=nb}
T {about 6/k kOhm: 0.15 V for MNR's drain at 25 uA a unit} -40 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 580 0 0 {name=MNRC l=0.5u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 550 0 0 {name=l43 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 320 580 0 0 {name=l44 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 360 610 0 0 {name=l45 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 360 580 0 0 {name=l46 sig_type=std_logic lab=vss}
T {wide cascode, low Vdsat} 300 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 580 0 0 {name=MNR l=1u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 550 0 0 {name=l47 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 660 580 0 0 {name=l48 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 700 610 0 0 {name=l49 sig_type=std_logic lab=nrs}
C {devices/lab_pin.sym} 700 580 0 0 {name=l50 sig_type=std_logic lab=vss}
T {L 1u for output resistance} 640 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 580 0 0 {name=MNRS l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 550 0 0 {name=l51 sig_type=std_logic lab=nrs}
C {devices/lab_pin.sym} 1000 580 0 0 {name=l52 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1040 610 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 580 0 0 {name=l54 sig_type=std_logic lab=vss}
T {copy of the output switch drop} 980 630 0 0 0.15 0.15 {}
T {SINK ON UP} -40 720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MNS l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 0 {name=l55 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} -20 840 0 0 {name=l56 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 20 870 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 840 0 0 {name=l58 sig_type=std_logic lab=vss}
T {source switch, small drop at the unit current} -40 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 840 0 0 {name=MND l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 810 0 0 {name=l59 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 320 840 0 0 {name=l60 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 360 870 0 0 {name=l61 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 360 840 0 0 {name=l62 sig_type=std_logic lab=vss}
T {half-size dummy cancels the switch's charge} 300 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 840 0 0 {name=MNO l=1u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 810 0 0 {name=l63 sig_type=std_logic lab=nom}
C {devices/lab_pin.sym} 660 840 0 0 {name=l64 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 700 870 0 0 {name=l65 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 700 840 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 840 0 0 {name=MNC l=0.5u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 810 0 0 {name=l67 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1000 840 0 0 {name=l68 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1040 870 0 0 {name=l69 sig_type=std_logic lab=nom}
C {devices/lab_pin.sym} 1040 840 0 0 {name=l70 sig_type=std_logic lab=vss}
T {cascode keeps the sink flat down to 0.3 V} 980 890 0 0 0.15 0.15 {}
T {SOURCE ON DN} -40 980 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MPS l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l71 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l72 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {source switch} -40 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1100 0 0 {name=MPM l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 1130 0 0 {name=l75 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l76 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 360 1070 0 0 {name=l77 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 360 1100 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {half-size dummy} 300 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1100 0 0 {name=MPO l=1u w=60u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 700 1130 0 0 {name=l79 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 660 1100 0 0 {name=l80 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 700 1070 0 0 {name=l81 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {L 1u, flat up to 0.65 of vdd} 640 1150 0 0 0.15 0.15 {}
T {ESTIMATED WIRE LOAD} -40 1240 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 1360 0 0 {name=cwout m=1 value=4f}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l83 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 0 1390 0 0 {name=l84 sig_type=std_logic lab=vss}
T {40 um over six slices} -40 1410 0 0 0.15 0.15 {}
C {devices/capa.sym} 340 1360 0 0 {name=cwpd m=1 value=8f}
C {devices/lab_pin.sym} 340 1330 0 0 {name=l85 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 340 1390 0 0 {name=l86 sig_type=std_logic lab=vss}
T {80 um over the PMOS gates} 300 1410 0 0 0.15 0.15 {}
C {devices/capa.sym} 680 1360 0 0 {name=cwna m=1 value=5f}
C {devices/lab_pin.sym} 680 1330 0 0 {name=l87 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 680 1390 0 0 {name=l88 sig_type=std_logic lab=vss}
T {50 um} 640 1410 0 0 0.15 0.15 {}
C {devices/capa.sym} 1020 1360 0 0 {name=cwnb m=1 value=5f}
C {devices/lab_pin.sym} 1020 1330 0 0 {name=l89 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1020 1390 0 0 {name=l90 sig_type=std_logic lab=vss}
T {50 um} 980 1410 0 0 0.15 0.15 {}
