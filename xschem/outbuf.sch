v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {BIAS ENABLE} 0 -640 0 0 0.4 0.4 {}
T {INPUT STAGE} 600 -640 0 0 0.4 0.4 {}
T {CONVERTER} 940 -640 0 0 0.4 0.4 {}
T {RAIL TO RAIL} 1560 -640 0 0 0.4 0.4 {}
T {GLITCH-FREE ENABLE} 2100 -640 0 0 0.4 0.4 {}
T {OUTPUT DRIVER} 2600 -640 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -600 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -580 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -370 0 0 {name=p3 lab=en_bias}
C {devices/ipin.sym} 600 -200 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} 600 -250 0 0 {name=p5 lab=inn}
C {devices/opin.sym} 3000 -250 0 0 {name=p6 lab=clk_out}
N 0 -370 60 -370 {lab=en_bias}
N 60 -420 60 -370 {lab=en_bias}
N 60 -370 60 -320 {lab=en_bias}
N 60 -420 100 -420 {lab=en_bias}
N 60 -320 100 -320 {lab=en_bias}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -420 0 0 {name=MPE_P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -450 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 140 -420 0 1 {name=l2 lab=vdd}
N 140 -390 140 -370 {lab=penb}
N 140 -370 140 -350 {lab=penb}
N 140 -370 300 -370 {lab=penb}
N 300 -370 340 -370 {lab=penb}
C {devices/lab_pin.sym} 300 -370 3 0 {name=l3 lab=penb}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -320 0 0 {name=MPE_N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -320 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 140 -290 0 1 {name=l5 lab=vss}
T {the input stage and converter run
whenever the ring does, so that en
never moves the ring's load} 0 -560 0 0 0.2 0.2 {}
N 360 -420 340 -420 {lab=penb}
N 340 -420 340 -370 {lab=penb}
N 340 -370 340 -320 {lab=penb}
N 340 -320 360 -320 {lab=penb}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -420 0 0 {name=IPE_P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 -450 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 400 -420 0 1 {name=l7 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -320 0 0 {name=IPE_N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 -320 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 400 -290 0 1 {name=l9 lab=vss}
N 400 -390 400 -370 {lab=pen}
N 400 -370 400 -350 {lab=pen}
N 400 -370 460 -370 {lab=pen}
C {devices/lab_pin.sym} 460 -370 0 1 {name=l10 lab=pen}
T {static, small} 170 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -200 0 0 {name=MSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 -200 0 0 {name=l11 lab=penb}
C {devices/lab_pin.sym} 140 -230 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 140 -200 0 1 {name=l13 lab=vdd}
T {50 mV drop at 25 uA} 170 -220 0 0 0.2 0.2 {}
N 140 -170 140 -140 {lab=rtop}
C {sg13g2_pr/rppd.sym} 140 -110 0 0 {name=RBIAS w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {23.8 kohm: 25 uA reference} 170 -130 0 0 0.2 0.2 {}
N 140 -80 140 -60 {lab=nbias}
N 140 -60 140 -40 {lab=nbias}
N 100 -10 80 -10 {lab=nbias}
N 80 -10 80 -60 {lab=nbias}
N 80 -60 140 -60 {lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -10 0 0 {name=MREF l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -10 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 140 20 0 1 {name=l15 lab=vss}
T {1u/0.26u, tails copy it 6x} 40 40 0 0 0.2 0.2 {}
N 140 -60 260 -60 {lab=nbias}
N 260 -60 260 -40 {lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -10 0 0 {name=MOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -10 0 0 {name=l16 lab=penb}
C {devices/lab_pin.sym} 260 -10 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 260 20 0 1 {name=l18 lab=vss}
T {grounds nbias when off} 220 40 0 0 0.2 0.2 {}
N 260 -60 340 -60 {lab=nbias}
N 340 -60 400 -60 {lab=nbias}
C {devices/capa.sym} 340 -30 0 0 {name=cw_nbias m=1 value=1f}
C {devices/lab_pin.sym} 340 0 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 400 -60 0 1 {name=l20 lab=nbias}
T {10 um} 360 -20 0 0 0.2 0.2 {}
N 600 -200 630 -200 {lab=inp}
N 630 -200 660 -200 {lab=inp}
C {devices/capa.sym} 630 -170 0 0 {name=cw_inp m=1 value=1f}
C {devices/lab_pin.sym} 630 -140 0 1 {name=l21 lab=vss}
N 600 -250 630 -250 {lab=inn}
N 630 -250 760 -250 {lab=inn}
N 760 -250 760 -200 {lab=inn}
N 760 -200 780 -200 {lab=inn}
C {devices/capa.sym} 630 -280 2 0 {name=cw_inn m=1 value=1f}
C {devices/lab_pin.sym} 630 -310 0 1 {name=l22 lab=vss}
T {10 um} 580 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=RL_PA_N w=0.5e-6 l=4.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -330 0 1 {name=l23 lab=vdd}
C {sg13g2_pr/rppd.sym} 820 -300 0 0 {name=RL_PA_P w=0.5e-6 l=4.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l24 lab=vdd}
T {2.6 kohm: gain 3} 660 -400 0 0 0.2 0.2 {}
N 700 -270 700 -230 {lab=pan}
N 820 -270 820 -230 {lab=pap}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -200 0 0 {name=MI_P l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 -200 0 1 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MI_N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l26 lab=vss}
T {4u: about 7 fF
on each ring output} 640 -30 0 0 0.2 0.2 {}
N 700 -170 700 -150 {lab=t_pa}
N 820 -170 820 -150 {lab=t_pa}
N 700 -150 760 -150 {lab=t_pa}
N 760 -150 820 -150 {lab=t_pa}
N 760 -150 760 -130 {lab=t_pa}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -100 0 0 {name=MT_PA l=0.26u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l27 lab=nbias}
C {devices/lab_pin.sym} 760 -100 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 760 -70 0 1 {name=l29 lab=vss}
T {6x MREF: 150 uA} 780 -80 0 0 0.2 0.2 {}
N 820 -250 880 -250 {lab=pap}
C {devices/capa.sym} 880 -220 0 0 {name=cw_pap m=1 value=0.5f}
C {devices/lab_pin.sym} 880 -190 0 1 {name=l30 lab=vss}
N 700 -260 900 -260 {lab=pan}
C {devices/capa.sym} 900 -290 2 0 {name=cw_pan m=1 value=0.5f}
C {devices/lab_pin.sym} 900 -320 0 1 {name=l31 lab=vss}
T {5 um} 910 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -450 0 0 {name=CA model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -480 0 0 {name=l101 lab=ga}
C {devices/lab_pin.sym} 1000 -420 0 0 {name=l102 lab=pap}
C {sg13g2_pr/rhigh.sym} 1120 -540 0 0 {name=RFA w=0.5e-6 l=15e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1120 -570 0 1 {name=l104 lab=ga}
C {devices/lab_pin.sym} 1120 -510 0 1 {name=l105 lab=oa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -480 0 0 {name=SA_P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -480 0 0 {name=l107 lab=ga}
C {devices/lab_pin.sym} 1280 -510 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 1280 -480 0 1 {name=l109 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -390 0 0 {name=SA_N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -390 0 0 {name=l111 lab=ga}
C {devices/lab_pin.sym} 1280 -390 0 1 {name=l112 lab=vss}
N 1280 -450 1280 -420 {lab=oa}
N 1280 -420 1400 -420 {lab=oa}
N 1280 -360 1280 -340 {lab=fa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -310 0 0 {name=SA_F l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -310 0 0 {name=l117 lab=pen}
C {devices/lab_pin.sym} 1280 -310 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1280 -280 0 1 {name=l119 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -190 0 0 {name=CB model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -220 0 0 {name=l121 lab=gb}
C {devices/lab_pin.sym} 1000 -160 0 0 {name=l122 lab=pan}
C {sg13g2_pr/rhigh.sym} 1120 -60 0 0 {name=RFB w=0.5e-6 l=15e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1120 -90 0 1 {name=l124 lab=gb}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l125 lab=ob}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -270 0 0 {name=SB_H l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -270 0 0 {name=l127 lab=penb}
C {devices/lab_pin.sym} 1340 -300 0 1 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 1340 -270 0 1 {name=l129 lab=vdd}
N 1340 -240 1340 -230 {lab=hb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -200 0 0 {name=SB_P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -200 0 0 {name=l132 lab=gb}
C {devices/lab_pin.sym} 1340 -200 0 1 {name=l133 lab=vdd}
N 1340 -170 1340 -160 {lab=ob}
N 1340 -160 1340 -150 {lab=ob}
N 1340 -160 1400 -160 {lab=ob}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -120 0 0 {name=SB_N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -120 0 0 {name=l138 lab=gb}
C {devices/lab_pin.sym} 1340 -120 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1340 -90 0 1 {name=l140 lab=vss}
T {each inverter is biased at its own
threshold through its feedback resistor,
so its mismatch does not reach the duty} 960 -620 0 0 0.2 0.2 {}
T {100 fF, bottom plate
on the driven side} 1020 -470 0 0 0.2 0.2 {}
T {100 fF} 1020 -210 0 0 0.2 0.2 {}
T {45 kohm} 1140 -530 0 0 0.2 0.2 {}
T {45 kohm} 1140 -55 0 0 0.2 0.2 {}
T {footer and header: no current
while oa and ob are parked} 960 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 -250 0 1 {name=l150 lab=pap}
C {devices/lab_pin.sym} 900 -260 0 1 {name=l151 lab=pan}
C {devices/lab_pin.sym} 1400 -420 0 1 {name=l152 lab=oa}
C {devices/lab_pin.sym} 1400 -160 0 1 {name=l153 lab=ob}
N 1400 -420 1460 -420 {lab=oa}
N 1460 -450 1460 -420 {lab=oa}
N 1460 -420 1500 -420 {lab=oa}
N 1500 -420 1560 -420 {lab=oa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -480 0 0 {name=MOA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -480 0 0 {name=l47 lab=pen}
C {devices/lab_pin.sym} 1460 -510 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1460 -480 0 1 {name=l49 lab=vdd}
T {parks oa high when off} 1400 -560 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 -390 0 0 {name=cw_oa m=1 value=0.5f}
C {devices/lab_pin.sym} 1500 -360 0 1 {name=l50 lab=vss}
N 1400 -160 1460 -160 {lab=ob}
N 1460 -160 1460 -130 {lab=ob}
N 1460 -160 1500 -160 {lab=ob}
N 1500 -160 1560 -160 {lab=ob}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -100 0 0 {name=MOB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l51 lab=penb}
C {devices/lab_pin.sym} 1460 -100 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1460 -70 0 1 {name=l53 lab=vss}
T {parks ob low when off} 1400 -30 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 -190 2 0 {name=cw_ob m=1 value=0.5f}
C {devices/lab_pin.sym} 1500 -220 0 1 {name=l54 lab=vss}
C {inv_p2n1.sym} 1620 -420 0 0 {name=xia1}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l56 lab=vss}
C {inv_p2n1.sym} 1620 -160 0 0 {name=xib1}
C {devices/lab_pin.sym} 1620 -210 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1620 -110 0 1 {name=l58 lab=vss}
T {threshold near mid supply} 1570 -80 0 0 0.2 0.2 {}
N 1680 -420 1700 -420 {lab=a1}
N 1700 -420 1790 -420 {lab=a1}
N 1790 -420 1880 -420 {lab=a1}
C {devices/capa.sym} 1790 -450 2 0 {name=cw_a1 m=1 value=0.5f}
C {devices/lab_pin.sym} 1790 -480 0 1 {name=l59 lab=vss}
N 1680 -160 1790 -160 {lab=b1}
N 1790 -160 1820 -160 {lab=b1}
N 1820 -160 1880 -160 {lab=b1}
C {devices/capa.sym} 1790 -130 0 0 {name=cw_b1 m=1 value=0.5f}
C {devices/lab_pin.sym} 1790 -100 0 1 {name=l64 lab=vss}
T {5 um} 1800 -110 0 0 0.2 0.2 {}
C {inv_p2n1.sym} 1940 -420 0 0 {name=xia2}
C {devices/lab_pin.sym} 1940 -470 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1940 -370 0 1 {name=l66 lab=vss}
T {drives two
flip-flop clocks} 1900 -400 0 0 0.2 0.2 {}
C {inv_p2n1.sym} 1940 -160 0 0 {name=xib2}
C {devices/lab_pin.sym} 1940 -210 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1940 -110 0 1 {name=l68 lab=vss}
T {drives the nand, fan-out 4} 1900 -100 0 0 0.2 0.2 {}
N 2000 -420 2040 -420 {lab=a2}
N 2040 -420 2040 -460 {lab=a2}
N 2040 -460 2110 -460 {lab=a2}
N 2040 -460 2040 -520 {lab=a2}
N 2040 -520 2100 -520 {lab=a2}
N 2100 -520 2340 -520 {lab=a2}
N 2340 -520 2340 -460 {lab=a2}
N 2340 -460 2350 -460 {lab=a2}
C {devices/capa.sym} 2100 -550 2 0 {name=cw_a2 m=1 value=1f}
C {devices/lab_pin.sym} 2100 -580 0 1 {name=l69 lab=vss}
T {10 um to the flip-flops} 2120 -590 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2200 -440 0 0 {name=XS1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/ipin.sym} 2060 -440 0 0 {name=p7 lab=en}
N 2060 -440 2110 -440 {lab=en}
C {devices/lab_pin.sym} 2110 -420 0 0 {name=l70 lab=pen}
T {samples en when clk_out falls;
reset with the bias, so a ring stopped
without en falling first starts gated} 2120 -380 0 0 0.2 0.2 {}
N 2290 -460 2320 -460 {lab=en_s}
N 2320 -460 2320 -440 {lab=en_s}
N 2320 -440 2350 -440 {lab=en_s}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2440 -440 0 0 {name=XS2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2350 -420 0 0 {name=l71 lab=pen}
T {second stage
against metastability} 2380 -380 0 0 0.2 0.2 {}
N 2530 -460 2560 -460 {lab=en_q}
N 2560 -460 2600 -460 {lab=en_q}
C {devices/lab_pin.sym} 2600 -460 0 1 {name=l72 lab=en_q}
C {devices/capa.sym} 2600 -430 0 0 {name=cw_en_q m=1 value=1f}
C {devices/lab_pin.sym} 2600 -400 0 1 {name=l73 lab=vss}
N 2560 -460 2560 -360 {lab=en_q}
N 2560 -360 2560 -120 {lab=en_q}
N 2560 -360 2740 -360 {lab=en_q}
N 2740 -360 2740 -300 {lab=en_q}
N 2560 -120 2680 -120 {lab=en_q}
N 2000 -160 2060 -160 {lab=b2}
N 2060 -160 2600 -160 {lab=b2}
N 2600 -160 2600 -200 {lab=b2}
N 2600 -200 2600 -300 {lab=b2}
N 2600 -300 2620 -300 {lab=b2}
N 2600 -200 2680 -200 {lab=b2}
C {devices/capa.sym} 2060 -130 0 0 {name=cw_b2 m=1 value=0.5f}
C {devices/lab_pin.sym} 2060 -100 0 1 {name=l74 lab=vss}
T {5 um} 2070 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -300 0 0 {name=MG_PA l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2660 -330 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 2660 -300 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -300 0 0 {name=MG_PB l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 -330 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 2780 -300 0 1 {name=l78 lab=vdd}
T {5u: nand rise equals its fall} 2640 -400 0 0 0.2 0.2 {}
N 2660 -270 2660 -250 {lab=g}
N 2780 -270 2780 -250 {lab=g}
N 2660 -250 2720 -250 {lab=g}
N 2720 -250 2780 -250 {lab=g}
N 2720 -250 2720 -230 {lab=g}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -200 0 0 {name=MG_NA l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -200 0 1 {name=l79 lab=vss}
N 2720 -170 2720 -150 {lab=gm}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -120 0 0 {name=MG_NB l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -120 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 2720 -90 0 1 {name=l81 lab=vss}
T {series pair 4u each,
clock on the output side} 2620 -60 0 0 0.2 0.2 {}
N 2780 -250 2800 -250 {lab=g}
N 2800 -250 2820 -250 {lab=g}
C {devices/capa.sym} 2800 -220 0 0 {name=cw_g m=1 value=1f}
C {devices/lab_pin.sym} 2800 -190 0 1 {name=l82 lab=vss}
N 2840 -300 2820 -300 {lab=g}
N 2820 -300 2820 -250 {lab=g}
N 2820 -250 2820 -200 {lab=g}
N 2820 -200 2840 -200 {lab=g}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 -300 0 0 {name=IDRV_P l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 -330 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 2880 -300 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 -200 0 0 {name=IDRV_N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 -200 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 2880 -170 0 1 {name=l86 lab=vss}
T {18u and 8u: 200 fF in 40 ps,
rise equals fall} 2860 -400 0 0 0.2 0.2 {}
N 2880 -270 2880 -250 {lab=clk_out}
N 2880 -250 2880 -230 {lab=clk_out}
N 2880 -250 2940 -250 {lab=clk_out}
N 2940 -250 3000 -250 {lab=clk_out}
C {devices/capa.sym} 2940 -220 0 0 {name=cw_out m=1 value=3f}
C {devices/lab_pin.sym} 2940 -190 0 1 {name=l87 lab=vss}
T {30 um to the pin} 2950 -170 0 0 0.2 0.2 {}
