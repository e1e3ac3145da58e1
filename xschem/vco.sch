v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ENABLE} -2100 -500 0 0 0.4 0.4 {}
T {START-UP} -1480 -500 0 0 0.4 0.4 {}
T {REPLICA} -900 -500 0 0 0.4 0.4 {}
T {AMPLIFIER} -460 -500 0 0 0.4 0.4 {}
T {VBP HALF STAGE} 0 -500 0 0 0.4 0.4 {}
T {RING} 560 -500 0 0 0.4 0.4 {}
T {Each stage takes the one before crossed: three inversions,
so the three stages and their wiring are alike.} 560 -470 0 0 0.2 0.2 {}
T {MOFFP 2u/0.13u: vbp to vdd
when disabled} -2100 -440 0 0 0.2 0.2 {}
T {MEP 0.5u/0.13u: enable
inverter, static load only} -1920 -440 0 0 0.2 0.2 {}
T {MSP 0.15u/6u: weak
pull-up, under 1 uA} -1420 -440 0 0 0.2 0.2 {}
T {MLR 6u/0.26u: gate on vbp, as the
ring's loads. The amplifier then sets
the tails for the loads' bias, so a
kick on vbp moves vbn with it.} -900 -440 0 0 0.2 0.2 {}
T {MDR 6u/0.26u: half of
the stage's diode load} -680 -400 0 0 0.2 0.2 {}
T {MOT 2u/1u: fixed tail of 9 to 24 uA.
A tail on vbp let the loop stall
near zero current for 40 ns.} -460 -440 0 0 0.2 0.2 {}
T {MLV, MDV 30u/0.26u: both loads
diode-connected to copy vctrl onto
vbp, 2.5 times the stage's load} 0 -440 0 0 0.2 0.2 {}
T {RVBP 2u/2.8u rppd,
400 ohm: most of
vbp's drive, so the
C2 pole moves less
with the bias current
than 1/gm would.} 290 -360 0 0 0.2 0.2 {}
T {MEN 0.3u/0.13u: minimum size} -1900 270 0 0 0.2 0.2 {}
T {MOFFN 1u/0.13u: vbn to vss
when disabled} -1700 270 0 0 0.2 0.2 {}
T {MSC 0.3u/0.13u: holds the
kick off when disabled} -1500 330 0 0 0.2 0.2 {}
T {MSS 1u/0.5u: drops the kick
near vbn = 0.3 V} -1240 270 0 0 0.2 0.2 {}
T {MSK 1u/0.13u: lifts vbn out of
the zero-current state} -1080 330 0 0 0.2 0.2 {}
T {MAR 3u/0.26u: half of
the stage's pair device} -880 270 0 0 0.2 0.2 {}
T {MTR 6.6u/0.5u: half-size
replica at the same density} -880 330 0 0 0.2 0.2 {}
T {MOA, MOB 2u/0.5u: PMOS pair
for vctrl down to 0.4 V} -500 330 0 0 0.2 0.2 {}
T {MOM, MON 1u/0.5u: mirror
load, long L for gain} -340 270 0 0 0.2 0.2 {}
T {MTV 33u/0.5u: 2.5 times the stage's
tail, 1/gm about 190 ohm at typical} -140 330 0 0 0.2 0.2 {}
T {MAV 15u/0.26u: 2.5 times
the stage's pair} 90 330 0 0 0.2 0.2 {}
N -2200 400 -2080 400 {lab=en}
N -2080 400 -1900 400 {lab=en}
N -1900 400 640 400 {lab=en}
N 640 400 1160 400 {lab=en}
N 1160 400 1680 400 {lab=en}
N -2080 400 -2080 -200 {lab=en}
N -2080 -200 -2060 -200 {lab=en}
N -2020 -230 -2020 -260 {lab=vdd}
N -2020 -200 -1980 -200 {lab=vdd}
N -2020 -170 -2020 -120 {lab=vbp}
N -1900 400 -1900 160 {lab=en}
N -1900 160 -1900 -200 {lab=en}
N -1900 -200 -1860 -200 {lab=en}
N -1900 160 -1860 160 {lab=en}
N -1820 -230 -1820 -260 {lab=vdd}
N -1820 -200 -1780 -200 {lab=vdd}
N -1820 190 -1820 220 {lab=vss}
N -1820 160 -1780 160 {lab=vss}
N -1820 -170 -1820 -20 {}
N -1820 -20 -1820 130 {}
N -1820 -20 -1720 -20 {}
N -1720 -20 -1720 -300 {}
N -1720 -300 -1660 -300 {}
N -1660 -300 -1480 -300 {}
N -1480 -300 -1340 -300 {}
N -1340 -300 -380 -300 {}
N -1660 -300 -1660 160 {}
N -1660 160 -1640 160 {}
N -1600 130 -1600 90 {lab=vbn}
N -1600 190 -1600 220 {lab=vss}
N -1600 160 -1560 160 {lab=vss}
N -1480 -300 -1480 160 {}
N -1480 160 -1460 160 {}
N -1420 130 -1420 -20 {}
N -1420 190 -1420 220 {lab=vss}
N -1420 160 -1380 160 {lab=vss}
N -1340 -300 -1340 -200 {}
N -1340 -200 -1320 -200 {}
N -1280 -230 -1280 -260 {lab=vdd}
N -1280 -200 -1240 -200 {lab=vdd}
N -1280 -170 -1280 -20 {}
N -1420 -20 -1280 -20 {}
N -1280 -20 -1220 -20 {}
N -1220 -20 -1140 -20 {}
N -1140 -20 -1060 -20 {}
N -1140 130 -1140 -20 {}
N -1180 160 -1200 160 {lab=vbn}
N -1140 190 -1140 220 {lab=vss}
N -1140 160 -1100 160 {lab=vss}
N -1020 -50 -1020 -90 {lab=vdd}
N -1020 10 -1020 50 {lab=vbn}
N -1020 -20 -980 -20 {lab=vss}
N -880 -200 -900 -200 {lab=vctrl}
N -840 -230 -840 -260 {lab=vdd}
N -840 -200 -800 -200 {lab=vdd}
N -840 -170 -840 -130 {}
N -720 -200 -720 -130 {}
N -680 -230 -680 -260 {lab=vdd}
N -680 -200 -640 -200 {lab=vdd}
N -680 -170 -680 -130 {}
N -840 -130 -760 -130 {}
N -760 -130 -720 -130 {}
N -720 -130 -680 -130 {}
N -680 -130 -540 -130 {}
N -680 -130 -680 -30 {}
N -720 0 -740 0 {lab=vdd}
N -680 0 -640 0 {lab=vss}
N -680 30 -680 80 {}
N -680 80 -680 130 {}
N -720 160 -740 160 {lab=vbn}
N -680 190 -680 220 {lab=vss}
N -680 160 -640 160 {lab=vss}
N -540 -130 -540 0 {}
N -540 0 -460 0 {}
N -380 -300 -380 -200 {}
N -380 -200 -360 -200 {}
N -320 -230 -320 -260 {lab=vdd}
N -320 -200 -280 -200 {lab=vdd}
N -320 -170 -320 -100 {}
N -420 -30 -420 -100 {}
N -200 -30 -200 -100 {}
N -420 -100 -320 -100 {}
N -320 -100 -200 -100 {}
N -420 0 -380 0 {lab=vdd}
N -200 0 -240 0 {lab=vdd}
N -160 0 -140 0 {lab=vctrl}
N -420 30 -420 80 {}
N -420 80 -420 130 {}
N -420 80 -340 80 {}
N -340 80 -340 160 {}
N -380 160 -340 160 {}
N -340 160 -240 160 {}
N -420 160 -460 160 {lab=vss}
N -420 190 -420 220 {lab=vss}
N -200 190 -200 220 {lab=vss}
N -200 160 -160 160 {lab=vss}
N -200 30 -200 80 {lab=vbn}
N -200 80 -200 130 {lab=vbn}
N -200 80 -100 80 {lab=vbn}
N -100 80 -60 80 {lab=vbn}
N 40 -200 40 -130 {lab=vbp_drive}
N 220 -200 220 -130 {lab=vbp_drive}
N 80 -170 80 -130 {lab=vbp_drive}
N 260 -170 260 -130 {lab=vbp_drive}
N 40 -130 80 -130 {lab=vbp_drive}
N 80 -130 220 -130 {lab=vbp_drive}
N 220 -130 260 -130 {lab=vbp_drive}
N 260 -130 310 -130 {lab=vbp_drive}
N 370 -130 400 -130 {lab=vbp}
N 400 -130 420 -130 {lab=vbp}
N 80 -230 80 -260 {lab=vdd}
N 80 -200 120 -200 {lab=vdd}
N 260 -230 260 -260 {lab=vdd}
N 260 -200 300 -200 {lab=vdd}
N 260 -130 260 -30 {lab=vbp_drive}
N 220 0 200 0 {lab=vdd}
N 260 0 300 0 {lab=vss}
N 260 30 260 80 {}
N 260 80 260 130 {}
N 220 160 200 160 {lab=vbn}
N 260 190 260 220 {lab=vss}
N 260 160 300 160 {lab=vss}
N 560 -100 560 -140 {lab=vbp}
N 600 -100 600 -140 {lab=vdd}
N 560 100 560 140 {lab=vbn}
N 600 100 600 140 {lab=vss}
N 640 100 640 400 {lab=en}
N 1080 -100 1080 -140 {lab=vbp}
N 1120 -100 1120 -140 {lab=vdd}
N 1080 100 1080 140 {lab=vbn}
N 1120 100 1120 140 {lab=vss}
N 1160 100 1160 400 {lab=en}
N 1600 -100 1600 -140 {lab=vbp}
N 1640 -100 1640 -140 {lab=vdd}
N 1600 100 1600 140 {lab=vbn}
N 1640 100 1640 140 {lab=vss}
N 1680 100 1680 400 {lab=en}
N 680 -20 880 -20 {}
N 880 -20 990 -20 {}
N 990 -20 1000 -20 {}
N 1000 -20 1030 20 {}
N 1030 20 1040 20 {}
N 680 20 880 20 {}
N 880 20 990 20 {}
N 990 20 1000 20 {}
N 1000 20 1030 -20 {}
N 1030 -20 1040 -20 {}
N 1200 -20 1400 -20 {}
N 1400 -20 1510 -20 {}
N 1510 -20 1520 -20 {}
N 1520 -20 1550 20 {}
N 1550 20 1560 20 {}
N 1200 20 1400 20 {}
N 1400 20 1510 20 {}
N 1510 20 1520 20 {}
N 1520 20 1550 -20 {}
N 1550 -20 1560 -20 {}
N 1720 -20 1920 -20 {lab=outp}
N 1920 -20 2030 -20 {lab=outp}
N 2030 -20 2160 -20 {lab=outp}
N 2160 -20 2240 -20 {lab=outp}
N 1720 20 1920 20 {lab=outn}
N 1920 20 2030 20 {lab=outn}
N 2030 20 2120 20 {lab=outn}
N 2120 20 2240 20 {lab=outn}
N 2120 20 2120 -380 {lab=outn}
N 2120 -380 480 -380 {lab=outn}
N 480 -380 480 -20 {lab=outn}
N 480 -20 520 -20 {lab=outn}
N 2160 -20 2160 -420 {lab=outp}
N 2160 -420 440 -420 {lab=outp}
N 440 -420 440 20 {lab=outp}
N 440 20 520 20 {lab=outp}
N 880 -40 880 -20 {}
N 880 40 880 20 {}
N 1400 -40 1400 -20 {}
N 1400 40 1400 20 {}
N 1920 -40 1920 -20 {lab=outp}
N 1920 40 1920 20 {lab=outn}
C {devices/iopin.sym} -2400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -2400 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -2380 -200 0 0 {name=p3 lab=vctrl}
C {devices/iopin.sym} -2400 -160 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -2400 -120 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -2380 -60 0 0 {name=p6 lab=band[2]}
C {devices/ipin.sym} -2380 -20 0 0 {name=p7 lab=band[1]}
C {devices/ipin.sym} -2380 20 0 0 {name=p8 lab=band[0]}
C {devices/ipin.sym} -2200 400 0 0 {name=p9 lab=en}
C {devices/opin.sym} 2240 -20 0 0 {name=p10 lab=outp}
C {devices/opin.sym} 2240 20 0 0 {name=p11 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} -2040 -200 0 0 {name=MOFFP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -2020 -260 1 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -1980 -200 2 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -2020 -120 3 0 {name=l3 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} -1840 -200 0 0 {name=MEP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1840 160 0 0 {name=MEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1820 -260 1 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} -1780 -200 2 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -1820 220 3 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -1780 160 2 0 {name=l7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1620 160 0 0 {name=MOFFN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1600 90 1 0 {name=l8 lab=vbn}
C {devices/lab_pin.sym} -1600 220 3 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} -1560 160 2 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1440 160 0 0 {name=MSC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1420 220 3 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} -1380 160 2 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -200 0 0 {name=MSP l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1280 -260 1 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -1240 -200 2 0 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1160 160 0 0 {name=MSS l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1200 160 0 0 {name=l16 lab=vbn}
C {devices/lab_pin.sym} -1140 220 3 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} -1100 160 2 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1040 -20 0 0 {name=MSK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1020 -90 1 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -1020 50 3 0 {name=l20 lab=vbn}
C {devices/lab_pin.sym} -980 -20 2 0 {name=l21 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 -200 0 0 {name=MLR l=0.26u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -900 -200 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} -840 -260 1 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} -800 -200 2 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -200 0 0 {name=MDR l=0.26u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -680 -260 1 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -640 -200 2 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 0 0 0 {name=MAR l=0.26u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -740 0 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} -640 0 2 0 {name=l29 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 160 0 0 {name=MTR l=0.5u w=6.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -740 160 0 0 {name=l31 lab=vbn}
C {devices/lab_pin.sym} -680 220 3 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} -640 160 2 0 {name=l33 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -200 0 0 {name=MOT l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -320 -260 1 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} -280 -200 2 0 {name=l35 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 0 0 0 {name=MOA l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 0 0 1 {name=MOB l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 0 2 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} -240 0 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} -140 0 2 0 {name=l38 lab=vctrl}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 160 0 1 {name=MOM l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 160 0 0 {name=MON l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -460 160 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} -420 220 3 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} -200 220 3 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} -160 160 2 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} -60 80 2 0 {name=l46 lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -200 0 0 {name=MLV l=0.26u w=30u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -200 0 0 {name=MDV l=0.26u w=30u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -260 1 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 120 -200 2 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 260 -260 1 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 300 -200 2 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 420 -130 2 0 {name=l52 lab=vbp}
C {sg13g2_pr/rppd.sym} 340 -130 1 0 {name=RVBP w=2u l=2.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 160 -130 3 0 {name=l89 lab=vbp_drive}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MAV l=0.26u w=15u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 0 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 300 0 2 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 160 0 0 {name=MTV l=0.5u w=33u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 160 0 0 {name=l56 lab=vbn}
C {devices/lab_pin.sym} 260 220 3 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 300 160 2 0 {name=l58 lab=vss}
C {vco_stage.sym} 600 0 0 0 {name=xstage1}
C {vco_stage.sym} 1120 0 0 0 {name=xstage2}
C {vco_stage.sym} 1640 0 0 0 {name=xstage3}
C {devices/lab_pin.sym} 560 -140 1 0 {name=l59 lab=vbp}
C {devices/lab_pin.sym} 600 -140 1 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 560 140 3 0 {name=l61 lab=vbn}
C {devices/lab_pin.sym} 600 140 3 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1080 -140 1 0 {name=l63 lab=vbp}
C {devices/lab_pin.sym} 1120 -140 1 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1080 140 3 0 {name=l65 lab=vbn}
C {devices/lab_pin.sym} 1120 140 3 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1600 -140 1 0 {name=l67 lab=vbp}
C {devices/lab_pin.sym} 1640 -140 1 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 1600 140 3 0 {name=l69 lab=vbn}
C {devices/lab_pin.sym} 1640 140 3 0 {name=l70 lab=vss}
C {vco_band.sym} 880 -100 2 1 {name=xband1p}
C {vco_band.sym} 880 100 0 0 {name=xband1n}
C {vco_band.sym} 1400 -100 2 1 {name=xband2p}
C {vco_band.sym} 1400 100 0 0 {name=xband2n}
C {vco_band.sym} 1920 -100 2 1 {name=xbandp}
C {vco_band.sym} 1920 100 0 0 {name=xbandn}
C {devices/lab_pin.sym} 810 -100 0 0 {name=l71 lab=band[2:0]}
C {devices/lab_pin.sym} 810 100 0 0 {name=l72 lab=band[2:0]}
C {devices/lab_pin.sym} 1330 -100 0 0 {name=l73 lab=band[2:0]}
C {devices/lab_pin.sym} 1330 100 0 0 {name=l74 lab=band[2:0]}
C {devices/lab_pin.sym} 1850 -100 0 0 {name=l75 lab=band[2:0]}
C {devices/lab_pin.sym} 1850 100 0 0 {name=l76 lab=band[2:0]}
C {devices/lab_pin.sym} 880 -160 1 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 880 160 3 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1400 -160 1 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1400 160 3 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 1920 -160 1 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1920 160 3 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 950 -100 2 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 950 100 2 0 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 1470 -100 2 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1470 100 2 0 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 1990 -100 2 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1990 100 2 0 {name=l100 lab=vdd}
