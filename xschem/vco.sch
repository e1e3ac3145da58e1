v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Drawn by tools/schematics/draw_vco.py; edit the script, not this file.} -300 -500 0 0 0.3 0.3 {}
T {RING} -40 -40 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MT1 l=0.5u w=13.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 50 2 0 {name=l1 lab=tail1}
C {devices/lab_pin.sym} -20 80 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} 20 110 2 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 80 2 0 {name=l4 lab=vss}
T {13.2u/0.5u: 330 uA at mid-window, 4 um per 100 uA as in the pump mirrors} -30 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 0 {name=MA1 l=0.26u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 50 2 0 {name=l5 lab=n1n}
C {devices/lab_pin.sym} 180 80 0 0 {name=l6 lab=outn}
C {devices/lab_pin.sym} 220 110 2 0 {name=l7 lab=tail1}
C {devices/lab_pin.sym} 220 80 2 0 {name=l8 lab=vss}
T {12u/0.26u: steers the whole tail at the smallest swing} 170 152 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 80 0 0 {name=MB1 l=0.26u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 50 2 0 {name=l9 lab=n1p}
C {devices/lab_pin.sym} 380 80 0 0 {name=l10 lab=outp}
C {devices/lab_pin.sym} 420 110 2 0 {name=l11 lab=tail1}
C {devices/lab_pin.sym} 420 80 2 0 {name=l12 lab=vss}
T {same as MA1} 370 174 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 80 0 0 {name=MD1P l=0.26u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 50 2 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 580 80 0 0 {name=l14 lab=n1p}
C {devices/lab_pin.sym} 620 110 2 0 {name=l15 lab=n1p}
C {devices/lab_pin.sym} 620 80 2 0 {name=l16 lab=vdd}
T {12u/0.26u: diode and biased load carry the tail at vdd-vctrl} 570 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 80 0 0 {name=ML1P l=0.26u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 50 2 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 780 80 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 820 110 2 0 {name=l19 lab=n1p}
C {devices/lab_pin.sym} 820 80 2 0 {name=l20 lab=vdd}
T {equal to the diode load} 770 152 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 80 0 0 {name=MU1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 50 2 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 980 80 0 0 {name=l22 lab=en}
C {devices/lab_pin.sym} 1020 110 2 0 {name=l23 lab=n1p}
C {devices/lab_pin.sym} 1020 80 2 0 {name=l24 lab=vdd}
T {0.3u/0.13u: holds the node at vdd when disabled} 970 174 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 80 0 0 {name=MD1N l=0.26u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 50 2 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1180 80 0 0 {name=l26 lab=n1n}
C {devices/lab_pin.sym} 1220 110 2 0 {name=l27 lab=n1n}
C {devices/lab_pin.sym} 1220 80 2 0 {name=l28 lab=vdd}
T {same as MD1P} 1170 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 80 0 0 {name=ML1N l=0.26u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 50 2 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1380 80 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 1420 110 2 0 {name=l31 lab=n1n}
C {devices/lab_pin.sym} 1420 80 2 0 {name=l32 lab=vdd}
T {equal to the diode load} 1370 152 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 80 0 0 {name=MU1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 50 2 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1580 80 0 0 {name=l34 lab=en}
C {devices/lab_pin.sym} 1620 110 2 0 {name=l35 lab=n1n}
C {devices/lab_pin.sym} 1620 80 2 0 {name=l36 lab=vdd}
T {same as MU1P} 1570 174 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 80 0 0 {name=cwn1p value=8f m=1}
C {devices/lab_pin.sym} 1800 50 0 0 {name=l37 lab=n1p}
C {devices/lab_pin.sym} 1800 110 0 0 {name=l38 lab=vss}
T {8 fF: 80 um past loads, pair and seven caps} 1770 130 0 0 0.2 0.2 {}
C {devices/capa.sym} 1930 80 0 0 {name=cwn1n value=8f m=1}
C {devices/lab_pin.sym} 1930 50 0 0 {name=l39 lab=n1n}
C {devices/lab_pin.sym} 1930 110 0 0 {name=l40 lab=vss}
T {8 fF: 80 um past loads, pair and seven caps} 1900 152 0 0 0.2 0.2 {}
C {devices/capa.sym} 2060 80 0 0 {name=cwt1 value=1f m=1}
C {devices/lab_pin.sym} 2060 50 0 0 {name=l41 lab=tail1}
C {devices/lab_pin.sym} 2060 110 0 0 {name=l42 lab=vss}
T {1 fF: tail node, 10 um} 2030 174 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=MT2 l=0.5u w=13.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 310 2 0 {name=l43 lab=tail2}
C {devices/lab_pin.sym} -20 340 0 0 {name=l44 lab=vbn}
C {devices/lab_pin.sym} 20 370 2 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 20 340 2 0 {name=l46 lab=vss}
T {same as MT1} -30 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 340 0 0 {name=MA2 l=0.26u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 310 2 0 {name=l47 lab=n2n}
C {devices/lab_pin.sym} 180 340 0 0 {name=l48 lab=n1p}
C {devices/lab_pin.sym} 220 370 2 0 {name=l49 lab=tail2}
C {devices/lab_pin.sym} 220 340 2 0 {name=l50 lab=vss}
T {same as MA1} 170 412 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 340 0 0 {name=MB2 l=0.26u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 310 2 0 {name=l51 lab=n2p}
C {devices/lab_pin.sym} 380 340 0 0 {name=l52 lab=n1n}
C {devices/lab_pin.sym} 420 370 2 0 {name=l53 lab=tail2}
C {devices/lab_pin.sym} 420 340 2 0 {name=l54 lab=vss}
T {same as MA1} 370 434 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 340 0 0 {name=MD2P l=0.26u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 310 2 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 580 340 0 0 {name=l56 lab=n2p}
C {devices/lab_pin.sym} 620 370 2 0 {name=l57 lab=n2p}
C {devices/lab_pin.sym} 620 340 2 0 {name=l58 lab=vdd}
T {same as MD1P} 570 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 340 0 0 {name=ML2P l=0.26u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 310 2 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 780 340 0 0 {name=l60 lab=vbp}
C {devices/lab_pin.sym} 820 370 2 0 {name=l61 lab=n2p}
C {devices/lab_pin.sym} 820 340 2 0 {name=l62 lab=vdd}
T {equal to the diode load} 770 412 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 340 0 0 {name=MU2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 310 2 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 980 340 0 0 {name=l64 lab=en}
C {devices/lab_pin.sym} 1020 370 2 0 {name=l65 lab=n2p}
C {devices/lab_pin.sym} 1020 340 2 0 {name=l66 lab=vdd}
T {same as MU1P} 970 434 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 340 0 0 {name=MD2N l=0.26u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 310 2 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1180 340 0 0 {name=l68 lab=n2n}
C {devices/lab_pin.sym} 1220 370 2 0 {name=l69 lab=n2n}
C {devices/lab_pin.sym} 1220 340 2 0 {name=l70 lab=vdd}
T {same as MD1P} 1170 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 340 0 0 {name=ML2N l=0.26u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 310 2 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1380 340 0 0 {name=l72 lab=vbp}
C {devices/lab_pin.sym} 1420 370 2 0 {name=l73 lab=n2n}
C {devices/lab_pin.sym} 1420 340 2 0 {name=l74 lab=vdd}
T {equal to the diode load} 1370 412 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 340 0 0 {name=MU2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 310 2 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1580 340 0 0 {name=l76 lab=en}
C {devices/lab_pin.sym} 1620 370 2 0 {name=l77 lab=n2n}
C {devices/lab_pin.sym} 1620 340 2 0 {name=l78 lab=vdd}
T {same as MU1P} 1570 434 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 340 0 0 {name=cwn2p value=8f m=1}
C {devices/lab_pin.sym} 1800 310 0 0 {name=l79 lab=n2p}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l80 lab=vss}
T {8 fF: 80 um past loads, pair and seven caps} 1770 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1930 340 0 0 {name=cwn2n value=8f m=1}
C {devices/lab_pin.sym} 1930 310 0 0 {name=l81 lab=n2n}
C {devices/lab_pin.sym} 1930 370 0 0 {name=l82 lab=vss}
T {8 fF: 80 um past loads, pair and seven caps} 1900 412 0 0 0.2 0.2 {}
C {devices/capa.sym} 2060 340 0 0 {name=cwt2 value=1f m=1}
C {devices/lab_pin.sym} 2060 310 0 0 {name=l83 lab=tail2}
C {devices/lab_pin.sym} 2060 370 0 0 {name=l84 lab=vss}
T {1 fF: tail node, 10 um} 2030 434 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MT3 l=0.5u w=13.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 2 0 {name=l85 lab=tail3}
C {devices/lab_pin.sym} -20 600 0 0 {name=l86 lab=vbn}
C {devices/lab_pin.sym} 20 630 2 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 20 600 2 0 {name=l88 lab=vss}
T {same as MT1} -30 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MA3 l=0.26u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 2 0 {name=l89 lab=outn}
C {devices/lab_pin.sym} 180 600 0 0 {name=l90 lab=n2p}
C {devices/lab_pin.sym} 220 630 2 0 {name=l91 lab=tail3}
C {devices/lab_pin.sym} 220 600 2 0 {name=l92 lab=vss}
T {same as MA1} 170 672 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MB3 l=0.26u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 2 0 {name=l93 lab=outp}
C {devices/lab_pin.sym} 380 600 0 0 {name=l94 lab=n2n}
C {devices/lab_pin.sym} 420 630 2 0 {name=l95 lab=tail3}
C {devices/lab_pin.sym} 420 600 2 0 {name=l96 lab=vss}
T {same as MA1} 370 694 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MD3P l=0.26u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 2 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 580 600 0 0 {name=l98 lab=outp}
C {devices/lab_pin.sym} 620 630 2 0 {name=l99 lab=outp}
C {devices/lab_pin.sym} 620 600 2 0 {name=l100 lab=vdd}
T {same as MD1P} 570 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=ML3P l=0.26u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 2 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=l102 lab=vbp}
C {devices/lab_pin.sym} 820 630 2 0 {name=l103 lab=outp}
C {devices/lab_pin.sym} 820 600 2 0 {name=l104 lab=vdd}
T {equal to the diode load} 770 672 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MU3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 2 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 980 600 0 0 {name=l106 lab=en}
C {devices/lab_pin.sym} 1020 630 2 0 {name=l107 lab=outp}
C {devices/lab_pin.sym} 1020 600 2 0 {name=l108 lab=vdd}
T {same as MU1P} 970 694 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MD3N l=0.26u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l110 lab=outn}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l111 lab=outn}
C {devices/lab_pin.sym} 1220 600 2 0 {name=l112 lab=vdd}
T {same as MD1P} 1170 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=ML3N l=0.26u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 2 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l114 lab=vbp}
C {devices/lab_pin.sym} 1420 630 2 0 {name=l115 lab=outn}
C {devices/lab_pin.sym} 1420 600 2 0 {name=l116 lab=vdd}
T {equal to the diode load} 1370 672 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MU3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 2 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l118 lab=en}
C {devices/lab_pin.sym} 1620 630 2 0 {name=l119 lab=outn}
C {devices/lab_pin.sym} 1620 600 2 0 {name=l120 lab=vdd}
T {same as MU1P} 1570 694 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 600 0 0 {name=cwoutp value=8f m=1}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l121 lab=outp}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l122 lab=vss}
T {8 fF: 80 um past loads, pair and seven caps} 1770 650 0 0 0.2 0.2 {}
C {devices/capa.sym} 1930 600 0 0 {name=cwoutn value=8f m=1}
C {devices/lab_pin.sym} 1930 570 0 0 {name=l123 lab=outn}
C {devices/lab_pin.sym} 1930 630 0 0 {name=l124 lab=vss}
T {8 fF: 80 um past loads, pair and seven caps} 1900 672 0 0 0.2 0.2 {}
C {devices/capa.sym} 2060 600 0 0 {name=cwt3 value=1f m=1}
C {devices/lab_pin.sym} 2060 570 0 0 {name=l125 lab=tail3}
C {devices/lab_pin.sym} 2060 630 0 0 {name=l126 lab=vss}
T {1 fF: tail node, 10 um} 2030 694 0 0 0.2 0.2 {}
T {BANDS} -40 820 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 0 940 0 0 {name=CN1P00 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 910 0 0 {name=l127 lab=n1p}
C {devices/lab_pin.sym} 0 970 0 0 {name=l128 lab=n1p_b0}
T {5.5u x 5.5u unit (46 fF): band 0 to 1 step near 1.45} -30 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 940 0 0 {name=MSN1P0 l=0.13u w=2.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 150 910 2 0 {name=l129 lab=n1p_b0}
C {devices/lab_pin.sym} 110 940 0 0 {name=l130 lab=band[0]}
C {devices/lab_pin.sym} 150 970 2 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 150 940 2 0 {name=l132 lab=vss}
T {2.75u/0.13u a unit: 240 ohm, a tenth of the unit's reactance} 100 1012 0 0 0.2 0.2 {}
C {devices/capa.sym} 330 940 0 0 {name=cwN1P0 value=0.5f m=1}
C {devices/lab_pin.sym} 330 910 0 0 {name=l133 lab=n1p_b0}
C {devices/lab_pin.sym} 330 970 0 0 {name=l134 lab=vss}
T {0.5 fF: switch node, 5 um} 300 1034 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 940 0 0 {name=CN1P10 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 910 0 0 {name=l135 lab=n1p}
C {devices/lab_pin.sym} 460 970 0 0 {name=l136 lab=n1p_b1}
T {unit} 430 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 590 940 0 0 {name=CN1P11 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 590 910 0 0 {name=l137 lab=n1p}
C {devices/lab_pin.sym} 590 970 0 0 {name=l138 lab=n1p_b1}
T {unit} 560 1012 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 940 0 0 {name=MSN1P1 l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 910 2 0 {name=l139 lab=n1p_b1}
C {devices/lab_pin.sym} 700 940 0 0 {name=l140 lab=band[1]}
C {devices/lab_pin.sym} 740 970 2 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 740 940 2 0 {name=l142 lab=vss}
T {2 units of 2.75u} 690 1034 0 0 0.2 0.2 {}
C {devices/capa.sym} 920 940 0 0 {name=cwN1P1 value=0.5f m=1}
C {devices/lab_pin.sym} 920 910 0 0 {name=l143 lab=n1p_b1}
C {devices/lab_pin.sym} 920 970 0 0 {name=l144 lab=vss}
T {0.5 fF: switch node, 5 um} 890 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 940 0 0 {name=CN1P20 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 910 0 0 {name=l145 lab=n1p}
C {devices/lab_pin.sym} 1050 970 0 0 {name=l146 lab=n1p_b2}
T {unit} 1020 1012 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1180 940 0 0 {name=CN1P21 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 910 0 0 {name=l147 lab=n1p}
C {devices/lab_pin.sym} 1180 970 0 0 {name=l148 lab=n1p_b2}
T {unit} 1150 1034 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1310 940 0 0 {name=CN1P22 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1310 910 0 0 {name=l149 lab=n1p}
C {devices/lab_pin.sym} 1310 970 0 0 {name=l150 lab=n1p_b2}
T {unit} 1280 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 940 0 0 {name=CN1P23 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 910 0 0 {name=l151 lab=n1p}
C {devices/lab_pin.sym} 1440 970 0 0 {name=l152 lab=n1p_b2}
T {unit} 1410 1012 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1570 940 0 0 {name=MSN1P2 l=0.13u w=11u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1590 910 2 0 {name=l153 lab=n1p_b2}
C {devices/lab_pin.sym} 1550 940 0 0 {name=l154 lab=band[2]}
C {devices/lab_pin.sym} 1590 970 2 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1590 940 2 0 {name=l156 lab=vss}
T {4 units of 2.75u} 1540 1034 0 0 0.2 0.2 {}
C {devices/capa.sym} 1770 940 0 0 {name=cwN1P2 value=0.5f m=1}
C {devices/lab_pin.sym} 1770 910 0 0 {name=l157 lab=n1p_b2}
C {devices/lab_pin.sym} 1770 970 0 0 {name=l158 lab=vss}
T {0.5 fF: switch node, 5 um} 1740 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CN1N00 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l159 lab=n1n}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l160 lab=n1n_b0}
T {unit} -30 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 1200 0 0 {name=MSN1N0 l=0.13u w=2.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 150 1170 2 0 {name=l161 lab=n1n_b0}
C {devices/lab_pin.sym} 110 1200 0 0 {name=l162 lab=band[0]}
C {devices/lab_pin.sym} 150 1230 2 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 150 1200 2 0 {name=l164 lab=vss}
T {1 units of 2.75u} 100 1272 0 0 0.2 0.2 {}
C {devices/capa.sym} 330 1200 0 0 {name=cwN1N0 value=0.5f m=1}
C {devices/lab_pin.sym} 330 1170 0 0 {name=l165 lab=n1n_b0}
C {devices/lab_pin.sym} 330 1230 0 0 {name=l166 lab=vss}
T {0.5 fF: switch node, 5 um} 300 1294 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 1200 0 0 {name=CN1N10 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1170 0 0 {name=l167 lab=n1n}
C {devices/lab_pin.sym} 460 1230 0 0 {name=l168 lab=n1n_b1}
T {unit} 430 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 590 1200 0 0 {name=CN1N11 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 590 1170 0 0 {name=l169 lab=n1n}
C {devices/lab_pin.sym} 590 1230 0 0 {name=l170 lab=n1n_b1}
T {unit} 560 1272 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=MSN1N1 l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1170 2 0 {name=l171 lab=n1n_b1}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l172 lab=band[1]}
C {devices/lab_pin.sym} 740 1230 2 0 {name=l173 lab=vss}
C {devices/lab_pin.sym} 740 1200 2 0 {name=l174 lab=vss}
T {2 units of 2.75u} 690 1294 0 0 0.2 0.2 {}
C {devices/capa.sym} 920 1200 0 0 {name=cwN1N1 value=0.5f m=1}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l175 lab=n1n_b1}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l176 lab=vss}
T {0.5 fF: switch node, 5 um} 890 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 1200 0 0 {name=CN1N20 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 1170 0 0 {name=l177 lab=n1n}
C {devices/lab_pin.sym} 1050 1230 0 0 {name=l178 lab=n1n_b2}
T {unit} 1020 1272 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1180 1200 0 0 {name=CN1N21 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1170 0 0 {name=l179 lab=n1n}
C {devices/lab_pin.sym} 1180 1230 0 0 {name=l180 lab=n1n_b2}
T {unit} 1150 1294 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1310 1200 0 0 {name=CN1N22 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1310 1170 0 0 {name=l181 lab=n1n}
C {devices/lab_pin.sym} 1310 1230 0 0 {name=l182 lab=n1n_b2}
T {unit} 1280 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1200 0 0 {name=CN1N23 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 1170 0 0 {name=l183 lab=n1n}
C {devices/lab_pin.sym} 1440 1230 0 0 {name=l184 lab=n1n_b2}
T {unit} 1410 1272 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1570 1200 0 0 {name=MSN1N2 l=0.13u w=11u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1590 1170 2 0 {name=l185 lab=n1n_b2}
C {devices/lab_pin.sym} 1550 1200 0 0 {name=l186 lab=band[2]}
C {devices/lab_pin.sym} 1590 1230 2 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1590 1200 2 0 {name=l188 lab=vss}
T {4 units of 2.75u} 1540 1294 0 0 0.2 0.2 {}
C {devices/capa.sym} 1770 1200 0 0 {name=cwN1N2 value=0.5f m=1}
C {devices/lab_pin.sym} 1770 1170 0 0 {name=l189 lab=n1n_b2}
C {devices/lab_pin.sym} 1770 1230 0 0 {name=l190 lab=vss}
T {0.5 fF: switch node, 5 um} 1740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1460 0 0 {name=CN2P00 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l191 lab=n2p}
C {devices/lab_pin.sym} 0 1490 0 0 {name=l192 lab=n2p_b0}
T {unit} -30 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 1460 0 0 {name=MSN2P0 l=0.13u w=2.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 150 1430 2 0 {name=l193 lab=n2p_b0}
C {devices/lab_pin.sym} 110 1460 0 0 {name=l194 lab=band[0]}
C {devices/lab_pin.sym} 150 1490 2 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 150 1460 2 0 {name=l196 lab=vss}
T {1 units of 2.75u} 100 1532 0 0 0.2 0.2 {}
C {devices/capa.sym} 330 1460 0 0 {name=cwN2P0 value=0.5f m=1}
C {devices/lab_pin.sym} 330 1430 0 0 {name=l197 lab=n2p_b0}
C {devices/lab_pin.sym} 330 1490 0 0 {name=l198 lab=vss}
T {0.5 fF: switch node, 5 um} 300 1554 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 1460 0 0 {name=CN2P10 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1430 0 0 {name=l199 lab=n2p}
C {devices/lab_pin.sym} 460 1490 0 0 {name=l200 lab=n2p_b1}
T {unit} 430 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 590 1460 0 0 {name=CN2P11 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 590 1430 0 0 {name=l201 lab=n2p}
C {devices/lab_pin.sym} 590 1490 0 0 {name=l202 lab=n2p_b1}
T {unit} 560 1532 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1460 0 0 {name=MSN2P1 l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1430 2 0 {name=l203 lab=n2p_b1}
C {devices/lab_pin.sym} 700 1460 0 0 {name=l204 lab=band[1]}
C {devices/lab_pin.sym} 740 1490 2 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 740 1460 2 0 {name=l206 lab=vss}
T {2 units of 2.75u} 690 1554 0 0 0.2 0.2 {}
C {devices/capa.sym} 920 1460 0 0 {name=cwN2P1 value=0.5f m=1}
C {devices/lab_pin.sym} 920 1430 0 0 {name=l207 lab=n2p_b1}
C {devices/lab_pin.sym} 920 1490 0 0 {name=l208 lab=vss}
T {0.5 fF: switch node, 5 um} 890 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 1460 0 0 {name=CN2P20 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 1430 0 0 {name=l209 lab=n2p}
C {devices/lab_pin.sym} 1050 1490 0 0 {name=l210 lab=n2p_b2}
T {unit} 1020 1532 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1180 1460 0 0 {name=CN2P21 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1430 0 0 {name=l211 lab=n2p}
C {devices/lab_pin.sym} 1180 1490 0 0 {name=l212 lab=n2p_b2}
T {unit} 1150 1554 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1310 1460 0 0 {name=CN2P22 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1310 1430 0 0 {name=l213 lab=n2p}
C {devices/lab_pin.sym} 1310 1490 0 0 {name=l214 lab=n2p_b2}
T {unit} 1280 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1460 0 0 {name=CN2P23 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 1430 0 0 {name=l215 lab=n2p}
C {devices/lab_pin.sym} 1440 1490 0 0 {name=l216 lab=n2p_b2}
T {unit} 1410 1532 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1570 1460 0 0 {name=MSN2P2 l=0.13u w=11u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1590 1430 2 0 {name=l217 lab=n2p_b2}
C {devices/lab_pin.sym} 1550 1460 0 0 {name=l218 lab=band[2]}
C {devices/lab_pin.sym} 1590 1490 2 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} 1590 1460 2 0 {name=l220 lab=vss}
T {4 units of 2.75u} 1540 1554 0 0 0.2 0.2 {}
C {devices/capa.sym} 1770 1460 0 0 {name=cwN2P2 value=0.5f m=1}
C {devices/lab_pin.sym} 1770 1430 0 0 {name=l221 lab=n2p_b2}
C {devices/lab_pin.sym} 1770 1490 0 0 {name=l222 lab=vss}
T {0.5 fF: switch node, 5 um} 1740 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1720 0 0 {name=CN2N00 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1690 0 0 {name=l223 lab=n2n}
C {devices/lab_pin.sym} 0 1750 0 0 {name=l224 lab=n2n_b0}
T {unit} -30 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 1720 0 0 {name=MSN2N0 l=0.13u w=2.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 150 1690 2 0 {name=l225 lab=n2n_b0}
C {devices/lab_pin.sym} 110 1720 0 0 {name=l226 lab=band[0]}
C {devices/lab_pin.sym} 150 1750 2 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 150 1720 2 0 {name=l228 lab=vss}
T {1 units of 2.75u} 100 1792 0 0 0.2 0.2 {}
C {devices/capa.sym} 330 1720 0 0 {name=cwN2N0 value=0.5f m=1}
C {devices/lab_pin.sym} 330 1690 0 0 {name=l229 lab=n2n_b0}
C {devices/lab_pin.sym} 330 1750 0 0 {name=l230 lab=vss}
T {0.5 fF: switch node, 5 um} 300 1814 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 1720 0 0 {name=CN2N10 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1690 0 0 {name=l231 lab=n2n}
C {devices/lab_pin.sym} 460 1750 0 0 {name=l232 lab=n2n_b1}
T {unit} 430 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 590 1720 0 0 {name=CN2N11 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 590 1690 0 0 {name=l233 lab=n2n}
C {devices/lab_pin.sym} 590 1750 0 0 {name=l234 lab=n2n_b1}
T {unit} 560 1792 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1720 0 0 {name=MSN2N1 l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1690 2 0 {name=l235 lab=n2n_b1}
C {devices/lab_pin.sym} 700 1720 0 0 {name=l236 lab=band[1]}
C {devices/lab_pin.sym} 740 1750 2 0 {name=l237 lab=vss}
C {devices/lab_pin.sym} 740 1720 2 0 {name=l238 lab=vss}
T {2 units of 2.75u} 690 1814 0 0 0.2 0.2 {}
C {devices/capa.sym} 920 1720 0 0 {name=cwN2N1 value=0.5f m=1}
C {devices/lab_pin.sym} 920 1690 0 0 {name=l239 lab=n2n_b1}
C {devices/lab_pin.sym} 920 1750 0 0 {name=l240 lab=vss}
T {0.5 fF: switch node, 5 um} 890 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 1720 0 0 {name=CN2N20 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 1690 0 0 {name=l241 lab=n2n}
C {devices/lab_pin.sym} 1050 1750 0 0 {name=l242 lab=n2n_b2}
T {unit} 1020 1792 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1180 1720 0 0 {name=CN2N21 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1690 0 0 {name=l243 lab=n2n}
C {devices/lab_pin.sym} 1180 1750 0 0 {name=l244 lab=n2n_b2}
T {unit} 1150 1814 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1310 1720 0 0 {name=CN2N22 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1310 1690 0 0 {name=l245 lab=n2n}
C {devices/lab_pin.sym} 1310 1750 0 0 {name=l246 lab=n2n_b2}
T {unit} 1280 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1720 0 0 {name=CN2N23 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 1690 0 0 {name=l247 lab=n2n}
C {devices/lab_pin.sym} 1440 1750 0 0 {name=l248 lab=n2n_b2}
T {unit} 1410 1792 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1570 1720 0 0 {name=MSN2N2 l=0.13u w=11u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1590 1690 2 0 {name=l249 lab=n2n_b2}
C {devices/lab_pin.sym} 1550 1720 0 0 {name=l250 lab=band[2]}
C {devices/lab_pin.sym} 1590 1750 2 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 1590 1720 2 0 {name=l252 lab=vss}
T {4 units of 2.75u} 1540 1814 0 0 0.2 0.2 {}
C {devices/capa.sym} 1770 1720 0 0 {name=cwN2N2 value=0.5f m=1}
C {devices/lab_pin.sym} 1770 1690 0 0 {name=l253 lab=n2n_b2}
C {devices/lab_pin.sym} 1770 1750 0 0 {name=l254 lab=vss}
T {0.5 fF: switch node, 5 um} 1740 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1980 0 0 {name=COUTP00 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1950 0 0 {name=l255 lab=outp}
C {devices/lab_pin.sym} 0 2010 0 0 {name=l256 lab=outp_b0}
T {unit} -30 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 1980 0 0 {name=MSOUTP0 l=0.13u w=2.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 150 1950 2 0 {name=l257 lab=outp_b0}
C {devices/lab_pin.sym} 110 1980 0 0 {name=l258 lab=band[0]}
C {devices/lab_pin.sym} 150 2010 2 0 {name=l259 lab=vss}
C {devices/lab_pin.sym} 150 1980 2 0 {name=l260 lab=vss}
T {1 units of 2.75u} 100 2052 0 0 0.2 0.2 {}
C {devices/capa.sym} 330 1980 0 0 {name=cwOUTP0 value=0.5f m=1}
C {devices/lab_pin.sym} 330 1950 0 0 {name=l261 lab=outp_b0}
C {devices/lab_pin.sym} 330 2010 0 0 {name=l262 lab=vss}
T {0.5 fF: switch node, 5 um} 300 2074 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 1980 0 0 {name=COUTP10 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1950 0 0 {name=l263 lab=outp}
C {devices/lab_pin.sym} 460 2010 0 0 {name=l264 lab=outp_b1}
T {unit} 430 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 590 1980 0 0 {name=COUTP11 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 590 1950 0 0 {name=l265 lab=outp}
C {devices/lab_pin.sym} 590 2010 0 0 {name=l266 lab=outp_b1}
T {unit} 560 2052 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1980 0 0 {name=MSOUTP1 l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1950 2 0 {name=l267 lab=outp_b1}
C {devices/lab_pin.sym} 700 1980 0 0 {name=l268 lab=band[1]}
C {devices/lab_pin.sym} 740 2010 2 0 {name=l269 lab=vss}
C {devices/lab_pin.sym} 740 1980 2 0 {name=l270 lab=vss}
T {2 units of 2.75u} 690 2074 0 0 0.2 0.2 {}
C {devices/capa.sym} 920 1980 0 0 {name=cwOUTP1 value=0.5f m=1}
C {devices/lab_pin.sym} 920 1950 0 0 {name=l271 lab=outp_b1}
C {devices/lab_pin.sym} 920 2010 0 0 {name=l272 lab=vss}
T {0.5 fF: switch node, 5 um} 890 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 1980 0 0 {name=COUTP20 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 1950 0 0 {name=l273 lab=outp}
C {devices/lab_pin.sym} 1050 2010 0 0 {name=l274 lab=outp_b2}
T {unit} 1020 2052 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1180 1980 0 0 {name=COUTP21 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1950 0 0 {name=l275 lab=outp}
C {devices/lab_pin.sym} 1180 2010 0 0 {name=l276 lab=outp_b2}
T {unit} 1150 2074 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1310 1980 0 0 {name=COUTP22 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1310 1950 0 0 {name=l277 lab=outp}
C {devices/lab_pin.sym} 1310 2010 0 0 {name=l278 lab=outp_b2}
T {unit} 1280 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1980 0 0 {name=COUTP23 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 1950 0 0 {name=l279 lab=outp}
C {devices/lab_pin.sym} 1440 2010 0 0 {name=l280 lab=outp_b2}
T {unit} 1410 2052 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1570 1980 0 0 {name=MSOUTP2 l=0.13u w=11u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1590 1950 2 0 {name=l281 lab=outp_b2}
C {devices/lab_pin.sym} 1550 1980 0 0 {name=l282 lab=band[2]}
C {devices/lab_pin.sym} 1590 2010 2 0 {name=l283 lab=vss}
C {devices/lab_pin.sym} 1590 1980 2 0 {name=l284 lab=vss}
T {4 units of 2.75u} 1540 2074 0 0 0.2 0.2 {}
C {devices/capa.sym} 1770 1980 0 0 {name=cwOUTP2 value=0.5f m=1}
C {devices/lab_pin.sym} 1770 1950 0 0 {name=l285 lab=outp_b2}
C {devices/lab_pin.sym} 1770 2010 0 0 {name=l286 lab=vss}
T {0.5 fF: switch node, 5 um} 1740 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2240 0 0 {name=COUTN00 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2210 0 0 {name=l287 lab=outn}
C {devices/lab_pin.sym} 0 2270 0 0 {name=l288 lab=outn_b0}
T {unit} -30 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 2240 0 0 {name=MSOUTN0 l=0.13u w=2.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 150 2210 2 0 {name=l289 lab=outn_b0}
C {devices/lab_pin.sym} 110 2240 0 0 {name=l290 lab=band[0]}
C {devices/lab_pin.sym} 150 2270 2 0 {name=l291 lab=vss}
C {devices/lab_pin.sym} 150 2240 2 0 {name=l292 lab=vss}
T {1 units of 2.75u} 100 2312 0 0 0.2 0.2 {}
C {devices/capa.sym} 330 2240 0 0 {name=cwOUTN0 value=0.5f m=1}
C {devices/lab_pin.sym} 330 2210 0 0 {name=l293 lab=outn_b0}
C {devices/lab_pin.sym} 330 2270 0 0 {name=l294 lab=vss}
T {0.5 fF: switch node, 5 um} 300 2334 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 2240 0 0 {name=COUTN10 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 2210 0 0 {name=l295 lab=outn}
C {devices/lab_pin.sym} 460 2270 0 0 {name=l296 lab=outn_b1}
T {unit} 430 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 590 2240 0 0 {name=COUTN11 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 590 2210 0 0 {name=l297 lab=outn}
C {devices/lab_pin.sym} 590 2270 0 0 {name=l298 lab=outn_b1}
T {unit} 560 2312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2240 0 0 {name=MSOUTN1 l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 2210 2 0 {name=l299 lab=outn_b1}
C {devices/lab_pin.sym} 700 2240 0 0 {name=l300 lab=band[1]}
C {devices/lab_pin.sym} 740 2270 2 0 {name=l301 lab=vss}
C {devices/lab_pin.sym} 740 2240 2 0 {name=l302 lab=vss}
T {2 units of 2.75u} 690 2334 0 0 0.2 0.2 {}
C {devices/capa.sym} 920 2240 0 0 {name=cwOUTN1 value=0.5f m=1}
C {devices/lab_pin.sym} 920 2210 0 0 {name=l303 lab=outn_b1}
C {devices/lab_pin.sym} 920 2270 0 0 {name=l304 lab=vss}
T {0.5 fF: switch node, 5 um} 890 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 2240 0 0 {name=COUTN20 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 2210 0 0 {name=l305 lab=outn}
C {devices/lab_pin.sym} 1050 2270 0 0 {name=l306 lab=outn_b2}
T {unit} 1020 2312 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1180 2240 0 0 {name=COUTN21 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2210 0 0 {name=l307 lab=outn}
C {devices/lab_pin.sym} 1180 2270 0 0 {name=l308 lab=outn_b2}
T {unit} 1150 2334 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1310 2240 0 0 {name=COUTN22 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1310 2210 0 0 {name=l309 lab=outn}
C {devices/lab_pin.sym} 1310 2270 0 0 {name=l310 lab=outn_b2}
T {unit} 1280 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 2240 0 0 {name=COUTN23 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 2210 0 0 {name=l311 lab=outn}
C {devices/lab_pin.sym} 1440 2270 0 0 {name=l312 lab=outn_b2}
T {unit} 1410 2312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1570 2240 0 0 {name=MSOUTN2 l=0.13u w=11u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1590 2210 2 0 {name=l313 lab=outn_b2}
C {devices/lab_pin.sym} 1550 2240 0 0 {name=l314 lab=band[2]}
C {devices/lab_pin.sym} 1590 2270 2 0 {name=l315 lab=vss}
C {devices/lab_pin.sym} 1590 2240 2 0 {name=l316 lab=vss}
T {4 units of 2.75u} 1540 2334 0 0 0.2 0.2 {}
C {devices/capa.sym} 1770 2240 0 0 {name=cwOUTN2 value=0.5f m=1}
C {devices/lab_pin.sym} 1770 2210 0 0 {name=l317 lab=outn_b2}
C {devices/lab_pin.sym} 1770 2270 0 0 {name=l318 lab=vss}
T {0.5 fF: switch node, 5 um} 1740 2290 0 0 0.2 0.2 {}
T {REPLICA BIAS} -40 2460 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2580 0 0 {name=MTR l=0.5u w=6.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2550 2 0 {name=l319 lab=tailr}
C {devices/lab_pin.sym} -20 2580 0 0 {name=l320 lab=vbn}
C {devices/lab_pin.sym} 20 2610 2 0 {name=l321 lab=vss}
C {devices/lab_pin.sym} 20 2580 2 0 {name=l322 lab=vss}
T {half-size replica at the same density} -30 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2580 0 0 {name=MAR l=0.26u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2550 2 0 {name=l323 lab=rep}
C {devices/lab_pin.sym} 180 2580 0 0 {name=l324 lab=vdd}
C {devices/lab_pin.sym} 220 2610 2 0 {name=l325 lab=tailr}
C {devices/lab_pin.sym} 220 2580 2 0 {name=l326 lab=vss}
T {half of MA1} 170 2652 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2580 0 0 {name=MDR l=0.26u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2550 2 0 {name=l327 lab=vdd}
C {devices/lab_pin.sym} 380 2580 0 0 {name=l328 lab=rep}
C {devices/lab_pin.sym} 420 2610 2 0 {name=l329 lab=rep}
C {devices/lab_pin.sym} 420 2580 2 0 {name=l330 lab=vdd}
T {half of MD1P} 370 2674 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2580 0 0 {name=MLR l=0.26u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2550 2 0 {name=l331 lab=vdd}
C {devices/lab_pin.sym} 580 2580 0 0 {name=l332 lab=vctrl}
C {devices/lab_pin.sym} 620 2610 2 0 {name=l333 lab=rep}
C {devices/lab_pin.sym} 620 2580 2 0 {name=l334 lab=vdd}
T {gate on vctrl, so the amplifier sets the low level to vctrl} 570 2630 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 2580 0 0 {name=cwrep value=3f m=1}
C {devices/lab_pin.sym} 800 2550 0 0 {name=l335 lab=rep}
C {devices/lab_pin.sym} 800 2610 0 0 {name=l336 lab=vss}
T {3 fF: replica node, 30 um} 770 2652 0 0 0.2 0.2 {}
C {devices/capa.sym} 930 2580 0 0 {name=cwtr value=1f m=1}
C {devices/lab_pin.sym} 930 2550 0 0 {name=l337 lab=tailr}
C {devices/lab_pin.sym} 930 2610 0 0 {name=l338 lab=vss}
T {1 fF: 10 um} 900 2674 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 2580 0 0 {name=MTV l=0.5u w=13.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 2550 2 0 {name=l339 lab=tailv}
C {devices/lab_pin.sym} 1040 2580 0 0 {name=l340 lab=vbn}
C {devices/lab_pin.sym} 1080 2610 2 0 {name=l341 lab=vss}
C {devices/lab_pin.sym} 1080 2580 2 0 {name=l342 lab=vss}
T {full-size half stage drives vbp at about 480 ohm} 1030 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2580 0 0 {name=MAV l=0.26u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 2550 2 0 {name=l343 lab=vbp}
C {devices/lab_pin.sym} 1240 2580 0 0 {name=l344 lab=vdd}
C {devices/lab_pin.sym} 1280 2610 2 0 {name=l345 lab=tailv}
C {devices/lab_pin.sym} 1280 2580 2 0 {name=l346 lab=vss}
T {same as MA1} 1230 2652 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2580 0 0 {name=MDV l=0.26u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 2550 2 0 {name=l347 lab=vdd}
C {devices/lab_pin.sym} 1440 2580 0 0 {name=l348 lab=vbp}
C {devices/lab_pin.sym} 1480 2610 2 0 {name=l349 lab=vbp}
C {devices/lab_pin.sym} 1480 2580 2 0 {name=l350 lab=vdd}
T {both loads diode-connected to copy vctrl onto vbp} 1430 2674 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 2580 0 0 {name=MLV l=0.26u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 2550 2 0 {name=l351 lab=vdd}
C {devices/lab_pin.sym} 1640 2580 0 0 {name=l352 lab=vbp}
C {devices/lab_pin.sym} 1680 2610 2 0 {name=l353 lab=vbp}
C {devices/lab_pin.sym} 1680 2580 2 0 {name=l354 lab=vdd}
T {same as MD1P} 1630 2630 0 0 0.2 0.2 {}
C {devices/capa.sym} 1860 2580 0 0 {name=cwtv value=1f m=1}
C {devices/lab_pin.sym} 1860 2550 0 0 {name=l355 lab=tailv}
C {devices/lab_pin.sym} 1860 2610 0 0 {name=l356 lab=vss}
T {1 fF: 10 um} 1830 2652 0 0 0.2 0.2 {}
T {AMPLIFIER} -40 2800 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2920 0 0 {name=MOT l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2890 2 0 {name=l357 lab=vdd}
C {devices/lab_pin.sym} -20 2920 0 0 {name=l358 lab=enb}
C {devices/lab_pin.sym} 20 2950 2 0 {name=l359 lab=optail}
C {devices/lab_pin.sym} 20 2920 2 0 {name=l360 lab=vdd}
T {2u/1u: fixed tail of 9 to 24 uA. A tail on vbp let the loop stall near zero current for 40 ns.} -30 2970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2920 0 0 {name=MOA l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2890 2 0 {name=l361 lab=optail}
C {devices/lab_pin.sym} 180 2920 0 0 {name=l362 lab=rep}
C {devices/lab_pin.sym} 220 2950 2 0 {name=l363 lab=opx}
C {devices/lab_pin.sym} 220 2920 2 0 {name=l364 lab=vdd}
T {PMOS pair for vctrl down to 0.4 V} 170 2992 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2920 0 0 {name=MOB l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2890 2 0 {name=l365 lab=optail}
C {devices/lab_pin.sym} 380 2920 0 0 {name=l366 lab=vctrl}
C {devices/lab_pin.sym} 420 2950 2 0 {name=l367 lab=vbn}
C {devices/lab_pin.sym} 420 2920 2 0 {name=l368 lab=vdd}
T {same as MOA} 370 3014 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2920 0 0 {name=MOM l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2890 2 0 {name=l369 lab=opx}
C {devices/lab_pin.sym} 580 2920 0 0 {name=l370 lab=opx}
C {devices/lab_pin.sym} 620 2950 2 0 {name=l371 lab=vss}
C {devices/lab_pin.sym} 620 2920 2 0 {name=l372 lab=vss}
T {mirror load, long L for gain} 570 2970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2920 0 0 {name=MON l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2890 2 0 {name=l373 lab=vbn}
C {devices/lab_pin.sym} 780 2920 0 0 {name=l374 lab=opx}
C {devices/lab_pin.sym} 820 2950 2 0 {name=l375 lab=vss}
C {devices/lab_pin.sym} 820 2920 2 0 {name=l376 lab=vss}
T {same as MOM} 770 2992 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 2920 0 0 {name=cwvbn value=20f m=1}
C {devices/lab_pin.sym} 1000 2890 0 0 {name=l377 lab=vbn}
C {devices/lab_pin.sym} 1000 2950 0 0 {name=l378 lab=vss}
T {20 fF: vbn to five tails and the port, 200 um} 970 3014 0 0 0.2 0.2 {}
C {devices/capa.sym} 1130 2920 0 0 {name=cwvbp value=15f m=1}
C {devices/lab_pin.sym} 1130 2890 0 0 {name=l379 lab=vbp}
C {devices/lab_pin.sym} 1130 2950 0 0 {name=l380 lab=vss}
T {15 fF: vbp to six loads and the port, 150 um} 1100 2970 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 2920 0 0 {name=cwopx value=0.5f m=1}
C {devices/lab_pin.sym} 1260 2890 0 0 {name=l381 lab=opx}
C {devices/lab_pin.sym} 1260 2950 0 0 {name=l382 lab=vss}
T {0.5 fF: 5 um} 1230 2992 0 0 0.2 0.2 {}
C {devices/capa.sym} 1390 2920 0 0 {name=cwopt value=0.5f m=1}
C {devices/lab_pin.sym} 1390 2890 0 0 {name=l383 lab=optail}
C {devices/lab_pin.sym} 1390 2950 0 0 {name=l384 lab=vss}
T {0.5 fF: 5 um} 1360 3014 0 0 0.2 0.2 {}
T {ENABLE AND START-UP} -40 3140 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3260 0 0 {name=MEP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3230 2 0 {name=l385 lab=vdd}
C {devices/lab_pin.sym} -20 3260 0 0 {name=l386 lab=en}
C {devices/lab_pin.sym} 20 3290 2 0 {name=l387 lab=enb}
C {devices/lab_pin.sym} 20 3260 2 0 {name=l388 lab=vdd}
T {enable inverter, static load only} -30 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3260 0 0 {name=MEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 3230 2 0 {name=l389 lab=enb}
C {devices/lab_pin.sym} 180 3260 0 0 {name=l390 lab=en}
C {devices/lab_pin.sym} 220 3290 2 0 {name=l391 lab=vss}
C {devices/lab_pin.sym} 220 3260 2 0 {name=l392 lab=vss}
T {minimum size} 170 3332 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3260 0 0 {name=MOFFN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3230 2 0 {name=l393 lab=vbn}
C {devices/lab_pin.sym} 380 3260 0 0 {name=l394 lab=enb}
C {devices/lab_pin.sym} 420 3290 2 0 {name=l395 lab=vss}
C {devices/lab_pin.sym} 420 3260 2 0 {name=l396 lab=vss}
T {vbn to vss when disabled} 370 3354 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3260 0 0 {name=MOFFP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 3230 2 0 {name=l397 lab=vdd}
C {devices/lab_pin.sym} 580 3260 0 0 {name=l398 lab=en}
C {devices/lab_pin.sym} 620 3290 2 0 {name=l399 lab=vbp}
C {devices/lab_pin.sym} 620 3260 2 0 {name=l400 lab=vdd}
T {vbp to vdd when disabled} 570 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3260 0 0 {name=MSP l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3230 2 0 {name=l401 lab=vdd}
C {devices/lab_pin.sym} 780 3260 0 0 {name=l402 lab=enb}
C {devices/lab_pin.sym} 820 3290 2 0 {name=l403 lab=kick}
C {devices/lab_pin.sym} 820 3260 2 0 {name=l404 lab=vdd}
T {0.15u/6u: weak pull-up, under 1 uA} 770 3332 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3260 0 0 {name=MSS l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 3230 2 0 {name=l405 lab=kick}
C {devices/lab_pin.sym} 980 3260 0 0 {name=l406 lab=vbn}
C {devices/lab_pin.sym} 1020 3290 2 0 {name=l407 lab=vss}
C {devices/lab_pin.sym} 1020 3260 2 0 {name=l408 lab=vss}
T {drops the kick near vbn = 0.3 V} 970 3354 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3260 0 0 {name=MSC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3230 2 0 {name=l409 lab=kick}
C {devices/lab_pin.sym} 1180 3260 0 0 {name=l410 lab=enb}
C {devices/lab_pin.sym} 1220 3290 2 0 {name=l411 lab=vss}
C {devices/lab_pin.sym} 1220 3260 2 0 {name=l412 lab=vss}
T {holds the kick off when disabled} 1170 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3260 0 0 {name=MSK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 3230 2 0 {name=l413 lab=vdd}
C {devices/lab_pin.sym} 1380 3260 0 0 {name=l414 lab=kick}
C {devices/lab_pin.sym} 1420 3290 2 0 {name=l415 lab=vbn}
C {devices/lab_pin.sym} 1420 3260 2 0 {name=l416 lab=vss}
T {lifts vbn out of the zero-current state} 1370 3332 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 3260 0 0 {name=cwkick value=0.5f m=1}
C {devices/lab_pin.sym} 1600 3230 0 0 {name=l417 lab=kick}
C {devices/lab_pin.sym} 1600 3290 0 0 {name=l418 lab=vss}
T {0.5 fF: 5 um} 1570 3354 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=vctrl}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=band[2]}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=band[1]}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=band[0]}
C {devices/ipin.sym} -300 320 0 0 {name=p9 lab=en}
C {devices/opin.sym} -300 360 0 0 {name=p10 lab=outp}
C {devices/opin.sym} -300 400 0 0 {name=p11 lab=outn}
