v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {0.3u/0.13u: holds the node
at vdd when disabled} -20 -125 0 0 0.2 0.2 {}
T {12u/0.26u: equal to
the diode load} 180 -125 0 0 0.2 0.2 {}
T {12u/0.26u: diode and biased load
carry the tail at vdd-vctrl} 440 -130 0 0 0.2 0.2 {}
T {loads as on the outn side} 840 -125 0 0 0.2 0.2 {}
T {6u/0.26u: steers the whole tail
at the smallest swing, half the
load width to keep the nodes light} 120 20 0 0 0.2 0.2 {}
T {13.2u/0.5u: 330 uA at mid-window,
4 um per 100 uA as in the pump mirrors} 200 150 0 0 0.2 0.2 {}
N 20 -300 220 -300 {lab=vdd}
N 220 -300 420 -300 {lab=vdd}
N 420 -300 780 -300 {lab=vdd}
N 780 -300 980 -300 {lab=vdd}
N 980 -300 1180 -300 {lab=vdd}
N 20 -300 20 -250 {lab=vdd}
N 220 -300 220 -250 {lab=vdd}
N 420 -300 420 -250 {lab=vdd}
N 780 -300 780 -250 {lab=vdd}
N 980 -300 980 -250 {lab=vdd}
N 1180 -300 1180 -250 {lab=vdd}
N 20 -220 60 -220 {lab=vdd}
N 220 -220 260 -220 {lab=vdd}
N 420 -220 460 -220 {lab=vdd}
N 780 -220 740 -220 {lab=vdd}
N 980 -220 940 -220 {lab=vdd}
N 1180 -220 1140 -220 {lab=vdd}
N -200 -340 -120 -340 {lab=en}
N -120 -340 1320 -340 {lab=en}
N -120 -340 -120 -220 {lab=en}
N -120 -220 -20 -220 {lab=en}
N 1320 -340 1320 -220 {lab=en}
N 1320 -220 1220 -220 {lab=en}
N 180 -220 160 -220 {lab=vbp}
N 1020 -220 1040 -220 {lab=vbp}
N 20 -190 20 -140 {lab=outn}
N 220 -190 220 -140 {lab=outn}
N 420 -190 420 -140 {lab=outn}
N 380 -220 380 -140 {lab=outn}
N 20 -140 220 -140 {lab=outn}
N 220 -140 380 -140 {lab=outn}
N 380 -140 420 -140 {lab=outn}
N 420 -140 420 -80 {lab=outn}
N 420 -80 420 -30 {lab=outn}
N 420 -80 1380 -80 {lab=outn}
N 780 -190 780 -140 {lab=outp}
N 980 -190 980 -140 {lab=outp}
N 1180 -190 1180 -140 {lab=outp}
N 820 -220 820 -140 {lab=outp}
N 780 -140 820 -140 {lab=outp}
N 820 -140 980 -140 {lab=outp}
N 980 -140 1180 -140 {lab=outp}
N 1180 -140 1380 -140 {lab=outp}
N 780 -140 780 -30 {lab=outp}
N -200 0 380 0 {lab=inp}
N -200 300 880 300 {lab=inn}
N 880 300 880 0 {lab=inn}
N 880 0 820 0 {lab=inn}
N 420 0 460 0 {lab=vss}
N 780 0 740 0 {lab=vss}
N 420 30 420 60 {}
N 780 30 780 60 {}
N 420 60 600 60 {}
N 600 60 700 60 {}
N 700 60 780 60 {}
N 600 60 600 130 {}
N 560 160 540 160 {lab=vbn}
N 600 160 640 160 {lab=vss}
N 600 190 600 240 {lab=vss}
C {devices/iopin.sym} -200 -480 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -450 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -180 -420 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -180 -390 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -200 -340 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -200 0 0 0 {name=p6 lab=inp}
C {devices/ipin.sym} -200 300 0 0 {name=p7 lab=inn}
C {devices/opin.sym} 1380 -140 0 0 {name=p8 lab=outp}
C {devices/opin.sym} 1380 -80 0 0 {name=p9 lab=outn}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=MUN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -220 0 0 {name=MLN l=0.26u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -220 0 0 {name=MDN l=0.26u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -220 0 1 {name=MDP l=0.26u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -220 0 1 {name=MLP l=0.26u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -220 0 1 {name=MUP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 60 -220 2 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 260 -220 2 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 460 -220 2 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 740 -220 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 940 -220 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 1140 -220 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 160 -220 0 0 {name=l8 lab=vbp}
C {devices/lab_pin.sym} 1040 -220 2 0 {name=l9 lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MA l=0.26u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 1 {name=MB l=0.26u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 0 2 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 160 0 0 {name=MT l=0.5u w=13.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 160 0 0 {name=l12 lab=vbn}
C {devices/lab_pin.sym} 640 160 2 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 600 240 3 0 {name=l14 lab=vss}
