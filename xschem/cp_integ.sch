v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ENABLE} 0 -60 0 0 0.4 0.4 {}
T {REFERENCE FROM VBN} 500 -60 0 0 0.4 0.4 {}
T {NMOS CASCODE BIAS} 1800 -60 0 0 0.4 0.4 {}
T {SOURCE AND SINK, STEERED} 2500 -60 0 0 0.4 0.4 {}
T {DUMMY FOLLOWER} 3500 -60 0 0 0.4 0.4 {}
C {devices/iopin.sym} 20 -120 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 20 -90 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 2520 340 0 0 {name=p3 lab=upb}
C {devices/ipin.sym} 2760 340 0 0 {name=p4 lab=up}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2800 340 0 0 {name=xupdly VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/ipin.sym} 2520 220 0 0 {name=p5 lab=dn}
C {devices/ipin.sym} 2820 220 0 0 {name=p6 lab=dnb}
C {devices/ipin.sym} 20 160 0 0 {name=p8 lab=en}
C {devices/opin.sym} 3140 0 0 0 {name=p9 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MIE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=MIE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 340 0 0 {name=MPU l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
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
T {pd to vdd when disabled, against MR's 100 uA:
10u, so pd stays within about 50 mV of vdd
and every PMOS on pd is off} 240 325 0 0 0.2 0.2 {}
T {na and nb to vss when disabled} 240 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MPD l=1u w=96.25u ng=77 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 130 620 160 {}
N 580 100 580 160 {}
N 580 160 620 160 {}
C {devices/lab_pin.sym} 580 160 0 0 {name=l14 lab=pd}
C {devices/lab_pin.sym} 620 70 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 620 100 0 1 {name=l17 lab=vdd}
C {sg13g2_pr/rppd.sym} 1920 190 0 0 {name=RSB w=0.5u l=45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 280 0 0 {name=MNRC l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=MNR l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1920 145 1920 160 {}
N 1920 220 1920 235 {}
N 1920 235 1920 250 {}
N 1920 310 1920 340 {}
N 1920 340 1920 370 {}
N 1920 340 1960 340 {}
C {devices/lab_pin.sym} 1920 145 0 1 {name=l22 lab=na}
C {devices/lab_pin.sym} 1920 235 0 1 {name=l23 lab=nb}
C {devices/capa.sym} 1960 370 0 0 {name=cwnmid m=1 value=0.5f}
C {devices/lab_pin.sym} 1960 400 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 1880 280 0 0 {name=l28 lab=na}
C {devices/lab_pin.sym} 1920 280 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l30 lab=nb}
C {devices/lab_pin.sym} 1920 400 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1920 430 0 1 {name=l32 lab=vss}
T {23 kOhm: 0.15 V of margin on MNR's drain at N = 5} 2020 175 0 0 0.2 0.2 {}
T {wide cascode, low Vdsat} 2020 265 0 0 0.2 0.2 {}
T {L 1u for output resistance, 5 to 8 uA per um} 2020 385 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 560 0 0 {name=cwpd m=1 value=2.5f}
C {devices/capa.sym} 2020 560 0 0 {name=cwna m=1 value=1.5f}
C {devices/capa.sym} 2140 560 0 0 {name=cwnb m=1 value=1.5f}
C {devices/lab_pin.sym} 1900 530 0 1 {name=l33 lab=pd}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l34 lab=na}
C {devices/lab_pin.sym} 2140 530 0 1 {name=l35 lab=nb}
C {devices/lab_pin.sym} 1900 590 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 2020 590 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 2140 590 0 1 {name=l38 lab=vss}
T {bias line wire loads} 1880 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 220 0 0 {name=MPSX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 220 0 0 {name=MPSW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 340 0 0 {name=MNSX l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 340 0 0 {name=MNSW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 460 0 0 {name=MNC l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 580 0 0 {name=MNO l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2620 160 2620 190 {}
N 2620 160 2700 160 {}
N 2700 160 2920 160 {}
N 2920 160 2920 190 {}
C {devices/capa.sym} 2700 190 0 0 {name=cwpsw m=1 value=0.5f}
C {devices/lab_pin.sym} 2700 220 0 1 {name=l39 lab=vss}
N 2620 250 2620 280 {}
N 2620 280 2620 310 {}
N 2620 280 2700 280 {}
N 2700 280 2700 680 {}
N 2920 250 2920 280 {}
N 2920 280 2920 310 {}
N 2920 280 2980 280 {}
N 2980 280 3040 280 {}
N 3040 280 3040 40 {}
N 3040 40 3140 40 {}
N 3140 40 3140 0 {}
N 3140 40 3540 40 {}
N 3540 40 3540 220 {}
N 3540 220 3580 220 {}
C {devices/capa.sym} 2980 310 0 0 {name=cwout m=1 value=1.5f}
C {devices/lab_pin.sym} 2980 340 0 1 {name=l40 lab=vss}
N 2620 370 2800 370 {}
N 2800 370 2920 370 {}
N 2920 370 2920 400 {}
N 2920 400 2920 430 {}
C {devices/capa.sym} 2800 400 0 0 {name=cwnsw m=1 value=0.5f}
C {devices/lab_pin.sym} 2800 430 0 1 {name=l41 lab=vss}
N 2920 490 2920 520 {}
N 2920 520 2920 550 {}
N 2920 520 2980 520 {}
C {devices/capa.sym} 2980 550 0 0 {name=cwnom m=1 value=0.5f}
C {devices/lab_pin.sym} 2980 580 0 1 {name=l42 lab=vss}
N 2520 220 2580 220 {}
N 2520 340 2580 340 {}
N 2820 220 2880 220 {}
N 2840 340 2880 340 {}
C {devices/lab_pin.sym} 2880 460 0 0 {name=l44 lab=na}
C {devices/lab_pin.sym} 2880 580 0 0 {name=l45 lab=nb}
C {devices/lab_pin.sym} 2620 220 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 2920 220 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 2620 340 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 2920 340 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 2920 460 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 2920 580 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 2920 610 0 1 {name=l54 lab=vss}
T {MPSW to out on dn, MPSX the same size} 3070 205 0 0 0.2 0.2 {}
T {MNSW to out on up, MNSX the same size,
equal gate area on up and upb.
xupdly delays up to line up with upb from the pfd's buf_16, so both
sides break before they make. Without it only the source side did,
and psw added its charge to out.} 3070 325 0 0 0.2 0.2 {}
T {cascode keeps the sink flat down to 0.3 of vdd} 3070 445 0 0 0.2 0.2 {}
T {same as MNR} 3070 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 100 0 0 {name=MFT l=1u w=22.5u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 220 0 0 {name=MFA l=0.25u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 220 0 1 {name=MFB l=0.25u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 340 0 0 {name=MFLA l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 340 0 0 {name=MFLB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3620 130 3620 160 {}
N 3620 160 3620 190 {}
N 3620 160 3660 160 {}
N 3660 160 3720 160 {}
N 3720 160 3780 160 {}
N 3780 160 3820 160 {}
N 3820 160 3820 190 {}
N 3620 220 3660 220 {}
N 3660 220 3660 160 {}
N 3820 220 3780 220 {}
N 3780 220 3780 160 {}
C {devices/capa.sym} 3720 190 0 0 {name=cwtail m=1 value=0.5f}
C {devices/lab_pin.sym} 3720 220 0 1 {name=l55 lab=vss}
N 3620 250 3620 280 {}
N 3620 280 3620 310 {}
N 3580 280 3620 280 {}
N 3580 280 3580 340 {}
N 3620 280 3700 280 {}
N 3700 280 3700 340 {}
N 3700 340 3780 340 {}
C {devices/capa.sym} 3700 370 0 0 {name=cwfold m=1 value=0.5f}
C {devices/lab_pin.sym} 3700 400 0 1 {name=l56 lab=vss}
N 3820 250 3820 280 {}
N 3820 280 3820 310 {}
N 3860 220 3860 280 {}
N 3860 280 3820 280 {}
N 3900 280 3860 280 {}
N 2700 680 3900 680 {}
N 3900 680 3900 280 {}
N 3900 680 3900 710 {}
N 3900 680 4000 680 {}
C {sg13g2_pr/cap_cmim.sym} 3900 740 0 0 {name=CD model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {devices/capa.sym} 4000 710 0 0 {name=cwdummy m=1 value=2f}
C {devices/lab_pin.sym} 3900 770 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 4000 740 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 3580 100 0 0 {name=l59 lab=pd}
C {devices/lab_pin.sym} 3620 70 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 3620 100 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 3620 340 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 3620 370 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 3820 340 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 3820 370 0 1 {name=l65 lab=vss}
T {18 fingers, about 23 uA from pd by the finger ratio
(nine times the 2.6 uA of two; not simulated alone),
three times the 7.8 uA steered onto dummy, off with the pump. With
two fingers (2.6 uA) the dummy sat 9 to 18 mV under
vctrl and crept for 0.6 us after the enable (slow)} 3660 85 0 0 0.2 0.2 {}
T {MFA: PMOS pair, bulk on source for headroom at the top of the window
MFB: same as MFA, unity-gain feedback holds dummy at out;
8u/0.25u for a small Vov at 12 uA, so the tail keeps its Vds} 3940 205 0 0 0.2 0.2 {}
T {mirror load, L 1u, 2u wide to stay saturated at 12 uA} 3940 325 0 0 0.2 0.2 {}
T {holds the dummy node while one path alone is steered to out} 4050 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=MRC l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 340 0 0 {name=MR l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 160 620 190 {}
N 620 250 620 280 {}
N 620 280 620 310 {}
N 620 280 680 280 {}
C {devices/capa.sym} 680 310 0 0 {name=cwrs m=1 value=0.5f}
C {devices/lab_pin.sym} 680 340 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 580 220 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 620 220 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 620 340 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 620 370 0 1 {name=l21 lab=vss}
C {devices/ipin.sym} 520 340 0 0 {name=p7 lab=vbn}
N 520 340 580 340 {}
T {MRC: cascode on vdd, holds MR near the tail's Vds. MR conducts
whenever vbn is up, since a mirror that turned on at the enable
put its channel charge onto vbn: 11 mV there and the ring 4 % fast
for about 10 ns, with both pumps switched (own run, typical)} 480 520 0 0 0.2 0.2 {}
T {MR: 4u/0.5u, one finger as wide as the ring's tail fingers, 100 uA} 480 650 0 0 0.2 0.2 {}
N 620 160 920 160 {}
C {integ_unit.sym} 900 300 0 0 {name=xu1}
N 920 160 920 240 {}
N 920 160 1080 160 {}
N 900 400 1060 400 {}
N 920 420 1080 420 {}
N 900 360 900 400 {}
N 920 360 920 420 {}
C {devices/lab_pin.sym} 880 240 0 0 {name=lv0 lab=vdd}
C {devices/lab_pin.sym} 880 360 0 0 {name=lg0 lab=vss}
C {devices/lab_pin.sym} 840 280 0 0 {name=ls0 lab=vdd}
C {devices/lab_pin.sym} 840 320 0 0 {name=lt0 lab=vss}
C {integ_unit.sym} 1060 300 0 0 {name=xu2}
N 1080 160 1080 240 {}
N 1080 160 1240 160 {}
N 1060 400 1220 400 {}
N 1080 420 1240 420 {}
N 1060 360 1060 400 {}
N 1080 360 1080 420 {}
C {devices/lab_pin.sym} 1040 240 0 0 {name=lv1 lab=vdd}
C {devices/lab_pin.sym} 1040 360 0 0 {name=lg1 lab=vss}
C {devices/lab_pin.sym} 1000 280 0 0 {name=ls1 lab=vdd}
C {devices/lab_pin.sym} 1000 320 0 0 {name=lt1 lab=vss}
C {integ_unit.sym} 1220 300 0 0 {name=xu3}
N 1240 160 1240 240 {}
N 1240 160 1400 160 {}
N 1220 400 1380 400 {}
N 1240 420 1400 420 {}
N 1220 360 1220 400 {}
N 1240 360 1240 420 {}
C {devices/lab_pin.sym} 1200 240 0 0 {name=lv2 lab=vdd}
C {devices/lab_pin.sym} 1200 360 0 0 {name=lg2 lab=vss}
C {devices/lab_pin.sym} 1160 280 0 0 {name=ls2 lab=vdd}
C {devices/lab_pin.sym} 1160 320 0 0 {name=lt2 lab=vss}
C {integ_unit.sym} 1380 300 0 0 {name=xu4}
N 1400 160 1400 240 {}
N 1400 160 1560 160 {}
N 1380 400 1540 400 {}
N 1400 420 1560 420 {}
N 1380 360 1380 400 {}
N 1400 360 1400 420 {}
C {devices/lab_pin.sym} 1360 240 0 0 {name=lv3 lab=vdd}
C {devices/lab_pin.sym} 1360 360 0 0 {name=lg3 lab=vss}
C {devices/lab_pin.sym} 1320 280 0 0 {name=ls3 lab=vdd}
C {devices/lab_pin.sym} 1320 320 0 0 {name=lt3 lab=vss}
C {integ_unit.sym} 1540 300 0 0 {name=xu5}
N 1560 160 1560 240 {}
N 1560 160 1720 160 {}
N 1540 400 1700 400 {}
N 1560 420 1720 420 {}
N 1540 360 1540 400 {}
N 1560 360 1560 420 {}
C {devices/lab_pin.sym} 1520 240 0 0 {name=lv4 lab=vdd}
C {devices/lab_pin.sym} 1520 360 0 0 {name=lg4 lab=vss}
C {devices/lab_pin.sym} 1480 280 0 0 {name=ls4 lab=vdd}
C {devices/lab_pin.sym} 1480 320 0 0 {name=lt4 lab=vss}
C {integ_unit.sym} 1700 300 0 0 {name=xu6}
N 1720 160 1720 240 {}
N 1700 360 1700 400 {}
N 1720 360 1720 420 {}
C {devices/lab_pin.sym} 1680 240 0 0 {name=lv5 lab=vdd}
C {devices/lab_pin.sym} 1680 360 0 0 {name=lg5 lab=vss}
C {devices/lab_pin.sym} 1640 280 0 0 {name=ls5 lab=vdd}
C {devices/lab_pin.sym} 1640 320 0 0 {name=lt5 lab=vss}
N 1700 400 1760 400 {}
N 1720 420 1780 420 {}
C {devices/lab_pin.sym} 1760 400 0 1 {name=lna lab=na}
C {devices/lab_pin.sym} 1780 420 0 1 {name=lpsw lab=psw}
C {devices/lab_pin.sym} 2620 160 0 0 {name=lpsw2 lab=psw}
T {six units, always on, 7.8 uA at every N.
The current does not follow N. Calibration keeps vctrl near mid-window,
so K_vco and the vbp gain both scale with the ring frequency and K/N
is already constant. Switched units made the bandwidth grow with N.} 860 450 0 0 0.2 0.2 {}
T {77 fingers, so MR's 100 uA gives 1.30 uA a finger} 700 85 0 0 0.2 0.2 {}
