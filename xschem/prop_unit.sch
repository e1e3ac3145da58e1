v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -40 -220 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -40 -190 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -40 -120 0 0 {name=p3 lab=pd}
C {devices/opin.sym} 440 60 0 0 {name=p4 lab=psw}
C {devices/iopin.sym} -40 70 0 1 {name=p5 lab=na}
C {devices/iopin.sym} -40 145 0 1 {name=p6 lab=nb}
C {devices/opin.sym} 440 130 0 0 {name=p7 lab=nsw}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MC l=1u w=3.75u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MO l=1u w=3.75u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 120 100 0 0 {name=RS w=0.5u l=46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 190 0 0 {name=MNRC l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 310 0 0 {name=MNR l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 190 0 0 {name=MNC l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 310 0 0 {name=MNO l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -40 -120 40 -120 {}
N 40 -120 200 -120 {}
N 40 -120 40 0 {}
N 40 0 80 0 {}
N 200 -120 200 0 {}
N 200 0 240 0 {}
N 120 30 120 70 {}
N -40 70 120 70 {}
N 120 130 120 145 {}
N 120 145 120 160 {}
N -40 145 120 145 {}
N 120 220 120 280 {}
N 280 30 280 60 {}
N 280 60 440 60 {}
N 280 160 280 130 {}
N 280 130 440 130 {}
N 280 220 280 280 {}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 0 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 80 190 0 0 {name=l5 lab=na}
C {devices/lab_pin.sym} 120 190 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 80 310 0 0 {name=l7 lab=nb}
C {devices/lab_pin.sym} 120 310 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 120 340 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 240 190 0 0 {name=l10 lab=na}
C {devices/lab_pin.sym} 280 190 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 240 310 0 0 {name=l12 lab=nb}
C {devices/lab_pin.sym} 280 310 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 280 340 0 1 {name=l14 lab=vss}
T {MC into the NMOS bias, MO to the source switches: three
1.25u/1u fingers each at MPD's 2.66 uA a finger, 8 uA} 340 -80 0 0 0.2 0.2 {}
T {24 kOhm, 0.19 V at 8 uA: MNR's drain 33 mV over its
saturation voltage at slow and 54 mV at fast} 160 85 0 0 0.2 0.2 {}
T {MNRC: cascode, twice MNR's width at L 0.5u, low Vdsat} 340 175 0 0 0.2 0.2 {}
T {MNR: L 1u for output resistance, 5 uA per um} 340 295 0 0 0.2 0.2 {}
T {MNC and MNO: the sink, the same as MNRC and MNR} 340 360 0 0 0.2 0.2 {}
T {one slice of the pump: source, sink and their share of the NMOS bias,
so that the current follows the number of units} 0 420 0 0 0.2 0.2 {}
