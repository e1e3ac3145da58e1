v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -100 0 1 {name=p1 lab=top}
C {devices/iopin.sym} -100 100 0 1 {name=p2 lab=bot}
C {devices/iopin.sym} 200 100 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=3u l=1.12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/capa.sym} 100 60 0 0 {name=cwbot m=1 value=0.5f}
N -100 -100 0 -100 {}
N 0 -100 0 -30 {}
N -100 100 0 100 {}
N 0 30 0 100 {}
N 0 30 100 30 {}
N 100 90 100 100 {}
N 100 100 200 100 {}
T {120 Ohm unit} 20 -20 0 0 0.2 0.2 {}
T {wire load of the lower tap} 120 50 0 0 0.2 0.2 {}
