v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Drawn by tools/schematics/draw_cml.py; edit the script, not this file.} -300 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -360 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -300 -340 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -300 -320 0 0 {name=p5 lab=en}
C {devices/opin.sym} -300 -300 0 0 {name=p6 lab=clk_out}
T {POWER ENABLE} -40 -290 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPE_P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=pe_n}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {series pmos, 2x} 50 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -70 0 0 {name=MPE_P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l5 sig_type=std_logic lab=pe_n}
C {devices/lab_pin.sym} -20 -70 0 0 {name=l6 sig_type=std_logic lab=en_q}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l7 sig_type=std_logic lab=penb}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {series pmos, 2x} 50 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MPE_N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=penb}
C {devices/lab_pin.sym} -20 60 0 0 {name=l10 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 90 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 60 0 1 {name=l12 sig_type=std_logic lab=vss}
T {bias stays on until en_q falls} 50 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 190 0 0 {name=MPE_N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 160 0 1 {name=l13 sig_type=std_logic lab=penb}
C {devices/lab_pin.sym} -20 190 0 0 {name=l14 sig_type=std_logic lab=en_q}
C {devices/lab_pin.sym} 20 220 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 190 0 1 {name=l16 sig_type=std_logic lab=vss}
T {static, small} 50 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=IPE_P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 320 0 0 {name=l18 sig_type=std_logic lab=penb}
C {devices/lab_pin.sym} 20 350 0 1 {name=l19 sig_type=std_logic lab=pen}
C {devices/lab_pin.sym} 20 320 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {static, small} 50 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=IPE_N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l21 sig_type=std_logic lab=pen}
C {devices/lab_pin.sym} -20 450 0 0 {name=l22 sig_type=std_logic lab=penb}
C {devices/lab_pin.sym} 20 480 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 450 0 1 {name=l24 sig_type=std_logic lab=vss}
T {static, small} 50 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=MSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 580 0 0 {name=l26 sig_type=std_logic lab=penb}
C {devices/lab_pin.sym} 20 610 0 1 {name=l27 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 20 580 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {bias switch, 50 mV drop at 25 uA} 50 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 710 0 0 {name=RBIAS w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 680 0 1 {name=l29 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 0 740 0 1 {name=l30 sig_type=std_logic lab=nbias}
T {23.8 kohm: 25 uA reference} 50 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MREF l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l31 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 840 0 0 {name=l32 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 870 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 840 0 1 {name=l34 sig_type=std_logic lab=vss}
T {1u/0.26u, tail copies it 6x} 50 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 970 0 0 {name=MOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 940 0 1 {name=l35 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 970 0 0 {name=l36 sig_type=std_logic lab=penb}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 970 0 1 {name=l38 sig_type=std_logic lab=vss}
T {grounds nbias when off} 50 930 0 0 0.2 0.2 {}
T {INPUT STAGE} 380 -290 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -200 0 0 {name=MT_PA l=0.26u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -230 0 1 {name=l39 sig_type=std_logic lab=t_pa}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l40 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 440 -170 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 -200 0 1 {name=l42 sig_type=std_logic lab=vss}
T {6x MREF: 150 uA} 470 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -70 0 0 {name=MI_P l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -100 0 1 {name=l43 sig_type=std_logic lab=pan}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l44 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 440 -40 0 1 {name=l45 sig_type=std_logic lab=t_pa}
C {devices/lab_pin.sym} 440 -70 0 1 {name=l46 sig_type=std_logic lab=vss}
T {4u: about 7 fF on each ring output} 470 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 60 0 0 {name=MI_N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 30 0 1 {name=l47 sig_type=std_logic lab=pap}
C {devices/lab_pin.sym} 400 60 0 0 {name=l48 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 440 90 0 1 {name=l49 sig_type=std_logic lab=t_pa}
C {devices/lab_pin.sym} 440 60 0 1 {name=l50 sig_type=std_logic lab=vss}
T {matches MI_P} 470 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 190 0 0 {name=RL_PA_P w=0.5e-6 l=4.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 160 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 220 0 1 {name=l52 sig_type=std_logic lab=pap}
T {2.6 kohm: gain 3 ahead of the mirrors} 470 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 320 0 0 {name=RL_PA_N w=0.5e-6 l=4.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 290 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 350 0 1 {name=l54 sig_type=std_logic lab=pan}
T {matches RL_PA_P} 470 280 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 450 0 0 {name=cw_pap m=1 value=0.5f}
C {devices/lab_pin.sym} 420 420 0 1 {name=l55 sig_type=std_logic lab=pap}
C {devices/lab_pin.sym} 420 480 0 1 {name=l56 sig_type=std_logic lab=vss}
T {5 um} 470 410 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 580 0 0 {name=cw_pan m=1 value=0.5f}
C {devices/lab_pin.sym} 420 550 0 1 {name=l57 sig_type=std_logic lab=pan}
C {devices/lab_pin.sym} 420 610 0 1 {name=l58 sig_type=std_logic lab=vss}
T {5 um} 470 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 710 0 0 {name=MT l=0.26u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 680 0 1 {name=l59 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 400 710 0 0 {name=l60 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 440 740 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 710 0 1 {name=l62 sig_type=std_logic lab=vss}
T {6x MREF: 150 uA} 470 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 840 0 0 {name=MJ_P l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 810 0 1 {name=l63 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 400 840 0 0 {name=l64 sig_type=std_logic lab=pap}
C {devices/lab_pin.sym} 440 870 0 1 {name=l65 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 440 840 0 1 {name=l66 sig_type=std_logic lab=vss}
T {full steer on the 0.4 V preamp swing} 470 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 970 0 0 {name=MJ_N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 940 0 1 {name=l67 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 400 970 0 0 {name=l68 sig_type=std_logic lab=pan}
C {devices/lab_pin.sym} 440 1000 0 1 {name=l69 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 440 970 0 1 {name=l70 sig_type=std_logic lab=vss}
T {matches MJ_P} 470 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1100 0 0 {name=ML_P l=0.26u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1070 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l72 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 440 1130 0 1 {name=l73 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 440 1100 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {diode load, halves matched} 470 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1230 0 0 {name=ML_N l=0.26u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1200 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l76 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 440 1260 0 1 {name=l77 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 440 1230 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {matches ML_P} 470 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -200 0 0 {name=MPM_A l=0.26u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -230 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l80 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 860 -170 0 1 {name=l81 sig_type=std_logic lab=za}
C {devices/lab_pin.sym} 860 -200 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {1:1 copy of the x1 current} 890 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -70 0 0 {name=MNM_A l=0.26u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -100 0 1 {name=l83 sig_type=std_logic lab=za}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l84 sig_type=std_logic lab=za}
C {devices/lab_pin.sym} 860 -40 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 -70 0 1 {name=l86 sig_type=std_logic lab=vss}
T {diode of the pull-down mirror} 890 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 60 0 0 {name=MPM_B l=0.26u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 30 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 60 0 0 {name=l88 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 860 90 0 1 {name=l89 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 860 60 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {matches MPM_A} 890 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 190 0 0 {name=MNM_B l=0.26u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 160 0 1 {name=l91 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 820 190 0 0 {name=l92 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 860 220 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 190 0 1 {name=l94 sig_type=std_logic lab=vss}
T {matches MNM_A} 890 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 320 0 0 {name=MPU_A l=0.26u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 290 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 320 0 0 {name=l96 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 860 350 0 1 {name=l97 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 860 320 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {1:1 pull-up, one mirror delay} 890 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 450 0 0 {name=MND_A l=0.26u w=3.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 420 0 1 {name=l99 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 820 450 0 0 {name=l100 sig_type=std_logic lab=za}
C {devices/lab_pin.sym} 860 480 0 1 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 450 0 1 {name=l102 sig_type=std_logic lab=vss}
T {1.13:1 pull-down evens out its extra mirror} 890 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 580 0 0 {name=MPU_B l=0.26u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 550 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 580 0 0 {name=l104 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 860 610 0 1 {name=l105 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 860 580 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {matches MPU_A} 890 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 710 0 0 {name=MND_B l=0.26u w=3.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 680 0 1 {name=l107 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 820 710 0 0 {name=l108 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 860 740 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 710 0 1 {name=l110 sig_type=std_logic lab=vss}
T {matches MND_A} 890 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 840 0 0 {name=MOA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 810 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 840 0 0 {name=l112 sig_type=std_logic lab=pen}
C {devices/lab_pin.sym} 860 870 0 1 {name=l113 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 860 840 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {parks oa high when off} 890 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 970 0 0 {name=MOB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 940 0 1 {name=l115 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 820 970 0 0 {name=l116 sig_type=std_logic lab=penb}
C {devices/lab_pin.sym} 860 1000 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 970 0 1 {name=l118 sig_type=std_logic lab=vss}
T {parks ob low when off} 890 930 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1100 0 0 {name=cw_x1 m=1 value=0.5f}
C {devices/lab_pin.sym} 840 1070 0 1 {name=l119 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 840 1130 0 1 {name=l120 sig_type=std_logic lab=vss}
T {5 um} 890 1060 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1230 0 0 {name=cw_x2 m=1 value=0.5f}
C {devices/lab_pin.sym} 840 1200 0 1 {name=l121 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 840 1260 0 1 {name=l122 sig_type=std_logic lab=vss}
T {5 um} 890 1190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 -200 0 0 {name=cw_za m=1 value=0.5f}
C {devices/lab_pin.sym} 1260 -230 0 1 {name=l123 sig_type=std_logic lab=za}
C {devices/lab_pin.sym} 1260 -170 0 1 {name=l124 sig_type=std_logic lab=vss}
T {5 um} 1310 -240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 -70 0 0 {name=cw_zb m=1 value=0.5f}
C {devices/lab_pin.sym} 1260 -100 0 1 {name=l125 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 1260 -40 0 1 {name=l126 sig_type=std_logic lab=vss}
T {5 um} 1310 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 60 0 0 {name=cw_oa m=1 value=0.5f}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l127 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1260 90 0 1 {name=l128 sig_type=std_logic lab=vss}
T {5 um} 1310 20 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 190 0 0 {name=cw_ob m=1 value=0.5f}
C {devices/lab_pin.sym} 1260 160 0 1 {name=l129 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1260 220 0 1 {name=l130 sig_type=std_logic lab=vss}
T {5 um} 1310 150 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 320 0 0 {name=cw_inp m=1 value=1f}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l131 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1260 350 0 1 {name=l132 sig_type=std_logic lab=vss}
T {10 um} 1310 280 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 450 0 0 {name=cw_inn m=1 value=1f}
C {devices/lab_pin.sym} 1260 420 0 1 {name=l133 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1260 480 0 1 {name=l134 sig_type=std_logic lab=vss}
T {10 um} 1310 410 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 580 0 0 {name=cw_nbias m=1 value=1f}
C {devices/lab_pin.sym} 1260 550 0 1 {name=l135 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1260 610 0 1 {name=l136 sig_type=std_logic lab=vss}
T {10 um} 1310 540 0 0 0.2 0.2 {}
T {RAIL TO RAIL} 1640 -290 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -200 0 0 {name=IA1_P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -230 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 -200 0 0 {name=l138 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1700 -170 0 1 {name=l139 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1700 -200 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {2:1, threshold near mid supply} 1730 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -70 0 0 {name=IA1_N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -100 0 1 {name=l141 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1660 -70 0 0 {name=l142 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1700 -40 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 -70 0 1 {name=l144 sig_type=std_logic lab=vss}
T {2:1} 1730 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 60 0 0 {name=IB1_P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 60 0 0 {name=l146 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1700 90 0 1 {name=l147 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1700 60 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {matches IA1} 1730 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 190 0 0 {name=IB1_N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 160 0 1 {name=l149 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1660 190 0 0 {name=l150 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l152 sig_type=std_logic lab=vss}
T {matches IA1} 1730 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 320 0 0 {name=XA_P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 290 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 320 0 0 {name=l154 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1700 350 0 1 {name=l155 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1700 320 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {as strong as IA1, so a1 and b1 meet halfway} 1730 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 450 0 0 {name=XA_N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 420 0 1 {name=l157 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1660 450 0 0 {name=l158 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1700 480 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l160 sig_type=std_logic lab=vss}
T {as strong as IA1} 1730 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 580 0 0 {name=XB_P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 550 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 580 0 0 {name=l162 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1700 610 0 1 {name=l163 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1700 580 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {matches XA} 1730 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 710 0 0 {name=XB_N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 680 0 1 {name=l165 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1660 710 0 0 {name=l166 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1700 740 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 710 0 1 {name=l168 sig_type=std_logic lab=vss}
T {matches XA} 1730 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 840 0 0 {name=IA2_P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 810 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 840 0 0 {name=l170 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1700 870 0 1 {name=l171 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1700 840 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {drives two flip-flop clocks} 1730 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 970 0 0 {name=IA2_N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 940 0 1 {name=l173 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1660 970 0 0 {name=l174 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1700 1000 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 970 0 1 {name=l176 sig_type=std_logic lab=vss}
T {2:1} 1730 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1100 0 0 {name=IB2_P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1070 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 1100 0 0 {name=l178 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1700 1130 0 1 {name=l179 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1700 1100 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {drives the nand, fan-out 4} 1730 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1230 0 0 {name=IB2_N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1200 0 1 {name=l181 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1660 1230 0 0 {name=l182 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1700 1260 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 1230 0 1 {name=l184 sig_type=std_logic lab=vss}
T {2:1} 1730 1190 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 -200 0 0 {name=cw_a1 m=1 value=0.5f}
C {devices/lab_pin.sym} 2100 -230 0 1 {name=l185 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 2100 -170 0 1 {name=l186 sig_type=std_logic lab=vss}
T {5 um} 2150 -240 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 -70 0 0 {name=cw_b1 m=1 value=0.5f}
C {devices/lab_pin.sym} 2100 -100 0 1 {name=l187 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2100 -40 0 1 {name=l188 sig_type=std_logic lab=vss}
T {5 um} 2150 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 60 0 0 {name=cw_a2 m=1 value=1f}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l189 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 2100 90 0 1 {name=l190 sig_type=std_logic lab=vss}
T {10 um to the flip-flops} 2150 20 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 190 0 0 {name=cw_b2 m=1 value=0.5f}
C {devices/lab_pin.sym} 2100 160 0 1 {name=l191 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2100 220 0 1 {name=l192 sig_type=std_logic lab=vss}
T {5 um} 2150 150 0 0 0.2 0.2 {}
T {GLITCH-FREE ENABLE} 2480 -290 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2580 -200 0 0 {name=XS1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2490 -220 0 0 {name=l193 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 2490 -200 0 0 {name=l194 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2490 -180 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2670 -220 0 1 {name=l196 sig_type=std_logic lab=en_s}
C {devices/lab_pin.sym} 2670 -200 0 1 {name=l197 sig_type=std_logic lab=en_s_n}
T {samples en when clk_out falls} 2680 -230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2580 -70 0 0 {name=XS2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2490 -90 0 0 {name=l198 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 2490 -70 0 0 {name=l199 sig_type=std_logic lab=en_s}
C {devices/lab_pin.sym} 2490 -50 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2670 -90 0 1 {name=l201 sig_type=std_logic lab=en_q}
C {devices/lab_pin.sym} 2670 -70 0 1 {name=l202 sig_type=std_logic lab=en_q_n}
T {second stage against metastability} 2680 -100 0 0 0.2 0.2 {}
C {devices/capa.sym} 2520 60 0 0 {name=cw_en_q m=1 value=1f}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l203 sig_type=std_logic lab=en_q}
C {devices/lab_pin.sym} 2520 90 0 1 {name=l204 sig_type=std_logic lab=vss}
T {10 um} 2570 20 0 0 0.2 0.2 {}
T {OUTPUT DRIVER} 2900 -290 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -200 0 0 {name=MG_PA l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 -230 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 -200 0 0 {name=l206 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2960 -170 0 1 {name=l207 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 2960 -200 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {5u: nand rise equals its fall} 2990 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -70 0 0 {name=MG_PB l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 -100 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 -70 0 0 {name=l210 sig_type=std_logic lab=en_q}
C {devices/lab_pin.sym} 2960 -40 0 1 {name=l211 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 2960 -70 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {matches MG_PA} 2990 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 60 0 0 {name=MG_NA l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 30 0 1 {name=l213 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 2920 60 0 0 {name=l214 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2960 90 0 1 {name=l215 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 2960 60 0 1 {name=l216 sig_type=std_logic lab=vss}
T {clock on the output side} 2990 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 190 0 0 {name=MG_NB l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 160 0 1 {name=l217 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 2920 190 0 0 {name=l218 sig_type=std_logic lab=en_q}
C {devices/lab_pin.sym} 2960 220 0 1 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2960 190 0 1 {name=l220 sig_type=std_logic lab=vss}
T {series pair, 4u each} 2990 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 320 0 0 {name=IDRV_P l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 290 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 320 0 0 {name=l222 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 2960 350 0 1 {name=l223 sig_type=std_logic lab=clk_out}
C {devices/lab_pin.sym} 2960 320 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {18u: 200 fF in 40 ps, rise equals fall} 2990 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 450 0 0 {name=IDRV_N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 420 0 1 {name=l225 sig_type=std_logic lab=clk_out}
C {devices/lab_pin.sym} 2920 450 0 0 {name=l226 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 2960 480 0 1 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2960 450 0 1 {name=l228 sig_type=std_logic lab=vss}
T {8u: 200 fF in 40 ps} 2990 410 0 0 0.2 0.2 {}
C {devices/capa.sym} 2940 580 0 0 {name=cw_g m=1 value=1f}
C {devices/lab_pin.sym} 2940 550 0 1 {name=l229 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 2940 610 0 1 {name=l230 sig_type=std_logic lab=vss}
T {10 um} 2990 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 2940 710 0 0 {name=cw_out m=1 value=3f}
C {devices/lab_pin.sym} 2940 680 0 1 {name=l231 sig_type=std_logic lab=clk_out}
C {devices/lab_pin.sym} 2940 740 0 1 {name=l232 sig_type=std_logic lab=vss}
T {30 um to the pin} 2990 670 0 0 0.2 0.2 {}
