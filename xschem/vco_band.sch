v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {5.5u x 5.5u unit (46 fF):
band 0 to 1 step near 1.45} 40 -240 0 0 0.2 0.2 {}
T {bit 1, two units} 380 -210 0 0 0.2 0.2 {}
T {bit 2, four units} 860 -210 0 0 0.2 0.2 {}
T {2.75u/0.13u a unit: 240 ohm,
a tenth of the unit's reactance} 20 150 0 0 0.2 0.2 {}
T {2 units of 2.75u} 340 150 0 0 0.2 0.2 {}
T {2 units of 2.75u for four plates:
480 ohm a plate, a fifth of its reactance,
and half the off load on the node} 820 150 0 0 0.2 0.2 {}
T {MR0 to MR2 0.15u/0.3u: node to plate while the
bit is off, so the plate sits at the node's mean
(0.82 V, swinging 0.59 to 1.08 V at slow, band 0)
and the switch's junction stays reverse-biased.
Left floating, the plate pumped itself up through
that junction and sped the ring 0.2 %/us at slow.
Shortest gate: at 2u long their channels loaded
every node and slowed band 0 by 9 %} 1720 -260 0 0 0.2 0.2 {}
N 0 -160 100 -160 {lab=node}
N 100 -160 300 -160 {lab=node}
N 300 -160 400 -160 {lab=node}
N 400 -160 580 -160 {lab=node}
N 580 -160 800 -160 {lab=node}
N 800 -160 880 -160 {lab=node}
N 880 -160 1060 -160 {lab=node}
N 1060 -160 1240 -160 {lab=node}
N 1240 -160 1420 -160 {lab=node}
N 1420 -160 1640 -160 {lab=node}
N 100 -160 100 -130 {lab=node}
N 400 -160 400 -130 {lab=node}
N 580 -160 580 -130 {lab=node}
N 880 -160 880 -130 {lab=node}
N 1060 -160 1060 -130 {lab=node}
N 1240 -160 1240 -130 {lab=node}
N 1420 -160 1420 -130 {lab=node}
N 100 -70 100 -40 {}
N 100 -40 100 10 {}
N 100 -40 220 -40 {}
N 400 -70 400 -40 {}
N 580 -70 580 -40 {}
N 400 -40 400 10 {}
N 400 -40 580 -40 {}
N 580 -40 720 -40 {}
N 880 -70 880 -40 {}
N 1060 -70 1060 -40 {}
N 1240 -70 1240 -40 {}
N 1420 -70 1420 -40 {}
N 880 -40 880 10 {}
N 880 -40 1060 -40 {}
N 1060 -40 1240 -40 {}
N 1240 -40 1420 -40 {}
N 1420 -40 1560 -40 {}
N 60 40 40 40 {lab=band[0]}
N 360 40 340 40 {lab=band[1]}
N 840 40 820 40 {lab=band[2]}
N 100 40 140 40 {lab=vss}
N 400 40 440 40 {lab=vss}
N 880 40 920 40 {lab=vss}
N 100 70 100 120 {lab=vss}
N 400 70 400 120 {lab=vss}
N 880 70 880 120 {lab=vss}
N 0 120 100 120 {lab=vss}
N 100 120 400 120 {lab=vss}
N 400 120 880 120 {lab=vss}
N 300 -160 300 -130 {lab=node}
N 300 -70 300 -40 {}
N 220 -40 300 -40 {}
N 240 -100 260 -100 {lab=band[0]}
N 300 -100 340 -100 {lab=vdd}
N 800 -160 800 -130 {lab=node}
N 800 -70 800 -40 {}
N 720 -40 800 -40 {}
N 740 -100 760 -100 {lab=band[1]}
N 800 -100 840 -100 {lab=vdd}
N 1640 -160 1640 -130 {lab=node}
N 1640 -70 1640 -40 {}
N 1560 -40 1640 -40 {}
N 1580 -100 1600 -100 {lab=band[2]}
N 1640 -100 1680 -100 {lab=vdd}
C {devices/iopin.sym} 0 -160 2 0 {name=p1 lab=node}
C {devices/ipin.sym} -60 40 0 0 {name=p2 lab=band[2:0]}
C {devices/iopin.sym} 0 120 2 0 {name=p3 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 -100 0 0 {name=C00 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=C10 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 580 -100 0 0 {name=C11 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 880 -100 0 0 {name=C20 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1060 -100 0 0 {name=C21 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1240 -100 0 0 {name=C22 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1420 -100 0 0 {name=C23 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 40 0 0 {name=MS0 l=0.13u w=2.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 40 0 0 {name=MS1 l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 40 0 0 {name=MS2 l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 40 0 0 {name=l1 lab=band[0]}
C {devices/lab_pin.sym} 340 40 0 0 {name=l2 lab=band[1]}
C {devices/lab_pin.sym} 820 40 0 0 {name=l3 lab=band[2]}
C {devices/lab_pin.sym} 140 40 2 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 440 40 2 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 920 40 2 0 {name=l6 lab=vss}
C {devices/iopin.sym} 0 -220 2 0 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -100 0 0 {name=MR0 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -100 0 0 {name=MR1 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -100 0 0 {name=MR2 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l13 lab=band[0]}
C {devices/lab_pin.sym} 740 -100 0 0 {name=l14 lab=band[1]}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l15 lab=band[2]}
C {devices/lab_pin.sym} 340 -100 2 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 840 -100 2 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1680 -100 2 0 {name=l18 lab=vdd}
