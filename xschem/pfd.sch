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
T {dlygate4sd1_1: reset path 0.53 ns at typical,
0.38 to 0.74 ns over corners} 1180 260 0 0 0.2 0.2 {}
T {and2_1: holds both flip-flops
reset while en is low} 1420 140 0 0 0.2 0.2 {}
T {inv_2: 20 fF pump gate, kept weak to wait for upb} 1600 -180 0 0 0.2 0.2 {}
T {buf_16: two stages from Q_N, its input load slows up to match} 1600 -150 0 0 0.2 0.2 {}
T {inv_2 and buf_16: as on the up side} 1600 600 0 0 0.2 0.2 {}
T {dlygate4sd3_1 (0.41 ns) and dlygate4sd1_1:
window 0.39 ns at typical, kept under 0.6 ns at slow} 700 660 0 0 0.2 0.2 {}
T {same chain as ref} 700 960 0 0 0.2 0.2 {}
T {inv_1: samples are high when late} 700 900 0 0 0.2 0.2 {}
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
N 260 1260 1090 1260 {}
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
C {devices/capa.sym} 920 130 0 0 {name=cwup_q m=1 value=1f}
C {devices/lab_pin.sym} 920 160 0 0 {name=l9 sig_type=std_logic lab=vss}
T {10 um} 930 130 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 350 0 0 {name=cwdn_q m=1 value=1.5f}
C {devices/lab_pin.sym} 1000 380 0 0 {name=l10 sig_type=std_logic lab=vss}
T {15 um} 1010 350 0 0 0.15 0.15 {}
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
C {devices/capa.sym} 920 890 0 0 {name=cwref_n m=1 value=3.5f}
C {devices/lab_pin.sym} 920 920 0 0 {name=l24 sig_type=std_logic lab=vss}
T {35 um} 930 890 0 0 0.15 0.15 {}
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
T {MISSING EDGES} 1100 1280 0 0 0.4 0.4 {}
T {or4_1: outside the window or an edge missing} 2180 1080 0 0 0.2 0.2 {}
T {dfrbp_1 on the ref falling edge,
so late is settled at the rising edge} 2490 1060 0 0 0.2 0.2 {}
T {inv_1 (div_r) and buf_1 (ref_m): clocks of the edge checks,
one gate on each of div_n and ref_n keeps the window symmetric} 680 1380 0 0 0.2 0.2 {}
T {dfrbp_1: toggles at each div edge} 1160 1520 0 0 0.2 0.2 {}
T {dfrbp_1 and xnor2_1: no div edge since the last ref falling edge} 1480 1330 0 0 0.2 0.2 {}
T {dfrbp_1: toggles at each ref falling edge} 1160 1760 0 0 0.2 0.2 {}
T {dfrbp_1: holds the toggle inverted,
so its reset state counts one ref edge as seen} 1480 1750 0 0 0.2 0.2 {}
T {xor2_1 and dfrbp_1: no ref edge in the last div cycle} 1760 1580 0 0 0.2 0.2 {}
N 260 1260 260 1880 {}
N 860 1140 860 1340 {}
N 940 1340 1080 1340 {}
N 1080 1340 1080 1620 {}
N 1050 1040 1050 1160 {}
N 1050 1240 1050 1660 {}
N 1080 1420 1150 1420 {}
N 1330 1440 1350 1440 {}
N 1350 1440 1350 1500 {}
N 1350 1500 1130 1500 {}
N 1130 1500 1130 1440 {}
N 1130 1440 1150 1440 {}
N 1140 1460 1150 1460 {}
N 1140 1460 1140 1580 {}
N 260 1580 1460 1580 {}
N 1330 1420 1470 1420 {}
N 1050 1380 1450 1380 {}
N 1450 1380 1450 1400 {}
N 1450 1400 1470 1400 {}
N 1460 1440 1470 1440 {}
N 1460 1440 1460 1580 {}
N 1400 1420 1400 1360 {}
N 1400 1360 1700 1360 {}
N 1700 1360 1700 1440 {}
N 1700 1440 1720 1440 {}
N 1650 1400 1670 1400 {}
N 1670 1400 1670 1480 {}
N 1670 1480 1720 1480 {}
N 1840 1460 2200 1460 {}
N 2200 1460 2200 1020 {}
N 2200 1020 2240 1020 {}
N 1050 1660 1150 1660 {}
N 1330 1680 1350 1680 {}
N 1350 1680 1350 1740 {}
N 1350 1740 1130 1740 {}
N 1130 1740 1130 1680 {}
N 1130 1680 1150 1680 {}
N 1140 1700 1150 1700 {}
N 1140 1700 1140 1880 {}
N 1350 1700 1470 1700 {}
N 1080 1620 1890 1620 {}
N 1450 1620 1450 1680 {}
N 1450 1680 1470 1680 {}
N 1460 1720 1470 1720 {}
N 1460 1720 1460 1880 {}
N 1650 1680 1720 1680 {}
N 1330 1660 1400 1660 {}
N 1400 1660 1400 1780 {}
N 1400 1780 1700 1780 {}
N 1700 1780 1700 1720 {}
N 1700 1720 1720 1720 {}
N 1840 1700 1910 1700 {}
N 1890 1620 1890 1680 {}
N 1890 1680 1910 1680 {}
N 1900 1720 1910 1720 {}
N 1900 1720 1900 1880 {}
N 2090 1680 2220 1680 {}
N 2220 1680 2220 1060 {}
N 2220 1060 2240 1060 {}
N 260 1880 2460 1880 {}
N 2460 1880 2460 1020 {}
N 2460 1020 2470 1020 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 1340 0 0 {name=xdivrinv VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1240 1440 0 0 {name=xdivtog VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1560 1420 0 0 {name=xdivprev VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} 1780 1460 0 0 {name=xdivmiss VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1240 1680 0 0 {name=xreftog VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1560 1700 0 0 {name=xrefprev VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 1780 1700 0 0 {name=xrefmissx VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2000 1700 0 0 {name=xrefmiss VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_wire.sym} 1010 1340 0 0 {name=l60 sig_type=std_logic lab=div_r}
C {devices/lab_wire.sym} 1360 1420 0 0 {name=l61 sig_type=std_logic lab=div_t}
C {devices/lab_wire.sym} 1250 1500 0 0 {name=l62 sig_type=std_logic lab=div_t_n}
C {devices/lab_wire.sym} 1660 1400 0 0 {name=l63 sig_type=std_logic lab=div_p}
C {devices/lab_wire.sym} 2000 1460 0 0 {name=l64 sig_type=std_logic lab=div_miss}
C {devices/lab_wire.sym} 1370 1660 0 0 {name=l65 sig_type=std_logic lab=ref_t}
C {devices/lab_wire.sym} 1420 1700 0 0 {name=l66 sig_type=std_logic lab=ref_t_n}
C {devices/lab_wire.sym} 1700 1680 0 0 {name=l67 sig_type=std_logic lab=ref_q}
C {devices/lab_wire.sym} 1880 1700 0 0 {name=l68 sig_type=std_logic lab=ref_miss_d}
C {devices/lab_wire.sym} 2160 1680 0 0 {name=l69 sig_type=std_logic lab=ref_miss}
C {devices/capa.sym} 1000 1370 0 0 {name=cwdiv_r m=1 value=2f}
C {devices/lab_pin.sym} 1000 1400 0 0 {name=l70 sig_type=std_logic lab=vss}
T {20 um} 1010 1370 0 0 0.15 0.15 {}
C {devices/capa.sym} 1380 1450 0 0 {name=cwdiv_t m=1 value=2f}
C {devices/lab_pin.sym} 1380 1480 0 0 {name=l71 sig_type=std_logic lab=vss}
T {20 um} 1390 1450 0 0 0.15 0.15 {}
C {devices/capa.sym} 1220 1530 0 0 {name=cwdiv_t_n m=1 value=0.5f}
C {devices/lab_pin.sym} 1220 1560 0 0 {name=l72 sig_type=std_logic lab=vss}
T {5 um} 1230 1530 0 0 0.15 0.15 {}
C {devices/capa.sym} 1690 1510 0 0 {name=cwdiv_p m=1 value=0.5f}
C {devices/lab_pin.sym} 1690 1540 0 0 {name=l73 sig_type=std_logic lab=vss}
T {5 um} 1700 1510 0 0 0.15 0.15 {}
C {devices/capa.sym} 1900 1490 0 0 {name=cwdiv_miss m=1 value=1.5f}
C {devices/lab_pin.sym} 1900 1520 0 0 {name=l74 sig_type=std_logic lab=vss}
T {15 um} 1910 1490 0 0 0.15 0.15 {}
C {devices/capa.sym} 1220 1770 0 0 {name=cwref_t_n m=1 value=1f}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l75 sig_type=std_logic lab=vss}
T {10 um} 1230 1770 0 0 0.15 0.15 {}
C {devices/capa.sym} 1550 1810 0 0 {name=cwref_t m=1 value=2f}
C {devices/lab_pin.sym} 1550 1840 0 0 {name=l76 sig_type=std_logic lab=vss}
T {20 um} 1560 1810 0 0 0.15 0.15 {}
C {devices/capa.sym} 1670 1710 0 0 {name=cwref_q m=1 value=0.5f}
C {devices/lab_pin.sym} 1670 1740 0 0 {name=l77 sig_type=std_logic lab=vss}
T {5 um} 1630 1710 0 1 0.15 0.15 {}
C {devices/capa.sym} 1870 1730 0 0 {name=cwref_miss_d m=1 value=0.5f}
C {devices/lab_pin.sym} 1870 1760 0 0 {name=l78 sig_type=std_logic lab=vss}
T {5 um} 1880 1730 0 0 0.15 0.15 {}
C {devices/capa.sym} 2150 1710 0 0 {name=cwref_miss m=1 value=1.5f}
C {devices/lab_pin.sym} 2150 1740 0 0 {name=l79 sig_type=std_logic lab=vss}
T {15 um} 2160 1710 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1050 1200 1 0 {name=xrefmbuf VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_wire.sym} 1050 1520 0 0 {name=l80 sig_type=std_logic lab=ref_m}
C {devices/capa.sym} 1100 1690 0 0 {name=cwref_m m=1 value=2f}
C {devices/lab_pin.sym} 1100 1720 0 0 {name=l81 sig_type=std_logic lab=vss}
T {20 um} 1060 1690 0 1 0.15 0.15 {}
