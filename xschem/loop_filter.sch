v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {CONTROL DECODE} 0 -160 0 0 0.4 0.4 {}
T {PRESET LADDER} 1100 -160 0 0 0.4 0.4 {}
T {HOLD SWITCH AND C1} 2200 200 0 0 0.4 0.4 {}
T {HOLD BUFFER BIAS} 2050 620 0 0 0.4 0.4 {}
T {HOLD BUFFER} 2700 1020 0 0 0.4 0.4 {}
T {C2 ON VBP} 3600 200 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -100 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -70 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 2100 300 0 0 {name=p3 lab=vctrl}
C {devices/iopin.sym} 3600 400 0 1 {name=p4 lab=vbp}
C {devices/ipin.sym} 0 0 0 0 {name=p5 lab=hold}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=preset}
C {devices/ipin.sym} 0 500 0 0 {name=p7 lab=psel[1]}
C {devices/ipin.sym} 0 620 0 0 {name=p8 lab=psel[0]}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 0 0 0 {name=xholdinv VDD=vdd VSS=vss prefix=sg13g2_ }
N 0 0 160 0 {}
N 240 0 320 0 {}
C {devices/lab_pin.sym} 320 0 0 1 {name=l1 lab=holdb}
C {devices/capa.sym} 320 30 0 0 {name=cwholdb m=1 value=6f}
C {devices/lab_pin.sym} 320 60 0 1 {name=l2 lab=vss}
T {static switch drive} 160 -50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 200 0 0 {name=xpreinv VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 200 320 0 0 {name=xladdly VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_2.sym} 360 320 0 0 {name=xladinv VDD=vdd VSS=vss prefix=sg13g2_ }
N 0 200 100 200 {}
N 100 200 160 200 {}
N 100 200 100 320 {}
N 100 320 160 320 {}
N 240 200 320 200 {}
C {devices/lab_pin.sym} 320 200 0 1 {name=l3 lab=presetb}
C {devices/capa.sym} 320 230 0 0 {name=cwpresetb m=1 value=2f}
C {devices/lab_pin.sym} 320 260 0 1 {name=l4 lab=vss}
N 240 320 280 320 {}
N 280 320 320 320 {}
N 280 320 280 350 {}
C {devices/capa.sym} 280 380 0 0 {name=cwladder_on m=1 value=3f}
C {devices/lab_pin.sym} 280 410 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 280 320 0 0 {name=l6 lab=ladder_on}
N 400 320 440 320 {}
C {devices/lab_pin.sym} 440 320 0 1 {name=l7 lab=ladder_onb}
C {devices/capa.sym} 440 350 0 0 {name=cwladder_onb m=1 value=3f}
C {devices/lab_pin.sym} 440 380 0 1 {name=l8 lab=vss}
T {the ladder turns off after the taps open} 160 430 0 0 0.2 0.2 {}
T {drives MLT} 330 280 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 500 0 0 {name=xsel1inv VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 620 0 0 {name=xsel0inv VDD=vdd VSS=vss prefix=sg13g2_ }
N 0 500 160 500 {}
N 0 620 160 620 {}
N 240 500 300 500 {}
N 240 620 300 620 {}
C {devices/lab_pin.sym} 300 500 0 1 {name=l9 lab=psel1b}
C {devices/lab_pin.sym} 300 620 0 1 {name=l10 lab=psel0b}
C {devices/capa.sym} 300 530 0 0 {name=cwpsel1b m=1 value=0.5f}
C {devices/capa.sym} 300 650 0 0 {name=cwpsel0b m=1 value=0.5f}
C {devices/lab_pin.sym} 300 560 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 300 680 0 1 {name=l12 lab=vss}
T {static} 160 540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 560 500 0 0 {name=xselmid VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 560 660 0 0 {name=xsello VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 560 820 0 0 {name=xselhi VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 500 460 0 0 {name=l13 lab=presetb}
C {devices/lab_pin.sym} 500 500 0 0 {name=l14 lab=psel[1]}
C {devices/lab_pin.sym} 500 540 0 0 {name=l15 lab=psel[0]}
C {devices/lab_pin.sym} 500 620 0 0 {name=l16 lab=presetb}
C {devices/lab_pin.sym} 500 660 0 0 {name=l17 lab=psel[1]}
C {devices/lab_pin.sym} 500 700 0 0 {name=l18 lab=psel0b}
C {devices/lab_pin.sym} 500 780 0 0 {name=l19 lab=presetb}
C {devices/lab_pin.sym} 500 820 0 0 {name=l20 lab=psel1b}
C {devices/lab_pin.sym} 500 860 0 0 {name=l21 lab=psel[0]}
N 620 500 700 500 {}
N 620 660 700 660 {}
N 620 820 700 820 {}
C {devices/lab_pin.sym} 700 500 0 1 {name=l22 lab=selmid}
C {devices/lab_pin.sym} 700 660 0 1 {name=l23 lab=sello}
C {devices/lab_pin.sym} 700 820 0 1 {name=l24 lab=selhi}
C {devices/capa.sym} 700 530 0 0 {name=cwselmid m=1 value=1.5f}
C {devices/capa.sym} 700 690 0 0 {name=cwsello m=1 value=1.5f}
C {devices/capa.sym} 700 850 0 0 {name=cwselhi m=1 value=1.5f}
C {devices/lab_pin.sym} 700 560 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 700 720 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 700 880 0 1 {name=l27 lab=vss}
T {psel 00: mid-window} 760 485 0 0 0.2 0.2 {}
T {psel 01: V_lo} 760 645 0 0 0.2 0.2 {}
T {psel 10: V_hi, 11 selects no tap} 760 805 0 0 0.2 0.2 {}
C {filter_ladder_unit.sym} 1200 760 0 0 {name=xl40}
C {filter_ladder_unit.sym} 1200 680 0 0 {name=xl41}
C {filter_ladder_unit.sym} 1200 600 0 0 {name=xl42}
C {filter_ladder_unit.sym} 1200 520 0 0 {name=xl43}
C {filter_ladder_unit.sym} 1200 440 0 0 {name=xl44}
C {filter_ladder_unit.sym} 1200 360 0 0 {name=xl45}
C {filter_ladder_unit.sym} 1200 280 0 0 {name=xl46}
C {filter_ladder_unit.sym} 1200 200 0 0 {name=xl47}
C {filter_ladder_unit.sym} 1200 120 0 0 {name=xl48}
C {filter_ladder_unit.sym} 1200 40 0 0 {name=xl49}
N 1200 60 1200 100 {}
N 1220 40 1220 120 {}
N 1200 140 1200 180 {}
N 1220 120 1220 200 {}
N 1200 220 1200 260 {}
N 1220 200 1220 280 {}
N 1200 300 1200 340 {}
N 1220 280 1220 360 {}
N 1200 380 1200 420 {}
N 1220 360 1220 440 {}
N 1200 460 1200 500 {}
N 1220 440 1220 520 {}
N 1200 540 1200 580 {}
N 1220 520 1220 600 {}
N 1200 620 1200 660 {}
N 1220 600 1220 680 {}
N 1200 700 1200 740 {}
N 1220 680 1220 760 {}
N 1220 760 1220 840 {}
C {devices/lab_pin.sym} 1220 840 0 1 {name=lv1200 lab=vss}
C {filter_ladder_unit.sym} 1300 40 2 0 {name=xl30}
C {filter_ladder_unit.sym} 1300 120 2 0 {name=xl31}
C {filter_ladder_unit.sym} 1300 200 2 0 {name=xl32}
C {filter_ladder_unit.sym} 1300 280 2 0 {name=xl33}
C {filter_ladder_unit.sym} 1300 360 2 0 {name=xl34}
C {filter_ladder_unit.sym} 1300 440 2 0 {name=xl35}
C {filter_ladder_unit.sym} 1300 520 2 0 {name=xl36}
C {filter_ladder_unit.sym} 1300 600 2 0 {name=xl37}
C {filter_ladder_unit.sym} 1300 680 2 0 {name=xl38}
C {filter_ladder_unit.sym} 1300 760 2 0 {name=xl39}
N 1300 60 1300 100 {}
N 1280 40 1280 120 {}
N 1300 140 1300 180 {}
N 1280 120 1280 200 {}
N 1300 220 1300 260 {}
N 1280 200 1280 280 {}
N 1300 300 1300 340 {}
N 1280 280 1280 360 {}
N 1300 380 1300 420 {}
N 1280 360 1280 440 {}
N 1300 460 1300 500 {}
N 1280 440 1280 520 {}
N 1300 540 1300 580 {}
N 1280 520 1280 600 {}
N 1300 620 1300 660 {}
N 1280 600 1280 680 {}
N 1300 700 1300 740 {}
N 1280 680 1280 760 {}
N 1280 760 1280 840 {}
C {devices/lab_pin.sym} 1280 840 0 0 {name=lv1300 lab=vss}
C {filter_ladder_unit.sym} 1400 760 0 0 {name=xl20}
C {filter_ladder_unit.sym} 1400 680 0 0 {name=xl21}
C {filter_ladder_unit.sym} 1400 600 0 0 {name=xl22}
C {filter_ladder_unit.sym} 1400 520 0 0 {name=xl23}
C {filter_ladder_unit.sym} 1400 440 0 0 {name=xl24}
C {filter_ladder_unit.sym} 1400 360 0 0 {name=xl25}
C {filter_ladder_unit.sym} 1400 280 0 0 {name=xl26}
C {filter_ladder_unit.sym} 1400 200 0 0 {name=xl27}
C {filter_ladder_unit.sym} 1400 120 0 0 {name=xl28}
C {filter_ladder_unit.sym} 1400 40 0 0 {name=xl29}
N 1400 60 1400 100 {}
N 1420 40 1420 120 {}
N 1400 140 1400 180 {}
N 1420 120 1420 200 {}
N 1400 220 1400 260 {}
N 1420 200 1420 280 {}
N 1400 300 1400 340 {}
N 1420 280 1420 360 {}
N 1400 380 1400 420 {}
N 1420 360 1420 440 {}
N 1400 460 1400 480 {}
N 1400 480 1400 500 {}
N 1420 440 1420 520 {}
N 1400 540 1400 580 {}
N 1420 520 1420 600 {}
N 1400 620 1400 660 {}
N 1420 600 1420 680 {}
N 1400 700 1400 720 {}
N 1400 720 1400 740 {}
N 1420 680 1420 760 {}
N 1420 760 1420 840 {}
C {devices/lab_pin.sym} 1420 840 0 1 {name=lv1400 lab=vss}
C {filter_ladder_unit.sym} 1500 40 2 0 {name=xl10}
C {filter_ladder_unit.sym} 1500 120 2 0 {name=xl11}
C {filter_ladder_unit.sym} 1500 200 2 0 {name=xl12}
C {filter_ladder_unit.sym} 1500 280 2 0 {name=xl13}
C {filter_ladder_unit.sym} 1500 360 2 0 {name=xl14}
C {filter_ladder_unit.sym} 1500 440 2 0 {name=xl15}
C {filter_ladder_unit.sym} 1500 520 2 0 {name=xl16}
C {filter_ladder_unit.sym} 1500 600 2 0 {name=xl17}
C {filter_ladder_unit.sym} 1500 680 2 0 {name=xl18}
C {filter_ladder_unit.sym} 1500 760 2 0 {name=xl19}
N 1500 60 1500 100 {}
N 1480 40 1480 120 {}
N 1500 140 1500 180 {}
N 1480 120 1480 200 {}
N 1500 220 1500 260 {}
N 1480 200 1480 280 {}
N 1500 300 1500 340 {}
N 1480 280 1480 360 {}
N 1500 380 1500 420 {}
N 1480 360 1480 440 {}
N 1500 460 1500 500 {}
N 1480 440 1480 520 {}
N 1500 540 1500 580 {}
N 1480 520 1480 600 {}
N 1500 620 1500 640 {}
N 1500 640 1500 660 {}
N 1480 600 1480 680 {}
N 1500 700 1500 740 {}
N 1480 680 1480 760 {}
N 1480 760 1480 840 {}
C {devices/lab_pin.sym} 1480 840 0 0 {name=lv1500 lab=vss}
C {filter_ladder_unit.sym} 1600 760 0 0 {name=xl0}
C {filter_ladder_unit.sym} 1600 680 0 0 {name=xl1}
C {filter_ladder_unit.sym} 1600 600 0 0 {name=xl2}
C {filter_ladder_unit.sym} 1600 520 0 0 {name=xl3}
C {filter_ladder_unit.sym} 1600 440 0 0 {name=xl4}
C {filter_ladder_unit.sym} 1600 360 0 0 {name=xl5}
C {filter_ladder_unit.sym} 1600 280 0 0 {name=xl6}
C {filter_ladder_unit.sym} 1600 200 0 0 {name=xl7}
C {filter_ladder_unit.sym} 1600 120 0 0 {name=xl8}
C {filter_ladder_unit.sym} 1600 40 0 0 {name=xl9}
N 1600 60 1600 100 {}
N 1620 40 1620 120 {}
N 1600 140 1600 180 {}
N 1620 120 1620 200 {}
N 1600 220 1600 260 {}
N 1620 200 1620 280 {}
N 1600 300 1600 340 {}
N 1620 280 1620 360 {}
N 1600 380 1600 420 {}
N 1620 360 1620 440 {}
N 1600 460 1600 500 {}
N 1620 440 1620 520 {}
N 1600 540 1600 580 {}
N 1620 520 1620 600 {}
N 1600 620 1600 660 {}
N 1620 600 1620 680 {}
N 1600 700 1600 740 {}
N 1620 680 1620 760 {}
N 1620 760 1620 840 {}
C {devices/lab_pin.sym} 1620 840 0 1 {name=lv1600 lab=vss}
N 1200 780 1300 780 {}
N 1300 20 1400 20 {}
N 1400 780 1500 780 {}
N 1500 20 1600 20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -60 0 0 {name=MLT l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1200 -30 1200 0 {}
N 1200 0 1200 20 {}
N 1200 0 1140 0 {}
C {devices/capa.sym} 1140 30 0 0 {name=cwt50 m=1 value=0.5f}
C {devices/lab_pin.sym} 1140 60 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 1200 -90 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1200 -60 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1160 -60 0 0 {name=l31 lab=ladder_onb}
T {ladder current only during preset, 7 mV drop at 200 uA} 1240 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 880 0 0 {name=MLB l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1600 780 1600 850 {}
C {devices/lab_pin.sym} 1560 880 0 0 {name=l32 lab=ladder_on}
C {devices/lab_pin.sym} 1600 880 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1600 910 0 1 {name=l34 lab=vss}
T {half of MLT, 4 mV drop} 1640 895 0 0 0.2 0.2 {}
T {fifty 120 Ohm units, 6 kOhm in all, 0.02 of vdd a unit} 1150 960 0 0 0.2 0.2 {}
N 1400 480 1840 480 {}
N 1400 720 1700 720 {}
N 1700 720 1700 640 {}
N 1700 640 1840 640 {}
N 1500 640 1660 640 {}
N 1660 640 1660 800 {}
N 1660 800 1840 800 {}
C {filter_tap_switch.sym} 1900 460 0 0 {name=xtaphi}
C {filter_tap_switch.sym} 1900 620 0 0 {name=xtapmid}
C {filter_tap_switch.sym} 1900 780 0 0 {name=xtaplo}
C {devices/lab_pin.sym} 1840 440 0 0 {name=l35 lab=selhi}
C {devices/lab_pin.sym} 1840 600 0 0 {name=l36 lab=selmid}
C {devices/lab_pin.sym} 1840 760 0 0 {name=l37 lab=sello}
C {devices/lab_pin.sym} 1900 400 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1900 560 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1900 720 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1900 520 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1900 680 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1900 840 0 1 {name=l43 lab=vss}
T {t24: 0.48 of vdd (V_hi)} 1980 425 0 0 0.2 0.2 {}
T {t21: 0.42 of vdd (mid-window)} 1980 585 0 0 0.2 0.2 {}
T {t18: 0.36 of vdd (V_lo)} 1980 745 0 0 0.2 0.2 {}
N 1960 460 1960 620 {}
N 1960 620 1960 780 {}
N 1960 460 1960 400 {}
N 1960 400 2100 400 {}
N 2100 400 2100 300 {}
N 2100 400 2160 400 {}
N 2160 400 2240 400 {}
C {devices/capa.sym} 2160 430 0 0 {name=cwvctrl m=1 value=5f}
C {devices/lab_pin.sym} 2160 460 0 0 {name=l44 lab=vss}
C {filter_hold_arm.sym} 2300 400 0 1 {name=xarm2}
C {filter_hold_arm.sym} 2560 400 0 1 {name=xarm1}
N 2320 340 2320 300 {}
N 2280 340 2280 320 {}
N 2580 340 2580 300 {}
N 2540 340 2540 320 {}
C {devices/lab_pin.sym} 2320 300 0 1 {name=l45 lab=hold}
C {devices/lab_pin.sym} 2280 320 0 0 {name=l46 lab=holdb}
C {devices/lab_pin.sym} 2580 300 0 1 {name=l47 lab=hold}
C {devices/lab_pin.sym} 2540 320 0 0 {name=l48 lab=holdb}
C {devices/lab_pin.sym} 2280 460 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 2320 460 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 2540 460 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 2580 460 0 1 {name=l52 lab=vdd}
T {S2, vctrl side} 2250 240 0 0 0.2 0.2 {}
T {S1, C1 side} 2510 240 0 0 0.2 0.2 {}
N 2360 400 2430 400 {}
N 2430 400 2500 400 {}
C {devices/lab_pin.sym} 2430 400 0 1 {name=l53 lab=mid}
C {devices/capa.sym} 2430 430 0 0 {name=cwmid m=1 value=1f}
C {devices/lab_pin.sym} 2430 460 0 1 {name=l54 lab=vss}
N 2620 400 2660 400 {}
N 2660 400 2700 400 {}
N 2700 400 2780 400 {}
N 2780 400 2860 400 {}
N 2860 400 2940 400 {}
N 2940 400 3020 400 {}
N 3020 400 3100 400 {}
N 3100 400 3180 400 {}
N 3180 400 3260 400 {}
N 3260 400 3340 400 {}
N 3340 400 3420 400 {}
N 3420 400 3500 400 {}
N 3100 400 3100 430 {}
N 3180 400 3180 430 {}
N 3260 400 3260 430 {}
N 3340 400 3340 430 {}
N 3420 400 3420 430 {}
N 2700 400 2700 430 {}
N 2780 400 2780 430 {}
N 2860 400 2860 430 {}
N 2940 400 2940 430 {}
N 3020 400 3020 430 {}
C {devices/lab_pin.sym} 2660 400 0 1 {name=l55 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 2700 460 0 0 {name=C1a model=cap_cmim w=63.2u l=63.2u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2780 460 0 0 {name=C1b model=cap_cmim w=63.2u l=63.2u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2860 460 0 0 {name=C1c model=cap_cmim w=63.2u l=63.2u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2940 460 0 0 {name=C1d model=cap_cmim w=63.2u l=63.2u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3020 460 0 0 {name=C1e model=cap_cmim w=63.2u l=63.2u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3100 460 0 0 {name=C1f model=cap_cmim w=63.2u l=63.2u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3180 460 0 0 {name=C1g model=cap_cmim w=63.2u l=63.2u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3260 460 0 0 {name=C1h model=cap_cmim w=63.2u l=63.2u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3340 460 0 0 {name=C1i model=cap_cmim w=63.2u l=63.2u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3420 460 0 0 {name=C1j model=cap_cmim w=63.2u l=63.2u m=1 spiceprefix=X}
C {devices/capa.sym} 3500 430 0 0 {name=cwc1 m=1 value=70f}
C {devices/lab_pin.sym} 2700 490 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 2780 490 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 2860 490 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 2940 490 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 3020 490 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 3100 490 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 3180 490 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 3260 490 0 1 {name=l116 lab=vss}
C {devices/lab_pin.sym} 3340 490 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 3420 490 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 3500 460 0 1 {name=l61 lab=vss}
T {6 pF unit, ten make C1 = 60 pF. Sized with the 40 uA
proportional units for a damping factor of 1.1 to 1.7} 2700 320 0 0 0.2 0.2 {}
T {plate route over ten units} 3400 340 0 0 0.2 0.2 {}
N 2300 460 2300 520 {}
N 2560 460 2560 520 {}
N 2300 520 2560 520 {}
N 2560 520 2960 520 {}
N 2960 520 2960 600 {}
N 2960 600 2960 760 {}
N 2920 760 2960 760 {}
N 2960 600 3040 600 {}
N 3040 600 3400 600 {}
N 3400 600 3400 820 {}
N 3400 820 3320 820 {}
C {devices/lab_pin.sym} 2960 600 0 0 {name=l113 lab=bo}
C {devices/capa.sym} 3040 630 0 0 {name=cwbo m=1 value=2f}
C {devices/lab_pin.sym} 3040 660 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 700 0 0 {name=MBS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 2220 790 0 0 {name=RB w=0.5u l=250u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 900 0 0 {name=MBN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 900 0 0 {name=MBNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=MBN2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 780 0 0 {name=MBP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 780 0 0 {name=MBPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 730 2220 745 {}
N 2220 745 2220 760 {}
N 2220 745 2260 745 {}
C {devices/capa.sym} 2260 775 0 0 {name=cwrtop m=1 value=0.5f}
C {devices/lab_pin.sym} 2260 805 0 1 {name=l63 lab=vss}
N 2220 820 2220 845 {}
N 2220 845 2220 870 {}
N 2180 900 2180 845 {}
N 2180 845 2220 845 {}
N 2100 845 2180 845 {}
N 2100 870 2100 845 {}
C {devices/lab_pin.sym} 2100 845 0 0 {name=l64 lab=nbias}
N 2420 810 2420 840 {}
N 2420 840 2420 870 {}
N 2380 780 2380 840 {}
N 2380 840 2420 840 {}
N 2420 840 2560 840 {}
N 2560 840 2560 810 {}
C {devices/lab_pin.sym} 2380 840 0 0 {name=l65 lab=pbias}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l66 lab=holdb}
C {devices/lab_pin.sym} 2060 900 0 0 {name=l67 lab=holdb}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l68 lab=nbias}
C {devices/lab_pin.sym} 2520 780 0 0 {name=l69 lab=hold}
C {devices/lab_pin.sym} 2220 670 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 2220 700 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 2220 900 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 2220 930 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 2100 900 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 2100 930 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 2420 750 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 2420 780 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2560 750 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 2560 780 0 1 {name=l81 lab=vdd}
C {devices/capa.sym} 2260 1010 0 0 {name=cwnbias m=1 value=1.5f}
C {devices/capa.sym} 2400 1010 0 0 {name=cwpbias m=1 value=1.5f}
C {devices/lab_pin.sym} 2260 980 0 1 {name=l82 lab=nbias}
C {devices/lab_pin.sym} 2400 980 0 1 {name=l83 lab=pbias}
C {devices/lab_pin.sym} 2260 1040 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 2400 1040 0 1 {name=l85 lab=vss}
T {MBS: bias on only in hold
RB: 740 kOhm, about 1 uA into MBN
MBN, MBN2: L 2u, 1 uA at low Vdsat
MBNP, MBPP: bias off outside hold
MBP: PMOS diode for the PMOS tail} 2050 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 700 0 0 {name=MPLA l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 700 0 0 {name=MPLB l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 820 0 0 {name=MNIA l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 820 0 0 {name=MNIB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 940 0 0 {name=MNT l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 730 2720 750 {}
N 2680 700 2680 750 {}
N 2680 750 2720 750 {}
N 2720 750 2780 750 {}
N 2780 750 2800 750 {}
N 2800 750 2800 700 {}
N 2800 700 2880 700 {}
N 2720 750 2720 790 {}
C {devices/capa.sym} 2780 780 0 0 {name=cwxa m=1 value=0.5f}
C {devices/lab_pin.sym} 2780 810 0 1 {name=l86 lab=vss}
N 2920 730 2920 760 {}
N 2920 760 2920 790 {}
N 2880 820 2880 760 {}
N 2880 760 2920 760 {}
N 2720 850 2720 880 {}
N 2720 880 2820 880 {}
N 2820 880 2880 880 {}
N 2880 880 2920 880 {}
N 2920 880 2920 850 {}
N 2820 880 2820 910 {}
C {devices/capa.sym} 2880 910 0 0 {name=cwtn m=1 value=0.5f}
C {devices/lab_pin.sym} 2880 940 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2680 820 0 0 {name=l88 lab=c1}
C {devices/lab_pin.sym} 2780 940 0 0 {name=l89 lab=nbias}
C {devices/lab_pin.sym} 2720 670 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 2720 700 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2920 670 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 2920 700 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2720 820 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 2920 820 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2820 940 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 2820 970 0 1 {name=l97 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 660 0 0 {name=MPT l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 760 0 0 {name=MPIA l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 760 0 0 {name=MPIB l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 880 0 0 {name=MNLA l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 880 0 0 {name=MNLB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 690 3220 710 {}
N 3120 710 3160 710 {}
N 3160 710 3220 710 {}
N 3220 710 3270 710 {}
N 3270 710 3320 710 {}
N 3320 710 3360 710 {}
N 3120 710 3120 730 {}
N 3320 710 3320 730 {}
N 3120 760 3160 760 {}
N 3160 760 3160 710 {}
N 3320 760 3360 760 {}
N 3360 760 3360 710 {}
C {devices/capa.sym} 3270 680 2 0 {name=cwtp m=1 value=0.5f}
C {devices/lab_pin.sym} 3270 650 0 1 {name=l98 lab=vss}
N 3120 790 3120 820 {}
N 3120 820 3120 850 {}
N 3080 880 3080 820 {}
N 3080 820 3120 820 {}
N 3120 820 3160 820 {}
N 3160 820 3200 820 {}
N 3200 820 3200 880 {}
N 3200 880 3280 880 {}
C {devices/capa.sym} 3160 850 0 0 {name=cwya m=1 value=0.5f}
C {devices/lab_pin.sym} 3160 880 0 1 {name=l99 lab=vss}
N 3320 790 3320 820 {}
N 3320 820 3320 850 {}
N 3280 760 3280 820 {}
N 3280 820 3320 820 {}
C {devices/lab_pin.sym} 3180 660 0 0 {name=l100 lab=pbias}
C {devices/lab_pin.sym} 3080 760 0 0 {name=l101 lab=c1}
C {devices/lab_pin.sym} 3220 630 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 3220 660 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 3120 880 0 1 {name=l104 lab=vss}
C {devices/lab_pin.sym} 3120 910 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 3320 880 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 3320 910 0 1 {name=l107 lab=vss}
T {MNT, MPT: 1 uA tails, the NMOS pair covers the upper window, the PMOS pair the lower
MNIA, MPIA: inputs on C1, small gate area for leakage, MNIB and MPIB the same
MPIA, MPIB: bulk on source for headroom
MPLA, MPLB, MNLA, MNLB: long L mirror loads} 2700 1080 0 0 0.2 0.2 {}
N 3600 400 3680 400 {}
N 3680 400 3760 400 {}
N 3760 400 4000 400 {}
N 3680 400 3680 430 {}
N 3760 400 3760 430 {}
C {sg13g2_pr/cap_cmim.sym} 3680 460 0 0 {name=C2a model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3760 460 0 0 {name=C2b model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {devices/capa.sym} 4000 430 0 0 {name=cwvbp m=1 value=12f}
C {devices/lab_pin.sym} 3680 490 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 3760 490 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 4000 460 0 1 {name=l112 lab=vss}
T {4 pF unit, two make C2 = 8 pF. On vbp's drive of
about 1 kohm its pole is near 20 MHz, above the crossover.} 3680 340 0 0 0.2 0.2 {}
