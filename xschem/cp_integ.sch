v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ENABLE} 0 -60 0 0 0.4 0.4 {}
T {REFERENCE FROM VBN} 500 -60 0 0 0.4 0.4 {}
T {NMOS CASCODE BIAS} 1200 -60 0 0 0.4 0.4 {}
T {SOURCE AND SINK, STEERED} 1900 -60 0 0 0.4 0.4 {}
T {DUMMY FOLLOWER} 2900 -60 0 0 0.4 0.4 {}
C {devices/iopin.sym} 20 -120 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 20 -90 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 1920 340 0 0 {name=p3 lab=upb}
C {devices/ipin.sym} 2220 340 0 0 {name=p4 lab=up}
C {devices/ipin.sym} 1920 220 0 0 {name=p5 lab=dn}
C {devices/ipin.sym} 2220 220 0 0 {name=p6 lab=dnb}
C {devices/ipin.sym} 520 340 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} 20 160 0 0 {name=p8 lab=en}
C {devices/opin.sym} 2540 0 0 0 {name=p9 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MIE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=MIE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 340 0 0 {name=MPU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 460 0 0 {name=MNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 160 80 160 {}
N 80 100 80 160 {}
N 80 160 80 220 {}
N 80 220 80 340 {}
N 120 130 120 160 {}
N 120 160 120 190 {}
N 120 160 200 160 {}
N 200 160 200 190 {}
C {devices/lab_pin.sym} 200 160 0 1 {name=l1 lab=enb}
C {devices/capa.sym} 200 220 0 0 {name=cwenb m=1 value=0.5f}
C {devices/lab_pin.sym} 200 250 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 120 70 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 120 220 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 120 250 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 120 310 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 120 340 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 120 370 0 1 {name=l9 lab=pd}
C {devices/lab_pin.sym} 120 430 0 1 {name=l10 lab=na}
C {devices/lab_pin.sym} 80 460 0 0 {name=l11 lab=enb}
C {devices/lab_pin.sym} 120 460 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 120 490 0 1 {name=l13 lab=vss}
T {enable inverter, static load only} 240 85 0 0 0.2 0.2 {}
T {enable inverter} 240 205 0 0 0.2 0.2 {}
T {pd to vdd when disabled} 240 325 0 0 0.2 0.2 {}
T {na and nb to vss when disabled} 240 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MPD l=1u w=8.75u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=MRC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 340 0 0 {name=MR l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 130 620 160 {}
N 620 160 620 190 {}
N 580 100 580 160 {}
N 580 160 620 160 {}
N 620 250 620 280 {lab=rs}
N 620 280 620 310 {}
N 620 280 680 280 {}
N 520 340 580 340 {}
C {devices/lab_pin.sym} 580 160 0 0 {name=l14 lab=pd}
C {devices/capa.sym} 680 310 0 0 {name=cwrs m=1 value=0.5f}
C {devices/lab_pin.sym} 680 340 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 70 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 620 100 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 580 220 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 620 220 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 620 340 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 620 370 0 1 {name=l21 lab=vss}
T {7 fingers for the unit, so every 1.25u/1u finger carries 3.125 uA} 720 85 0 0 0.2 0.2 {}
T {cascode and enable, holds MR near the tail's Vds} 720 205 0 0 0.2 0.2 {}
T {1 x 1u/0.5u: a 1 um finger runs at 0.87 of the tail density, 21.9 uA} 720 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=MPC l=1u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1320 190 0 0 {name=RSB w=0.5u l=91.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 280 0 0 {name=MNRC l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MNR l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 130 1320 145 {}
N 1320 145 1320 160 {}
N 1320 220 1320 235 {}
N 1320 235 1320 250 {}
N 1320 310 1320 340 {lab=nmid}
N 1320 340 1320 370 {}
N 1320 340 1360 340 {}
C {devices/lab_pin.sym} 1320 145 0 1 {name=l22 lab=na}
C {devices/lab_pin.sym} 1320 235 0 1 {name=l23 lab=nb}
C {devices/capa.sym} 1360 370 0 0 {name=cwnmid m=1 value=0.5f}
C {devices/lab_pin.sym} 1360 400 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l27 lab=pd}
C {devices/lab_pin.sym} 1280 280 0 0 {name=l28 lab=na}
C {devices/lab_pin.sym} 1320 280 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l30 lab=nb}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l32 lab=vss}
T {3.125 uA into the NMOS bias, same fingers as MPO} 1420 85 0 0 0.2 0.2 {}
T {47 kOhm: 0.15 V of margin on MNR's drain at 3.125 uA} 1420 175 0 0 0.2 0.2 {}
T {wide cascode, low Vdsat} 1420 265 0 0 0.2 0.2 {}
T {L 1u for output resistance, 6.25 uA per um} 1420 385 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 560 0 0 {name=cwpd m=1 value=2.5f}
C {devices/capa.sym} 1420 560 0 0 {name=cwna m=1 value=1.5f}
C {devices/capa.sym} 1540 560 0 0 {name=cwnb m=1 value=1.5f}
C {devices/lab_pin.sym} 1300 530 0 1 {name=l33 lab=pd}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l34 lab=na}
C {devices/lab_pin.sym} 1540 530 0 1 {name=l35 lab=nb}
C {devices/lab_pin.sym} 1300 590 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1420 590 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1540 590 0 1 {name=l38 lab=vss}
T {bias line wire loads} 1280 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 100 0 0 {name=MPO l=1u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 220 0 0 {name=MPSX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 220 0 0 {name=MPSW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 340 0 0 {name=MNSX l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 340 0 0 {name=MNSW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 460 0 0 {name=MNC l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 580 0 0 {name=MNO l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 130 2020 160 {lab=psw}
N 2020 160 2020 190 {}
N 2020 160 2100 160 {}
N 2100 160 2320 160 {}
N 2320 160 2320 190 {}
C {devices/capa.sym} 2100 190 0 0 {name=cwpsw m=1 value=0.5f}
C {devices/lab_pin.sym} 2100 220 0 1 {name=l39 lab=vss}
N 2020 250 2020 280 {lab=dummy}
N 2020 280 2020 310 {}
N 2020 280 2100 280 {}
N 2100 280 2100 680 {}
N 2320 250 2320 280 {}
N 2320 280 2320 310 {}
N 2320 280 2380 280 {}
N 2380 280 2440 280 {}
N 2440 280 2440 40 {}
N 2440 40 2540 40 {}
N 2540 40 2540 0 {}
N 2540 40 2940 40 {}
N 2940 40 2940 220 {}
N 2940 220 2980 220 {}
C {devices/capa.sym} 2380 310 0 0 {name=cwout m=1 value=1.5f}
C {devices/lab_pin.sym} 2380 340 0 1 {name=l40 lab=vss}
N 2020 370 2200 370 {lab=nsw}
N 2200 370 2320 370 {}
N 2320 370 2320 400 {}
N 2320 400 2320 430 {}
C {devices/capa.sym} 2200 400 0 0 {name=cwnsw m=1 value=0.5f}
C {devices/lab_pin.sym} 2200 430 0 1 {name=l41 lab=vss}
N 2320 490 2320 520 {lab=nom}
N 2320 520 2320 550 {}
N 2320 520 2380 520 {}
C {devices/capa.sym} 2380 550 0 0 {name=cwnom m=1 value=0.5f}
C {devices/lab_pin.sym} 2380 580 0 1 {name=l42 lab=vss}
N 1920 220 1980 220 {}
N 1920 340 1980 340 {}
N 2220 220 2280 220 {}
N 2220 340 2280 340 {}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l43 lab=pd}
C {devices/lab_pin.sym} 2280 460 0 0 {name=l44 lab=na}
C {devices/lab_pin.sym} 2280 580 0 0 {name=l45 lab=nb}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 2020 220 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 2320 220 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 2020 340 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 2320 340 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 2320 460 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 2320 580 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 2320 610 0 1 {name=l54 lab=vss}
T {3.125 uA, L 1u keeps it flat up to 0.65 of vdd} 2060 85 0 0 0.2 0.2 {}
T {MPSW to out on dn, MPSX the same size} 2470 205 0 0 0.2 0.2 {}
T {MNSW to out on up, MNSX the same size,
equal gate area on up and upb} 2470 325 0 0 0.2 0.2 {}
T {cascode keeps the sink flat down to 0.3 of vdd} 2470 445 0 0 0.2 0.2 {}
T {same as MNR} 2470 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 100 0 0 {name=MFT l=1u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 220 0 0 {name=MFA l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 220 0 1 {name=MFB l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 340 0 0 {name=MFLA l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 340 0 0 {name=MFLB l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3020 130 3020 160 {lab=tail}
N 3020 160 3020 190 {}
N 3020 160 3060 160 {}
N 3060 160 3120 160 {}
N 3120 160 3180 160 {}
N 3180 160 3220 160 {}
N 3220 160 3220 190 {}
N 3020 220 3060 220 {}
N 3060 220 3060 160 {}
N 3220 220 3180 220 {}
N 3180 220 3180 160 {}
C {devices/capa.sym} 3120 190 0 0 {name=cwtail m=1 value=0.5f}
C {devices/lab_pin.sym} 3120 220 0 1 {name=l55 lab=vss}
N 3020 250 3020 280 {lab=fold}
N 3020 280 3020 310 {}
N 2980 280 3020 280 {}
N 2980 280 2980 340 {}
N 3020 280 3100 280 {}
N 3100 280 3100 340 {}
N 3100 340 3180 340 {}
C {devices/capa.sym} 3100 370 0 0 {name=cwfold m=1 value=0.5f}
C {devices/lab_pin.sym} 3100 400 0 1 {name=l56 lab=vss}
N 3220 250 3220 280 {}
N 3220 280 3220 310 {}
N 3260 220 3260 280 {}
N 3260 280 3220 280 {}
N 3300 280 3260 280 {}
N 2100 680 3300 680 {}
N 3300 680 3300 280 {}
N 3300 680 3300 710 {}
N 3300 680 3400 680 {}
C {sg13g2_pr/cap_cmim.sym} 3300 740 0 0 {name=CD model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {devices/capa.sym} 3400 710 0 0 {name=cwdummy m=1 value=2f}
C {devices/lab_pin.sym} 3300 770 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 3400 740 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l59 lab=pd}
C {devices/lab_pin.sym} 3020 70 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 3020 100 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 3020 340 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 3020 370 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 3220 340 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 3220 370 0 1 {name=l65 lab=vss}
T {3.125 uA tail from pd, off with the pump} 3060 85 0 0 0.2 0.2 {}
T {MFA: PMOS pair, bulk on source for headroom at the top of the window
MFB: same as MFA, unity-gain feedback holds dummy at out} 3340 205 0 0 0.2 0.2 {}
T {mirror load, L 1u} 3340 325 0 0 0.2 0.2 {}
T {holds the dummy node while one path alone is steered to out} 3450 725 0 0 0.2 0.2 {}
