v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Drawn by tools/schematics/draw_pfd.py; edit the script, not this file.} -300 -500 0 0 0.3 0.3 {}
T {INPUT GATING, PFD AND RESET} 0 -80 0 0 0.4 0.4 {}
T {LOCK WINDOW AND LATE} 0 620 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 100 60 0 0 {name=xenbuf VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 60 60 0 0 {name=l1 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 140 60 0 1 {name=l2 sig_type=std_logic lab=en_i}
T {buf_1: en_i drives six cell inputs} 10 120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_lgcp_1.sym} 100 280 0 0 {name=xrefgate VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 10 270 0 0 {name=l3 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 10 290 0 0 {name=l4 sig_type=std_logic lab=en_i}
C {devices/lab_pin.sym} 190 270 0 1 {name=l5 sig_type=std_logic lab=ref_i}
T {lgcp_1: glitch-free gate, en latched while ref is low} 10 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_lgcp_1.sym} 100 500 0 0 {name=xdivgate VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 10 490 0 0 {name=l6 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 10 510 0 0 {name=l7 sig_type=std_logic lab=en_i}
C {devices/lab_pin.sym} 190 490 0 1 {name=l8 sig_type=std_logic lab=div_i}
T {lgcp_1: copy of the ref gate to match the two paths} 10 560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 520 280 0 0 {name=xupff VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 430 260 0 0 {name=l9 sig_type=std_logic lab=ref_i}
C {devices/lab_pin.sym} 430 280 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 430 300 0 0 {name=l11 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 610 260 0 1 {name=l12 sig_type=std_logic lab=up_q}
C {devices/lab_pin.sym} 610 280 0 1 {name=l13 sig_type=std_logic lab=up_qn}
T {dfrbp_1: D tied high} 430 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 520 500 0 0 {name=xdnff VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 430 480 0 0 {name=l14 sig_type=std_logic lab=div_i}
C {devices/lab_pin.sym} 430 500 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 430 520 0 0 {name=l16 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 610 480 0 1 {name=l17 sig_type=std_logic lab=dn_q}
C {devices/lab_pin.sym} 610 500 0 1 {name=l18 sig_type=std_logic lab=dn_qn}
T {dfrbp_1: D tied high} 430 560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 940 60 0 0 {name=xrstnand VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 880 40 0 0 {name=l19 sig_type=std_logic lab=up_q}
C {devices/lab_pin.sym} 880 80 0 0 {name=l20 sig_type=std_logic lab=dn_q}
C {devices/lab_pin.sym} 1000 60 0 1 {name=l21 sig_type=std_logic lab=reset_n}
T {nand2_1: both pulses high} 850 120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1360 60 0 0 {name=xrstdly VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1320 60 0 0 {name=l22 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 1400 60 0 1 {name=l23 sig_type=std_logic lab=reset_d}
T {dlygate4sd1_1: reset path 0.53 ns at typical, 0.38 to 0.74 ns over corners} 1270 120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1780 60 0 0 {name=xrstand VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1720 40 0 0 {name=l24 sig_type=std_logic lab=reset_d}
C {devices/lab_pin.sym} 1720 80 0 0 {name=l25 sig_type=std_logic lab=en_i}
C {devices/lab_pin.sym} 1840 60 0 1 {name=l26 sig_type=std_logic lab=reset_b}
T {and2_1: holds both flip-flops reset while en is low} 1690 120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1360 280 0 0 {name=xupinv VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1320 280 0 0 {name=l27 sig_type=std_logic lab=up_qn}
C {devices/lab_pin.sym} 1400 280 0 1 {name=l28 sig_type=std_logic lab=up}
T {inv_2: 20 fF pump gate, kept weak to wait for upb} 1270 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 1780 280 0 0 {name=xupbbuf VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1740 280 0 0 {name=l29 sig_type=std_logic lab=up_qn}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l30 sig_type=std_logic lab=upb}
T {buf_16: two stages from Q_N, its input load slows up to match} 1690 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1360 500 0 0 {name=xdninv VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1320 500 0 0 {name=l31 sig_type=std_logic lab=dn_qn}
C {devices/lab_pin.sym} 1400 500 0 1 {name=l32 sig_type=std_logic lab=dn}
T {inv_2: 20 fF pump gate, kept weak to wait for dnb} 1270 560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 1780 500 0 0 {name=xdnbbuf VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1740 500 0 0 {name=l33 sig_type=std_logic lab=dn_qn}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l34 sig_type=std_logic lab=dnb}
T {buf_16: two stages from Q_N, its input load slows dn to match} 1690 560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 100 720 0 0 {name=xrefwin1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 60 720 0 0 {name=l35 sig_type=std_logic lab=ref_i}
C {devices/lab_pin.sym} 140 720 0 1 {name=l36 sig_type=std_logic lab=ref_w1}
T {dlygate4sd3_1: 0.41 ns of the window delay} 10 780 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 520 720 0 0 {name=xrefwin2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 480 720 0 0 {name=l37 sig_type=std_logic lab=ref_w1}
C {devices/lab_pin.sym} 560 720 0 1 {name=l38 sig_type=std_logic lab=ref_w}
T {dlygate4sd1_1: window 0.39 ns at typical, kept under 0.6 ns at slow} 430 780 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 100 940 0 0 {name=xdivwin1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 60 940 0 0 {name=l39 sig_type=std_logic lab=div_i}
C {devices/lab_pin.sym} 140 940 0 1 {name=l40 sig_type=std_logic lab=div_w1}
T {dlygate4sd3_1: same chain as ref} 10 1000 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 520 940 0 0 {name=xdivwin2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 480 940 0 0 {name=l41 sig_type=std_logic lab=div_w1}
C {devices/lab_pin.sym} 560 940 0 1 {name=l42 sig_type=std_logic lab=div_w}
T {dlygate4sd1_1: same chain as ref} 430 1000 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 940 720 0 0 {name=xrefinv VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 900 720 0 0 {name=l43 sig_type=std_logic lab=ref_i}
C {devices/lab_pin.sym} 980 720 0 1 {name=l44 sig_type=std_logic lab=ref_n}
T {inv_1: samples are high when late} 850 780 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 940 940 0 0 {name=xdivinv VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 900 940 0 0 {name=l45 sig_type=std_logic lab=div_i}
C {devices/lab_pin.sym} 980 940 0 1 {name=l46 sig_type=std_logic lab=div_n}
T {inv_1: same as ref_n} 850 1000 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1360 720 0 0 {name=xlateref VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1270 700 0 0 {name=l47 sig_type=std_logic lab=ref_w}
C {devices/lab_pin.sym} 1270 720 0 0 {name=l48 sig_type=std_logic lab=div_n}
C {devices/lab_pin.sym} 1270 740 0 0 {name=l49 sig_type=std_logic lab=en_i}
C {devices/lab_pin.sym} 1450 700 0 1 {name=l50 sig_type=std_logic lab=div_late}
C {devices/lab_pin.sym} 1450 720 0 1 {name=l51 sig_type=std_logic lab=div_late_n}
T {dfrbp_1: div still low one window after ref} 1270 780 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1360 940 0 0 {name=xlatediv VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1270 920 0 0 {name=l52 sig_type=std_logic lab=div_w}
C {devices/lab_pin.sym} 1270 940 0 0 {name=l53 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 1270 960 0 0 {name=l54 sig_type=std_logic lab=en_i}
C {devices/lab_pin.sym} 1450 920 0 1 {name=l55 sig_type=std_logic lab=ref_late}
C {devices/lab_pin.sym} 1450 940 0 1 {name=l56 sig_type=std_logic lab=ref_late_n}
T {dfrbp_1: ref still low one window after div} 1270 1000 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1780 720 0 0 {name=xlateor VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1720 700 0 0 {name=l57 sig_type=std_logic lab=div_late}
C {devices/lab_pin.sym} 1720 740 0 0 {name=l58 sig_type=std_logic lab=ref_late}
C {devices/lab_pin.sym} 1840 720 0 1 {name=l59 sig_type=std_logic lab=late_d}
T {or2_1: either edge late} 1690 780 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2200 720 0 0 {name=xlateff VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2110 700 0 0 {name=l60 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 2110 720 0 0 {name=l61 sig_type=std_logic lab=late_d}
C {devices/lab_pin.sym} 2110 740 0 0 {name=l62 sig_type=std_logic lab=en_i}
C {devices/lab_pin.sym} 2290 700 0 1 {name=l63 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 2290 720 0 1 {name=l64 sig_type=std_logic lab=late_n}
T {dfrbp_1: on the ref falling edge, so late is still at the rising edge} 2110 780 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} 0 1280 0 0 0.4 0.4 {}
C {devices/capa.sym} 100 1380 0 0 {name=cwref m=1 value=1.5f}
C {devices/lab_pin.sym} 100 1350 0 0 {name=l65 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 100 1410 0 0 {name=l66 sig_type=std_logic lab=vss}
T {15 um} 120 1370 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 1380 0 0 {name=cwdiv m=1 value=1.5f}
C {devices/lab_pin.sym} 320 1350 0 0 {name=l67 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 320 1410 0 0 {name=l68 sig_type=std_logic lab=vss}
T {15 um} 340 1370 0 0 0.2 0.2 {}
C {devices/capa.sym} 540 1380 0 0 {name=cwen m=1 value=1f}
C {devices/lab_pin.sym} 540 1350 0 0 {name=l69 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 540 1410 0 0 {name=l70 sig_type=std_logic lab=vss}
T {10 um} 560 1370 0 0 0.2 0.2 {}
C {devices/capa.sym} 760 1380 0 0 {name=cwen_i m=1 value=4f}
C {devices/lab_pin.sym} 760 1350 0 0 {name=l71 sig_type=std_logic lab=en_i}
C {devices/lab_pin.sym} 760 1410 0 0 {name=l72 sig_type=std_logic lab=vss}
T {40 um} 780 1370 0 0 0.2 0.2 {}
C {devices/capa.sym} 980 1380 0 0 {name=cwref_i m=1 value=2.5f}
C {devices/lab_pin.sym} 980 1350 0 0 {name=l73 sig_type=std_logic lab=ref_i}
C {devices/lab_pin.sym} 980 1410 0 0 {name=l74 sig_type=std_logic lab=vss}
T {25 um} 1000 1370 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1380 0 0 {name=cwdiv_i m=1 value=2.5f}
C {devices/lab_pin.sym} 1200 1350 0 0 {name=l75 sig_type=std_logic lab=div_i}
C {devices/lab_pin.sym} 1200 1410 0 0 {name=l76 sig_type=std_logic lab=vss}
T {25 um} 1220 1370 0 0 0.2 0.2 {}
C {devices/capa.sym} 1420 1380 0 0 {name=cwup_q m=1 value=1f}
C {devices/lab_pin.sym} 1420 1350 0 0 {name=l77 sig_type=std_logic lab=up_q}
C {devices/lab_pin.sym} 1420 1410 0 0 {name=l78 sig_type=std_logic lab=vss}
T {10 um} 1440 1370 0 0 0.2 0.2 {}
C {devices/capa.sym} 1640 1380 0 0 {name=cwdn_q m=1 value=1.5f}
C {devices/lab_pin.sym} 1640 1350 0 0 {name=l79 sig_type=std_logic lab=dn_q}
C {devices/lab_pin.sym} 1640 1410 0 0 {name=l80 sig_type=std_logic lab=vss}
T {15 um} 1660 1370 0 0 0.2 0.2 {}
C {devices/capa.sym} 1860 1380 0 0 {name=cwup_qn m=1 value=1f}
C {devices/lab_pin.sym} 1860 1350 0 0 {name=l81 sig_type=std_logic lab=up_qn}
C {devices/lab_pin.sym} 1860 1410 0 0 {name=l82 sig_type=std_logic lab=vss}
T {10 um} 1880 1370 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 1540 0 0 {name=cwdn_qn m=1 value=1f}
C {devices/lab_pin.sym} 100 1510 0 0 {name=l83 sig_type=std_logic lab=dn_qn}
C {devices/lab_pin.sym} 100 1570 0 0 {name=l84 sig_type=std_logic lab=vss}
T {10 um} 120 1530 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 1540 0 0 {name=cwreset_n m=1 value=0.5f}
C {devices/lab_pin.sym} 320 1510 0 0 {name=l85 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l86 sig_type=std_logic lab=vss}
T {5 um} 340 1530 0 0 0.2 0.2 {}
C {devices/capa.sym} 540 1540 0 0 {name=cwreset_d m=1 value=0.5f}
C {devices/lab_pin.sym} 540 1510 0 0 {name=l87 sig_type=std_logic lab=reset_d}
C {devices/lab_pin.sym} 540 1570 0 0 {name=l88 sig_type=std_logic lab=vss}
T {5 um} 560 1530 0 0 0.2 0.2 {}
C {devices/capa.sym} 760 1540 0 0 {name=cwreset_b m=1 value=2f}
C {devices/lab_pin.sym} 760 1510 0 0 {name=l89 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 760 1570 0 0 {name=l90 sig_type=std_logic lab=vss}
T {20 um} 780 1530 0 0 0.2 0.2 {}
C {devices/capa.sym} 980 1540 0 0 {name=cwup m=1 value=1f}
C {devices/lab_pin.sym} 980 1510 0 0 {name=l91 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 980 1570 0 0 {name=l92 sig_type=std_logic lab=vss}
T {10 um} 1000 1530 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1540 0 0 {name=cwupb m=1 value=1f}
C {devices/lab_pin.sym} 1200 1510 0 0 {name=l93 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l94 sig_type=std_logic lab=vss}
T {10 um} 1220 1530 0 0 0.2 0.2 {}
C {devices/capa.sym} 1420 1540 0 0 {name=cwdn m=1 value=1f}
C {devices/lab_pin.sym} 1420 1510 0 0 {name=l95 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=l96 sig_type=std_logic lab=vss}
T {10 um} 1440 1530 0 0 0.2 0.2 {}
C {devices/capa.sym} 1640 1540 0 0 {name=cwdnb m=1 value=1f}
C {devices/lab_pin.sym} 1640 1510 0 0 {name=l97 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1640 1570 0 0 {name=l98 sig_type=std_logic lab=vss}
T {10 um} 1660 1530 0 0 0.2 0.2 {}
C {devices/capa.sym} 1860 1540 0 0 {name=cwref_w1 m=1 value=0.5f}
C {devices/lab_pin.sym} 1860 1510 0 0 {name=l99 sig_type=std_logic lab=ref_w1}
C {devices/lab_pin.sym} 1860 1570 0 0 {name=l100 sig_type=std_logic lab=vss}
T {5 um} 1880 1530 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 1700 0 0 {name=cwref_w m=1 value=1f}
C {devices/lab_pin.sym} 100 1670 0 0 {name=l101 sig_type=std_logic lab=ref_w}
C {devices/lab_pin.sym} 100 1730 0 0 {name=l102 sig_type=std_logic lab=vss}
T {10 um} 120 1690 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 1700 0 0 {name=cwdiv_w1 m=1 value=0.5f}
C {devices/lab_pin.sym} 320 1670 0 0 {name=l103 sig_type=std_logic lab=div_w1}
C {devices/lab_pin.sym} 320 1730 0 0 {name=l104 sig_type=std_logic lab=vss}
T {5 um} 340 1690 0 0 0.2 0.2 {}
C {devices/capa.sym} 540 1700 0 0 {name=cwdiv_w m=1 value=1f}
C {devices/lab_pin.sym} 540 1670 0 0 {name=l105 sig_type=std_logic lab=div_w}
C {devices/lab_pin.sym} 540 1730 0 0 {name=l106 sig_type=std_logic lab=vss}
T {10 um} 560 1690 0 0 0.2 0.2 {}
C {devices/capa.sym} 760 1700 0 0 {name=cwref_n m=1 value=2.5f}
C {devices/lab_pin.sym} 760 1670 0 0 {name=l107 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 760 1730 0 0 {name=l108 sig_type=std_logic lab=vss}
T {25 um} 780 1690 0 0 0.2 0.2 {}
C {devices/capa.sym} 980 1700 0 0 {name=cwdiv_n m=1 value=1.5f}
C {devices/lab_pin.sym} 980 1670 0 0 {name=l109 sig_type=std_logic lab=div_n}
C {devices/lab_pin.sym} 980 1730 0 0 {name=l110 sig_type=std_logic lab=vss}
T {15 um} 1000 1690 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1700 0 0 {name=cwdiv_late m=1 value=1f}
C {devices/lab_pin.sym} 1200 1670 0 0 {name=l111 sig_type=std_logic lab=div_late}
C {devices/lab_pin.sym} 1200 1730 0 0 {name=l112 sig_type=std_logic lab=vss}
T {10 um} 1220 1690 0 0 0.2 0.2 {}
C {devices/capa.sym} 1420 1700 0 0 {name=cwref_late m=1 value=1f}
C {devices/lab_pin.sym} 1420 1670 0 0 {name=l113 sig_type=std_logic lab=ref_late}
C {devices/lab_pin.sym} 1420 1730 0 0 {name=l114 sig_type=std_logic lab=vss}
T {10 um} 1440 1690 0 0 0.2 0.2 {}
C {devices/capa.sym} 1640 1700 0 0 {name=cwlate_d m=1 value=0.5f}
C {devices/lab_pin.sym} 1640 1670 0 0 {name=l115 sig_type=std_logic lab=late_d}
C {devices/lab_pin.sym} 1640 1730 0 0 {name=l116 sig_type=std_logic lab=vss}
T {5 um} 1660 1690 0 0 0.2 0.2 {}
C {devices/capa.sym} 1860 1700 0 0 {name=cwlate m=1 value=1f}
C {devices/lab_pin.sym} 1860 1670 0 0 {name=l117 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1860 1730 0 0 {name=l118 sig_type=std_logic lab=vss}
T {10 um} 1880 1690 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 60 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 90 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -200 150 0 0 {name=p4 lab=div}
C {devices/ipin.sym} -200 180 0 0 {name=p5 lab=en}
C {devices/opin.sym} -200 210 0 0 {name=p6 lab=up}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=upb}
C {devices/opin.sym} -200 270 0 0 {name=p8 lab=dn}
C {devices/opin.sym} -200 300 0 0 {name=p9 lab=dnb}
C {devices/opin.sym} -200 330 0 0 {name=p10 lab=late}
