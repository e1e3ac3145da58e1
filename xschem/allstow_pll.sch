v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE AND PFD} -700 -560 0 0 0.4 0.4 {}
T {PUMPS} 560 -560 0 0 0.4 0.4 {}
T {LOOP FILTER} 1080 -560 0 0 0.4 0.4 {}
T {RING} 1600 -560 0 0 0.4 0.4 {}
T {OUTPUT AND DIVIDER} 2100 -560 0 0 0.4 0.4 {}
T {Every control from the logic enters through a kit buf_1.} -700 -620 0 0 0.25 0.25 {}
T {buf_2: sharp reference edges for the PFD} -520 0 0 0 0.2 0.2 {}
T {buf_2: reference to the logic} -320 -220 0 0 0.2 0.2 {}
T {divided clock to the logic} 2480 100 0 0 0.2 0.2 {}
T {late to the logic} 140 560 0 0 0.2 0.2 {}
T {divided clock back to the PFD} 800 650 0 0 0.2 0.2 {}
C {devices/iopin.sym} -700 -500 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -700 -460 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -700 -40 0 0 {name=i0 lab=ref}
C {devices/ipin.sym} 1240 280 0 0 {name=i1 lab=band2}
C {devices/ipin.sym} 1240 340 0 0 {name=i2 lab=band1}
C {devices/ipin.sym} 1240 400 0 0 {name=i3 lab=band0}
C {devices/ipin.sym} 1960 480 0 0 {name=i4 lab=nsel1}
C {devices/ipin.sym} 1960 540 0 0 {name=i5 lab=nsel0}
C {devices/ipin.sym} 1240 500 0 0 {name=i6 lab=en_analog}
C {devices/ipin.sym} 300 480 0 0 {name=i7 lab=en_pump}
C {devices/ipin.sym} -700 40 0 0 {name=i8 lab=en_pfd}
C {devices/ipin.sym} 1980 -120 0 0 {name=i9 lab=en_out}
C {devices/ipin.sym} 840 -100 0 0 {name=i10 lab=hold}
C {devices/ipin.sym} 840 -20 0 0 {name=i11 lab=preset}
C {devices/ipin.sym} 840 40 0 0 {name=i12 lab=psel1}
C {devices/ipin.sym} 840 120 0 0 {name=i13 lab=psel0}
C {devices/ipin.sym} 1960 420 0 0 {name=i14 lab=div_rst}
C {devices/opin.sym} 2500 -230 0 0 {name=o0 lab=clk_out}
C {devices/opin.sym} 2660 160 0 0 {name=o1 lab=div_clk}
C {devices/opin.sym} 320 520 0 0 {name=o2 lab=late}
C {devices/opin.sym} -120 -160 0 0 {name=o3 lab=ref_clk}
C {pfd.sym} 0 0 0 0 {name=xpfd}
C {devices/lab_pin.sym} 0 -120 0 0 {name=s0 lab=vdd}
C {devices/lab_pin.sym} 0 120 0 0 {name=s1 lab=vss}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -440 -40 0 0 {name=xb14 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_buf_2.sym} -240 -160 0 0 {name=xb15 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_buf_1.sym} -440 40 0 0 {name=xb9 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_buf_1.sym} 200 520 0 0 {name=xb17 VDD=vdd VSS=vss prefix=sg13g2_ }
N -700 -40 -480 -40 {}
N -400 -40 -100 -40 {}
N -340 -40 -340 -160 {}
N -340 -160 -280 -160 {}
N -200 -160 -120 -160 {}
N -700 40 -480 40 {}
N -400 40 -100 40 {}
N -100 0 -200 0 {}
N -200 0 -200 640 {}
N -200 640 2460 640 {}
N 100 80 120 80 {}
N 120 80 120 520 {}
N 120 520 160 520 {}
N 240 520 320 520 {}
C {devices/lab_wire.sym} -150 -40 0 0 {name=w0 lab=ref_i}
C {devices/lab_wire.sym} -150 0 0 0 {name=w1 lab=div}
C {devices/lab_wire.sym} -150 40 0 0 {name=w2 lab=en_pfd_i}
C {devices/lab_wire.sym} 120 300 0 0 {name=w3 lab=late_i}
C {cp_integ.sym} 700 -300 0 0 {name=xintegral}
C {devices/lab_pin.sym} 680 -460 0 0 {name=s2 lab=vdd}
C {devices/lab_pin.sym} 680 -140 0 0 {name=s3 lab=vss}
C {devices/lab_pin.sym} 600 -240 0 0 {name=s4 lab=vbn}
C {cp_prop.sym} 700 300 0 0 {name=xproportional}
C {devices/lab_pin.sym} 680 140 0 0 {name=s5 lab=vdd}
C {devices/lab_pin.sym} 680 460 0 0 {name=s6 lab=vss}
C {devices/lab_pin.sym} 600 360 0 0 {name=s7 lab=vbn}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 480 480 0 0 {name=xb8 VDD=vdd VSS=vss prefix=sg13g2_ }
N 100 -80 300 -80 {}
N 100 -40 340 -40 {}
N 100 0 380 0 {}
N 100 40 420 40 {}
N 300 -400 300 200 {}
N 340 -360 340 240 {}
N 380 -320 380 280 {}
N 420 -280 420 320 {}
N 300 -400 600 -400 {}
N 340 -360 600 -360 {}
N 380 -320 600 -320 {}
N 420 -280 600 -280 {}
N 300 200 600 200 {}
N 340 240 600 240 {}
N 380 280 600 280 {}
N 420 320 600 320 {}
N 300 480 440 480 {}
N 520 480 560 480 {}
N 560 480 560 -200 {}
N 560 -200 600 -200 {}
N 560 400 600 400 {}
C {devices/lab_wire.sym} 200 -80 0 0 {name=w4 lab=up}
C {devices/lab_wire.sym} 200 -40 0 0 {name=w5 lab=upb}
C {devices/lab_wire.sym} 200 0 0 0 {name=w6 lab=dn}
C {devices/lab_wire.sym} 200 40 0 0 {name=w7 lab=dnb}
C {devices/lab_wire.sym} 560 440 0 0 {name=w8 lab=en_pump_i}
C {loop_filter.sym} 1200 0 0 0 {name=xfilter}
C {devices/lab_pin.sym} 1180 -120 0 0 {name=s8 lab=vdd}
C {devices/lab_pin.sym} 1180 120 0 0 {name=s9 lab=vss}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 940 -100 0 0 {name=xb11 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_buf_1.sym} 940 -20 0 0 {name=xb12 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_buf_1.sym} 940 40 0 0 {name=xb5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_buf_1.sym} 940 120 0 0 {name=xb6 VDD=vdd VSS=vss prefix=sg13g2_ }
N 800 -400 1400 -400 {}
N 1400 -400 1400 -60 {}
N 1300 -60 1400 -60 {}
N 1400 -90 1600 -90 {}
N 800 200 1460 200 {}
N 1460 200 1460 -60 {}
N 1300 -20 1460 -20 {}
N 1460 -60 1600 -60 {}
N 840 -100 900 -100 {}
N 980 -100 1060 -100 {}
N 1060 -100 1060 -60 {}
N 1060 -60 1100 -60 {}
N 840 -20 900 -20 {}
N 980 -20 1100 -20 {}
N 840 40 900 40 {}
N 980 40 1040 40 {}
N 1040 40 1040 20 {}
N 1040 20 1100 20 {}
N 840 120 900 120 {}
N 980 120 1060 120 {}
N 1060 120 1060 60 {}
N 1060 60 1100 60 {}
C {devices/lab_wire.sym} 1000 -400 0 0 {name=w9 lab=vctrl}
C {devices/lab_wire.sym} 1000 200 0 0 {name=w10 lab=vbp}
C {devices/lab_wire.sym} 1020 -100 0 0 {name=w11 lab=hold_i}
C {devices/lab_wire.sym} 1040 -20 0 0 {name=w12 lab=preset_i}
C {devices/lab_wire.sym} 1010 40 0 0 {name=w13 lab=psel_i[1]}
C {devices/lab_wire.sym} 1010 120 0 0 {name=w14 lab=psel_i[0]}
C {vco.sym} 1700 0 0 0 {name=xvco}
C {devices/lab_pin.sym} 1700 -140 0 0 {name=s10 lab=vdd}
C {devices/lab_pin.sym} 1700 140 0 0 {name=s11 lab=vss}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=s12 lab=vbn}
C {devices/lab_pin.sym} 1600 0 0 0 {name=s13 lab=band_i[2]}
C {devices/lab_pin.sym} 1600 30 0 0 {name=s14 lab=band_i[1]}
C {devices/lab_pin.sym} 1600 60 0 0 {name=s15 lab=band_i[0]}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1340 280 0 0 {name=xb0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1340 340 0 0 {name=xb1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1340 400 0 0 {name=xb2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1340 500 0 0 {name=xb7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1380 280 0 1 {name=s16 lab=band_i[2]}
C {devices/lab_pin.sym} 1380 340 0 1 {name=s17 lab=band_i[1]}
C {devices/lab_pin.sym} 1380 400 0 1 {name=s18 lab=band_i[0]}
N 1240 280 1300 280 {}
N 1240 340 1300 340 {}
N 1240 400 1300 400 {}
N 1240 500 1300 500 {}
N 1380 500 1560 500 {}
N 1560 90 1560 500 {}
N 1560 90 1600 90 {}
N 1560 320 2200 320 {}
C {devices/lab_wire.sym} 1480 500 0 0 {name=w15 lab=en_analog_i}
C {outbuf.sym} 2300 -200 0 0 {name=xoutbuf}
C {devices/lab_pin.sym} 2300 -270 0 0 {name=s19 lab=vdd}
C {devices/lab_pin.sym} 2300 -130 0 0 {name=s20 lab=vss}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2080 -120 0 0 {name=xb10 VDD=vdd VSS=vss prefix=sg13g2_ }
N 1800 -30 1860 -30 {}
N 1860 -230 1860 240 {}
N 1860 -230 2200 -230 {}
N 1860 240 2200 240 {}
N 1800 30 1900 30 {}
N 1900 -210 1900 260 {}
N 1900 -210 2200 -210 {}
N 1900 260 2200 260 {}
N 1980 -120 2040 -120 {}
N 2120 -120 2160 -120 {}
N 2160 -120 2160 -190 {}
N 2160 -190 2200 -190 {}
N 2400 -230 2500 -230 {}
C {devices/lab_wire.sym} 2000 -230 0 0 {name=w16 lab=outp}
C {devices/lab_wire.sym} 2000 -210 0 0 {name=w17 lab=outn}
C {devices/lab_wire.sym} 2140 -120 0 0 {name=w18 lab=en_out_i}
C {divider.sym} 2300 300 0 0 {name=xdivider}
C {devices/lab_pin.sym} 2300 200 0 0 {name=s21 lab=vdd}
C {devices/lab_pin.sym} 2300 400 0 0 {name=s22 lab=vss}
C {devices/lab_pin.sym} 2200 280 0 0 {name=s23 lab=nsel_i[1]}
C {devices/lab_pin.sym} 2200 300 0 0 {name=s24 lab=nsel_i[0]}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2060 420 0 0 {name=xb13 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2060 480 0 0 {name=xb3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2060 540 0 0 {name=xb4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2100 480 0 1 {name=s25 lab=nsel_i[1]}
C {devices/lab_pin.sym} 2100 540 0 1 {name=s26 lab=nsel_i[0]}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2540 160 0 0 {name=xb16 VDD=vdd VSS=vss prefix=sg13g2_ }
N 1960 420 2020 420 {}
N 2100 420 2140 420 {}
N 2140 420 2140 340 {}
N 2140 340 2200 340 {}
N 1960 480 2020 480 {}
N 1960 540 2020 540 {}
N 2400 240 2460 240 {}
N 2460 160 2460 640 {}
N 2460 160 2500 160 {}
N 2580 160 2660 160 {}
C {devices/lab_wire.sym} 2180 340 0 0 {name=w19 lab=div_rst_i}
