v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PHASE DETECTOR} 0 -260 0 0 0.4 0.4 {}
T {LOCK WINDOW} 300 660 0 0 0.4 0.4 {}
T {glitch-free gates, en latched while the clock is low} 310 -60 0 0 0.2 0.2 {}
T {buf_1: en_i drives six cell inputs} 80 140 0 0 0.2 0.2 {}
T {dfrbp_1, D tied high} 740 -40 0 0 0.2 0.2 {}
T {nand2_1: both pulses high} 1040 120 0 0 0.2 0.2 {}
T {dlygate4sd1_1: reset path 0.55 ns at typical,
0.39 to 0.77 ns over corners} 1180 260 0 0 0.2 0.2 {}
T {and2_1: holds both flip-flops
reset while en is low} 1420 140 0 0 0.2 0.2 {}
T {inv_2: 20 fF pump gate, kept weak to wait for upb} 1600 -180 0 0 0.2 0.2 {}
T {buf_16: two stages from Q_N, its input load slows up to match} 1600 -150 0 0 0.2 0.2 {}
T {inv_2 and buf_16: as on the up side} 1600 600 0 0 0.2 0.2 {}
T {dlygate4sd3_1 (0.41 ns) and dlygate4sd1_1:
window 0.38 ns at typical, kept under 0.6 ns at slow} 700 660 0 0 0.2 0.2 {}
T {same chain as ref} 700 960 0 0 0.2 0.2 {}
T {inv_1: samples are high when late,
and ref_n clocks late on the ref falling edge} 700 890 0 0 0.2 0.2 {}
T {dfrbp_1: div still low one window after ref} 1130 660 0 0 0.2 0.2 {}
T {dfrbp_1: ref still low one window after div} 1130 1100 0 0 0.2 0.2 {}
T {wire loads: about 0.1 fF/um of Metal1-2 route, length beside each} 0 1320 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -140 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 0 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} 0 400 0 0 {name=p4 lab=div}
C {devices/ipin.sym} 0 200 0 0 {name=p5 lab=en}
C {devices/opin.sym} 1800 20 0 0 {name=p6 lab=up}
C {devices/opin.sym} 1800 -80 0 0 {name=p7 lab=upb}
C {devices/opin.sym} 1800 420 0 0 {name=p8 lab=dn}
C {devices/opin.sym} 1800 520 0 0 {name=p9 lab=dnb}
C {devices/opin.sym} 2760 980 0 0 {name=p10 lab=late}
N 0 0 310 0 {}
N 0 200 100 200 {}
N 0 400 310 400 {}
N 180 200 260 200 {}
N 260 20 260 1260 {}
N 260 20 310 20 {}
N 260 420 310 420 {}
N 490 0 710 0 {}
N 490 400 710 400 {}
N 690 20 710 20 {}
N 690 420 710 420 {}
N 890 0 960 0 {}
N 960 0 960 180 {}
N 960 180 1040 180 {}
N 920 100 960 100 {}
N 890 400 960 400 {}
N 960 400 960 220 {}
N 960 220 1040 220 {}
N 960 320 1000 320 {}
N 1160 200 1240 200 {}
N 1320 200 1400 200 {}
N 1520 220 1520 520 {}
N 1520 520 660 520 {}
N 660 40 660 520 {}
N 660 40 710 40 {}
N 660 440 710 440 {}
N 260 620 1380 620 {}
N 1380 620 1380 240 {}
N 1380 240 1400 240 {}
N 890 20 1600 20 {}
N 1560 20 1560 -80 {}
N 1560 -80 1600 -80 {}
N 1680 20 1800 20 {}
N 1680 -80 1800 -80 {}
N 890 420 1600 420 {}
N 1560 420 1560 520 {}
N 1560 520 1600 520 {}
N 1680 420 1800 420 {}
N 1680 520 1800 520 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 140 200 0 0 {name=xenbuf VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_lgcp_1.sym} 400 10 0 0 {name=xrefgate VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_lgcp_1.sym} 400 410 0 0 {name=xdivgate VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 20 0 0 {name=xupff VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 420 0 0 {name=xdnff VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 690 20 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 690 420 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1100 200 0 0 {name=xrstnand VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1280 200 0 0 {name=xrstdly VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1460 220 0 0 {name=xrstand VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1640 20 0 0 {name=xupinv VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_buf_16.sym} 1640 -80 0 0 {name=xupbbuf VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1640 420 0 0 {name=xdninv VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_buf_16.sym} 1640 520 0 0 {name=xdnbbuf VDD=vdd VSS=vss prefix=sg13g2_ }
N 600 0 600 860 {}
N 580 400 580 1140 {}
N 600 740 700 740 {}
N 780 740 860 740 {}
N 940 740 1110 740 {}
N 600 860 700 860 {}
N 780 860 1050 860 {}
N 1050 860 1050 1040 {}
N 1050 1040 1110 1040 {}
N 580 1020 700 1020 {}
N 780 1020 860 1020 {}
N 940 1020 1110 1020 {}
N 580 1140 700 1140 {}
N 780 1140 1070 1140 {}
N 1070 1140 1070 760 {}
N 1070 760 1110 760 {}
N 260 1260 2460 1260 {}
N 1090 1260 1090 780 {}
N 1090 780 1110 780 {}
N 1090 1060 1110 1060 {}
N 1290 740 2180 740 {}
N 2180 740 2180 940 {}
N 2180 940 2240 940 {}
N 1290 1020 2160 1020 {}
N 2160 1020 2160 980 {}
N 2160 980 2240 980 {}
N 2360 1000 2470 1000 {}
N 1030 860 1030 680 {}
N 1030 680 2450 680 {}
N 2450 680 2450 980 {}
N 2450 980 2470 980 {}
N 2650 980 2760 980 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 740 740 0 0 {name=xrefwin1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 900 740 0 0 {name=xrefwin2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 740 860 0 0 {name=xrefinv VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 740 1020 0 0 {name=xdivwin1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 900 1020 0 0 {name=xdivwin2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 740 1140 0 0 {name=xdivinv VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 760 0 0 {name=xlateref VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 1040 0 0 {name=xlatediv VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_or4_1.sym} 2300 1000 0 0 {name=xlateor VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2560 1000 0 0 {name=xlateff VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/capa.sym} 100 30 0 0 {name=cwref m=1 value=1.5f}
C {devices/lab_pin.sym} 100 60 0 0 {name=l3 sig_type=std_logic lab=vss}
T {15 um} 110 30 0 0 0.15 0.15 {}
C {devices/capa.sym} 50 230 0 0 {name=cwen m=1 value=1f}
C {devices/lab_pin.sym} 50 260 0 0 {name=l4 sig_type=std_logic lab=vss}
T {10 um} 60 230 0 0 0.15 0.15 {}
C {devices/capa.sym} 220 230 0 0 {name=cwen_i m=1 value=4f}
C {devices/lab_pin.sym} 220 260 0 0 {name=l5 sig_type=std_logic lab=vss}
T {40 um} 230 230 0 0 0.15 0.15 {}
C {devices/capa.sym} 100 430 0 0 {name=cwdiv m=1 value=1.5f}
C {devices/lab_pin.sym} 100 460 0 0 {name=l6 sig_type=std_logic lab=vss}
T {15 um} 110 430 0 0 0.15 0.15 {}
C {devices/capa.sym} 540 30 0 0 {name=cwref_i m=1 value=2.5f}
C {devices/lab_pin.sym} 540 60 0 0 {name=l7 sig_type=std_logic lab=vss}
T {25 um} 550 30 0 0 0.15 0.15 {}
C {devices/capa.sym} 540 430 0 0 {name=cwdiv_i m=1 value=2.5f}
C {devices/lab_pin.sym} 540 460 0 0 {name=l8 sig_type=std_logic lab=vss}
T {25 um} 550 430 0 0 0.15 0.15 {}
C {devices/capa.sym} 920 130 0 0 {name=cwup_q m=1 value=3f}
C {devices/lab_pin.sym} 920 160 0 0 {name=l9 sig_type=std_logic lab=vss}
T {30 um} 930 130 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 350 0 0 {name=cwdn_q m=1 value=3.5f}
C {devices/lab_pin.sym} 1000 380 0 0 {name=l10 sig_type=std_logic lab=vss}
T {35 um} 1010 350 0 0 0.15 0.15 {}
C {devices/capa.sym} 1300 50 0 0 {name=cwup_qn m=1 value=1f}
C {devices/lab_pin.sym} 1300 80 0 0 {name=l11 sig_type=std_logic lab=vss}
T {10 um} 1310 50 0 0 0.15 0.15 {}
C {devices/capa.sym} 1300 450 0 0 {name=cwdn_qn m=1 value=1f}
C {devices/lab_pin.sym} 1300 480 0 0 {name=l12 sig_type=std_logic lab=vss}
T {10 um} 1310 450 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 230 0 0 {name=cwreset_n m=1 value=0.5f}
C {devices/lab_pin.sym} 1200 260 0 0 {name=l13 sig_type=std_logic lab=vss}
T {5 um} 1210 230 0 0 0.15 0.15 {}
C {devices/capa.sym} 1360 230 0 0 {name=cwreset_d m=1 value=0.5f}
C {devices/lab_pin.sym} 1360 260 0 0 {name=l14 sig_type=std_logic lab=vss}
T {5 um} 1320 230 0 1 0.15 0.15 {}
C {devices/capa.sym} 1100 550 0 0 {name=cwreset_b m=1 value=2f}
C {devices/lab_pin.sym} 1100 580 0 0 {name=l15 sig_type=std_logic lab=vss}
T {20 um} 1110 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 1740 50 0 0 {name=cwup m=1 value=1f}
C {devices/lab_pin.sym} 1740 80 0 0 {name=l16 sig_type=std_logic lab=vss}
T {10 um} 1750 50 0 0 0.15 0.15 {}
C {devices/capa.sym} 1740 -50 0 0 {name=cwupb m=1 value=1f}
C {devices/lab_pin.sym} 1740 -20 0 0 {name=l17 sig_type=std_logic lab=vss}
T {10 um} 1750 -50 0 0 0.15 0.15 {}
C {devices/capa.sym} 1740 450 0 0 {name=cwdn m=1 value=1f}
C {devices/lab_pin.sym} 1740 480 0 0 {name=l18 sig_type=std_logic lab=vss}
T {10 um} 1750 450 0 0 0.15 0.15 {}
C {devices/capa.sym} 1740 550 0 0 {name=cwdnb m=1 value=1f}
C {devices/lab_pin.sym} 1740 580 0 0 {name=l19 sig_type=std_logic lab=vss}
T {10 um} 1750 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 820 770 0 0 {name=cwref_w1 m=1 value=0.5f}
C {devices/lab_pin.sym} 820 800 0 0 {name=l20 sig_type=std_logic lab=vss}
T {5 um} 830 770 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 770 0 0 {name=cwref_w m=1 value=1f}
C {devices/lab_pin.sym} 1000 800 0 0 {name=l21 sig_type=std_logic lab=vss}
T {10 um} 1010 770 0 0 0.15 0.15 {}
C {devices/capa.sym} 820 1050 0 0 {name=cwdiv_w1 m=1 value=0.5f}
C {devices/lab_pin.sym} 820 1080 0 0 {name=l22 sig_type=std_logic lab=vss}
T {5 um} 830 1050 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 1050 0 0 {name=cwdiv_w m=1 value=1f}
C {devices/lab_pin.sym} 1000 1080 0 0 {name=l23 sig_type=std_logic lab=vss}
T {10 um} 1010 1050 0 0 0.15 0.15 {}
C {devices/capa.sym} 920 890 0 0 {name=cwref_n m=1 value=2.5f}
C {devices/lab_pin.sym} 920 920 0 0 {name=l24 sig_type=std_logic lab=vss}
T {25 um} 930 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 920 1170 0 0 {name=cwdiv_n m=1 value=2.5f}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l25 sig_type=std_logic lab=vss}
T {25 um} 930 1170 0 0 0.15 0.15 {}
C {devices/capa.sym} 1340 770 0 0 {name=cwdiv_late m=1 value=1f}
C {devices/lab_pin.sym} 1340 800 0 0 {name=l26 sig_type=std_logic lab=vss}
T {10 um} 1300 770 0 1 0.15 0.15 {}
C {devices/capa.sym} 1340 1050 0 0 {name=cwref_late m=1 value=1f}
C {devices/lab_pin.sym} 1340 1080 0 0 {name=l27 sig_type=std_logic lab=vss}
T {10 um} 1300 1050 0 1 0.15 0.15 {}
C {devices/capa.sym} 2400 1030 0 0 {name=cwlate_d m=1 value=0.5f}
C {devices/lab_pin.sym} 2400 1060 0 0 {name=l28 sig_type=std_logic lab=vss}
T {5 um} 2410 1030 0 0 0.15 0.15 {}
C {devices/capa.sym} 2700 1010 0 0 {name=cwlate m=1 value=1f}
C {devices/lab_pin.sym} 2700 1040 0 0 {name=l29 sig_type=std_logic lab=vss}
T {10 um} 2710 1010 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 240 200 0 0 {name=l31 sig_type=std_logic lab=en_i}
C {devices/lab_wire.sym} 650 0 0 0 {name=l32 sig_type=std_logic lab=ref_i}
C {devices/lab_wire.sym} 650 400 0 0 {name=l33 sig_type=std_logic lab=div_i}
C {devices/lab_wire.sym} 930 0 0 0 {name=l34 sig_type=std_logic lab=up_q}
C {devices/lab_wire.sym} 930 400 0 0 {name=l35 sig_type=std_logic lab=dn_q}
C {devices/lab_wire.sym} 1450 20 0 0 {name=l36 sig_type=std_logic lab=up_qn}
C {devices/lab_wire.sym} 1450 420 0 0 {name=l37 sig_type=std_logic lab=dn_qn}
C {devices/lab_wire.sym} 1230 200 0 0 {name=l38 sig_type=std_logic lab=reset_n}
C {devices/lab_wire.sym} 1340 200 0 0 {name=l39 sig_type=std_logic lab=reset_d}
C {devices/lab_wire.sym} 800 520 0 0 {name=l40 sig_type=std_logic lab=reset_b}
C {devices/lab_wire.sym} 850 740 0 0 {name=l41 sig_type=std_logic lab=ref_w1}
C {devices/lab_wire.sym} 1070 740 0 0 {name=l42 sig_type=std_logic lab=ref_w}
C {devices/lab_wire.sym} 850 1020 0 0 {name=l43 sig_type=std_logic lab=div_w1}
C {devices/lab_wire.sym} 970 1020 0 0 {name=l44 sig_type=std_logic lab=div_w}
C {devices/lab_wire.sym} 850 860 0 0 {name=l45 sig_type=std_logic lab=ref_n}
C {devices/lab_wire.sym} 850 1140 0 0 {name=l46 sig_type=std_logic lab=div_n}
C {devices/lab_wire.sym} 1310 740 0 0 {name=l47 sig_type=std_logic lab=div_late}
C {devices/lab_wire.sym} 1310 1020 0 0 {name=l48 sig_type=std_logic lab=ref_late}
C {devices/lab_wire.sym} 2430 1000 0 0 {name=l49 sig_type=std_logic lab=late_d}
N 2460 1260 2460 1020 {}
N 2460 1020 2470 1020 {}
N 960 60 2220 60 {}
N 2220 60 2220 1020 {}
N 2220 1020 2240 1020 {}
N 960 300 2200 300 {}
N 2200 300 2200 1060 {}
N 2200 1060 2240 1060 {}
T {or4_1: outside the window, or up or dn still set
half a reference cycle on: an edge is missing} 2180 1080 0 0 0.2 0.2 {}
T {dfrbp_1 on the ref falling edge,
so late is settled at the rising edge} 2490 1060 0 0 0.2 0.2 {}
