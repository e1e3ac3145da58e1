v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ENABLE} 0 -60 0 0 0.4 0.4 {}
T {REFERENCE FROM VBN} 500 -60 0 0 0.4 0.4 {}
T {UNITS} 1000 -60 0 0 0.4 0.4 {}
T {SOURCE AND SINK, STEERED} 2400 -60 0 0 0.4 0.4 {}
T {DUMMY FOLLOWER} 3500 -60 0 0 0.4 0.4 {}
C {devices/iopin.sym} 20 -120 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 20 -90 0 0 {name=p2 lab=vss}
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
C {devices/capa.sym} 200 220 0 0 {name=cwenb m=1 value=1f}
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
T {pd to vdd when disabled, against MR's 106 uA:
10u, so pd stays within about 50 mV of vdd
and every PMOS on pd is off} 240 325 0 0 0.2 0.2 {}
T {na and nb to vss when disabled} 240 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MPD l=1u w=50u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 130 620 160 {}
N 580 100 580 160 {}
N 580 160 620 160 {}
C {devices/lab_pin.sym} 580 160 0 0 {name=l14 lab=pd}
C {devices/lab_pin.sym} 620 70 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 620 100 0 1 {name=l17 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=MRC l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 340 0 0 {name=MR l=0.5u w=4.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
T {40 fingers, so MR's 106 uA gives 2.66 uA a finger} 700 85 0 0 0.2 0.2 {}
T {MRC: cascode on vdd, holds MR near the tail's Vds. MR conducts
whenever vbn is up, since a mirror that turned on at the enable
put its channel charge onto vbn: 11 mV there and the ring 4 % fast
for about 10 ns, with both pumps switched (own run, typical)} 480 520 0 0 0.2 0.2 {}
T {MR: 4.25u/0.5u, 106 uA from vbn, so that a unit carries 8 uA} 480 650 0 0 0.2 0.2 {}
C {prop_unit.sym} 1000 300 0 0 {name=xu1}
C {devices/lab_pin.sym} 970 230 3 0 {name=lv0 lab=vdd}
C {devices/lab_pin.sym} 1000 230 3 0 {name=lp0 lab=pd}
C {devices/lab_pin.sym} 970 370 1 0 {name=lg0 lab=vss}
C {devices/lab_pin.sym} 990 370 1 0 {name=la0 lab=na}
C {devices/lab_pin.sym} 1010 370 1 0 {name=lb0 lab=nb}
N 1030 230 1030 160 {}
N 1030 370 1030 440 {}
N 1030 160 1190 160 {}
N 1030 440 1190 440 {}
C {prop_unit.sym} 1160 300 0 0 {name=xu2}
C {devices/lab_pin.sym} 1130 230 3 0 {name=lv1 lab=vdd}
C {devices/lab_pin.sym} 1160 230 3 0 {name=lp1 lab=pd}
C {devices/lab_pin.sym} 1130 370 1 0 {name=lg1 lab=vss}
C {devices/lab_pin.sym} 1150 370 1 0 {name=la1 lab=na}
C {devices/lab_pin.sym} 1170 370 1 0 {name=lb1 lab=nb}
N 1190 230 1190 160 {}
N 1190 370 1190 440 {}
N 1190 160 1350 160 {}
N 1190 440 1350 440 {}
C {prop_unit.sym} 1320 300 0 0 {name=xu3}
C {devices/lab_pin.sym} 1290 230 3 0 {name=lv2 lab=vdd}
C {devices/lab_pin.sym} 1320 230 3 0 {name=lp2 lab=pd}
C {devices/lab_pin.sym} 1290 370 1 0 {name=lg2 lab=vss}
C {devices/lab_pin.sym} 1310 370 1 0 {name=la2 lab=na}
C {devices/lab_pin.sym} 1330 370 1 0 {name=lb2 lab=nb}
N 1350 230 1350 160 {}
N 1350 370 1350 440 {}
N 1350 160 1510 160 {}
N 1350 440 1510 440 {}
C {prop_unit.sym} 1480 300 0 0 {name=xu4}
C {devices/lab_pin.sym} 1450 230 3 0 {name=lv3 lab=vdd}
C {devices/lab_pin.sym} 1480 230 3 0 {name=lp3 lab=pd}
C {devices/lab_pin.sym} 1450 370 1 0 {name=lg3 lab=vss}
C {devices/lab_pin.sym} 1470 370 1 0 {name=la3 lab=na}
C {devices/lab_pin.sym} 1490 370 1 0 {name=lb3 lab=nb}
N 1510 230 1510 160 {}
N 1510 370 1510 440 {}
N 1510 160 1670 160 {}
N 1510 440 1670 440 {}
C {prop_unit.sym} 1640 300 0 0 {name=xu5}
C {devices/lab_pin.sym} 1610 230 3 0 {name=lv4 lab=vdd}
C {devices/lab_pin.sym} 1640 230 3 0 {name=lp4 lab=pd}
C {devices/lab_pin.sym} 1610 370 1 0 {name=lg4 lab=vss}
C {devices/lab_pin.sym} 1630 370 1 0 {name=la4 lab=na}
C {devices/lab_pin.sym} 1650 370 1 0 {name=lb4 lab=nb}
N 1670 230 1670 160 {}
N 1670 370 1670 440 {}
N 1670 160 1830 160 {}
N 1670 440 1830 440 {}
C {prop_unit.sym} 1800 300 0 0 {name=xu6}
C {devices/lab_pin.sym} 1770 230 3 0 {name=lv5 lab=vdd}
C {devices/lab_pin.sym} 1800 230 3 0 {name=lp5 lab=pd}
C {devices/lab_pin.sym} 1770 370 1 0 {name=lg5 lab=vss}
C {devices/lab_pin.sym} 1790 370 1 0 {name=la5 lab=na}
C {devices/lab_pin.sym} 1810 370 1 0 {name=lb5 lab=nb}
N 1830 230 1830 160 {}
N 1830 370 1830 440 {}
N 1830 160 1990 160 {}
N 1830 440 1990 440 {}
C {prop_unit.sym} 1960 300 0 0 {name=xu7}
C {devices/lab_pin.sym} 1930 230 3 0 {name=lv6 lab=vdd}
C {devices/lab_pin.sym} 1960 230 3 0 {name=lp6 lab=pd}
C {devices/lab_pin.sym} 1930 370 1 0 {name=lg6 lab=vss}
C {devices/lab_pin.sym} 1950 370 1 0 {name=la6 lab=na}
C {devices/lab_pin.sym} 1970 370 1 0 {name=lb6 lab=nb}
N 1990 230 1990 160 {}
N 1990 370 1990 440 {}
N 1990 160 2150 160 {}
N 1990 440 2150 440 {}
N 2150 160 2620 160 {}
N 2150 440 2620 440 {}
T {seven units of 8 uA, 56 uA, for a loop about 12 % slower than
with eight, which put the transistor loop over 10 MHz at fast, N = 4.
The current is set by the number of units instanced: six give 48 uA
and eleven 88 uA, and the follower's tail holds the dummy node over that range.} 1000 500 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 620 0 0 {name=cwpd m=1 value=10f}
C {devices/capa.sym} 2020 620 0 0 {name=cwna m=1 value=6f}
C {devices/capa.sym} 2140 620 0 0 {name=cwnb m=1 value=6f}
C {devices/lab_pin.sym} 1900 590 0 1 {name=l33 lab=pd}
C {devices/lab_pin.sym} 2020 590 0 1 {name=l34 lab=na}
C {devices/lab_pin.sym} 2140 590 0 1 {name=l35 lab=nb}
C {devices/lab_pin.sym} 1900 650 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 2020 650 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 2140 650 0 1 {name=l38 lab=vss}
T {bias line wire loads} 1880 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 220 0 1 {name=MPSX l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 220 0 0 {name=MPSW l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 340 0 1 {name=MNSX l=0.13u w=2.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 340 0 0 {name=MNSW l=0.13u w=2.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2620 160 2620 190 {}
N 2620 160 2920 160 {}
N 2920 160 2920 190 {}
N 2920 160 3000 160 {}
C {devices/capa.sym} 3000 190 0 0 {name=cwpsw m=1 value=4f}
C {devices/lab_pin.sym} 3000 220 0 1 {name=l39 lab=vss}
N 2620 250 2620 280 {}
N 2620 280 2620 310 {}
N 2620 280 2560 280 {}
N 2560 280 2560 680 {}
C {devices/lab_pin.sym} 2560 680 0 0 {name=ldummy lab=dummy}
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
C {devices/capa.sym} 2980 310 0 0 {name=cwout m=1 value=5f}
C {devices/lab_pin.sym} 2980 340 0 1 {name=l40 lab=vss}
N 2620 370 2620 440 {}
N 2620 440 2620 480 {}
N 2620 480 2770 480 {}
N 2770 480 2920 480 {}
N 2920 480 2920 370 {}
C {devices/capa.sym} 2770 510 0 0 {name=cwnsw m=1 value=4f}
C {devices/lab_pin.sym} 2770 540 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 2620 220 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 2920 220 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 2620 340 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 2920 340 0 1 {name=l51 lab=vss}
C {devices/ipin.sym} 2840 280 0 0 {name=p6 lab=dnb}
N 2840 280 2840 220 {}
N 2780 220 2840 220 {}
N 2840 220 2880 220 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2740 220 0 1 {name=xdndly VDD=vdd VSS=vss prefix=sg13g2_ }
N 2660 220 2700 220 {}
C {devices/ipin.sym} 2720 420 0 0 {name=p3 lab=upb}
N 2720 420 2760 420 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2800 420 0 0 {name=xupdrv VDD=vdd VSS=vss prefix=sg13g2_ }
N 2840 420 2840 340 {}
N 2780 340 2840 340 {}
N 2840 340 2880 340 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2740 340 0 1 {name=xupdly VDD=vdd VSS=vss prefix=sg13g2_ }
N 2660 340 2700 340 {}
C {devices/ipin.sym} 2400 600 0 0 {name=p4 lab=up}
C {devices/ipin.sym} 2400 630 0 0 {name=p5 lab=dn}
T {up and dn are not used: each side is timed
from the pfd's buf_16 output alone (upb, dnb),
so the weak inv_2 edges do not set the
switch-over} 2400 700 0 0 0.2 0.2 {}
T {MPSW to out on dnb, MPSX the same size.
5.5u: psw 0.23 V over out at 60 uA, slow,
and little charge injection.
xdndly (inv_1) turns MPSX off one gate
delay after MPSW turns on, and on one
delay after MPSW turns off, so a pulse
loses about half a gate delay, as on
the up side.} 3080 80 0 0 0.2 0.2 {}
T {MNSW to out on upb, MNSX the same size.
2.75u: nsw 80 mV under out at 60 uA, slow.
xupdrv (inv_1) gives MNSW the sharp
edge of upb, and xupdly times MNSX one
gate delay after it, as on the dn side.} 3080 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 100 0 0 {name=MFT l=1u w=90u ng=72 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 220 0 0 {name=MFA l=0.25u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 220 0 1 {name=MFB l=0.25u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 340 0 0 {name=MFLA l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 340 0 0 {name=MFLB l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {devices/capa.sym} 3720 190 0 0 {name=cwtail m=1 value=1f}
C {devices/lab_pin.sym} 3720 220 0 1 {name=l55 lab=vss}
N 3620 250 3620 280 {}
N 3620 280 3620 310 {}
N 3580 280 3620 280 {}
N 3580 280 3580 340 {}
N 3620 280 3700 280 {}
N 3700 280 3700 340 {}
N 3700 340 3780 340 {}
C {devices/capa.sym} 3700 370 0 0 {name=cwfold m=1 value=1f}
C {devices/lab_pin.sym} 3700 400 0 1 {name=l56 lab=vss}
N 3820 250 3820 280 {}
N 3820 280 3820 310 {}
N 3860 220 3860 280 {}
N 3860 280 3820 280 {}
N 3900 280 3860 280 {}
N 2560 680 3780 680 {}
N 3780 680 3900 680 {}
N 3780 680 3780 710 {}
N 3900 680 3900 280 {}
N 3900 680 3900 710 {}
N 3900 680 4000 680 {}
C {sg13g2_pr/cap_cmim.sym} 3780 740 0 0 {name=CDA model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3900 740 0 0 {name=CDB model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3780 770 0 1 {name=l66 lab=vss}
C {devices/capa.sym} 4000 710 0 0 {name=cwdummy m=1 value=6f}
C {devices/lab_pin.sym} 3900 770 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 4000 740 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 3580 100 0 0 {name=l59 lab=pd}
C {devices/lab_pin.sym} 3620 70 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 3620 100 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 3620 340 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 3620 370 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 3820 340 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 3820 370 0 1 {name=l65 lab=vss}
T {72 fingers on pd, 191 uA, over three times the steered 56 uA:
the follower sinks or sources all of it at every corner, and
twice it with eleven units. Off with the pump.} 3660 55 0 0 0.2 0.2 {}
T {MFA: PMOS pair, bulk on source for headroom at the top of the window,
wide and short (5u/0.25u fingers): gm at 96 uA a side, little load on out
MFB: same as MFA, unity-gain feedback holds dummy at out} 3940 205 0 0 0.2 0.2 {}
T {mirror load, L 1u; 16u: 0.39 to 0.44 V of Vgs at 96 uA,
so MFLB stays saturated at the window's bottom} 3940 325 0 0 0.2 0.2 {}
T {CDA and CDB, 8 pF: 56 uA for 1.5 ns moves the dummy
node about 10 mV before the follower answers, and
twice that current 21 mV} 4050 725 0 0 0.2 0.2 {}
