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
N 840 120 900 120 {}
C {devices/lab_wire.sym} 1000 -400 0 0 {name=w9 lab=vctrl}
C {devices/lab_wire.sym} 1000 200 0 0 {name=w10 lab=vbp}
C {devices/lab_wire.sym} 1040 -100 0 0 {name=w11 lab=hold_i}
C {devices/lab_wire.sym} 1080 -20 0 0 {name=w12 lab=preset_i}
C {devices/lab_pin.sym} 980 40 0 1 {name=s27 lab=psel_i[1]}
C {devices/lab_pin.sym} 980 120 0 1 {name=s28 lab=psel_i[0]}
C {devices/lab_pin.sym} 1100 20 0 0 {name=s29 lab=psel_i[1]}
C {devices/lab_pin.sym} 1100 60 0 0 {name=s30 lab=psel_i[0]}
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
C {devices/lab_wire.sym} 1420 500 0 0 {name=w15 lab=en_analog_i}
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
C {devices/lab_wire.sym} 2160 -150 0 0 {name=w18 lab=en_out_i}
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
C {devices/lab_wire.sym} 2160 340 0 0 {name=w19 lab=div_rst_i}
N 2180 320 2180 -170 {}
N 2180 -170 2200 -170 {}
T {ESTIMATED WIRE LOADS} -700 760 0 0 0.4 0.4 {}
T {0.2 fF/um of minimum-width Metal2 or Metal3 with its vias. Route lengths are taken from a floorplan with the
blocks in a row in the order drawn, the pumps stacked beside the PFD, and the input buffers along the logic side.
The divided clock runs back past the loop filter to the PFD. Bus and bias loads are drawn below with labels.} -700 820 0 0 0.2 0.2 {}
C {devices/capa.sym} -250 -10 0 0 {name=cwref_i m=1 value=4f}
C {devices/lab_pin.sym} -250 20 0 0 {name=s101 lab=vss}
T {20 um} -240 -10 0 0 0.15 0.15 {}
C {devices/capa.sym} -300 70 0 0 {name=cwen_pfd_i m=1 value=4f}
C {devices/lab_pin.sym} -300 100 0 0 {name=s102 lab=vss}
T {20 um} -290 70 0 0 0.15 0.15 {}
C {devices/capa.sym} 140 550 0 0 {name=cwlate_i m=1 value=2f}
C {devices/lab_pin.sym} 140 580 0 0 {name=s103 lab=vss}
T {10 um} 150 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 260 0 0 {name=cwup m=1 value=8f}
C {devices/lab_pin.sym} 300 290 0 0 {name=s104 lab=vss}
T {40 um} 310 260 0 0 0.15 0.15 {}
C {devices/capa.sym} 340 300 0 0 {name=cwupb m=1 value=8f}
C {devices/lab_pin.sym} 340 330 0 0 {name=s105 lab=vss}
T {40 um} 350 300 0 0 0.15 0.15 {}
C {devices/capa.sym} 380 340 0 0 {name=cwdn m=1 value=8f}
C {devices/lab_pin.sym} 380 370 0 0 {name=s106 lab=vss}
T {40 um} 390 340 0 0 0.15 0.15 {}
C {devices/capa.sym} 420 380 0 0 {name=cwdnb m=1 value=8f}
C {devices/lab_pin.sym} 420 410 0 0 {name=s107 lab=vss}
T {40 um} 430 380 0 0 0.15 0.15 {}
C {devices/capa.sym} 540 510 0 0 {name=cwen_pump_i m=1 value=12f}
C {devices/lab_pin.sym} 540 540 0 0 {name=s108 lab=vss}
T {60 um} 550 510 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 -370 0 0 {name=cwvctrl m=1 value=30f}
C {devices/lab_pin.sym} 1200 -340 0 0 {name=s109 lab=vss}
T {150 um} 1210 -370 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 230 0 0 {name=cwvbp m=1 value=30f}
C {devices/lab_pin.sym} 1200 260 0 0 {name=s110 lab=vss}
T {150 um} 1210 230 0 0 0.15 0.15 {}
C {devices/capa.sym} 1010 -70 0 0 {name=cwhold_i m=1 value=12f}
C {devices/lab_pin.sym} 1010 -40 0 0 {name=s111 lab=vss}
T {60 um} 1020 -70 0 0 0.15 0.15 {}
C {devices/capa.sym} 1040 10 0 0 {name=cwpreset_i m=1 value=12f}
C {devices/lab_pin.sym} 1040 40 0 0 {name=s112 lab=vss}
T {60 um} 1050 10 0 0 0.15 0.15 {}
C {devices/capa.sym} 1830 130 0 0 {name=cwoutp m=1 value=6f}
C {devices/lab_pin.sym} 1830 160 0 0 {name=s113 lab=vss}
T {30 um} 1840 130 0 0 0.15 0.15 {}
C {devices/capa.sym} 1930 130 0 0 {name=cwoutn m=1 value=6f}
C {devices/lab_pin.sym} 1930 160 0 0 {name=s114 lab=vss}
T {30 um} 1940 130 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 670 0 0 {name=cwdiv m=1 value=50f}
C {devices/lab_pin.sym} 1000 700 0 0 {name=s115 lab=vss}
T {250 um} 1010 670 0 0 0.15 0.15 {}
C {devices/capa.sym} 2450 -200 0 0 {name=cwclk_out m=1 value=10f}
C {devices/lab_pin.sym} 2450 -170 0 0 {name=s116 lab=vss}
T {50 um} 2460 -200 0 0 0.15 0.15 {}
C {devices/capa.sym} 1470 530 0 0 {name=cwen_analog_i m=1 value=40f}
C {devices/lab_pin.sym} 1470 560 0 0 {name=s117 lab=vss}
T {200 um} 1480 530 0 0 0.15 0.15 {}
C {devices/capa.sym} 2140 -90 0 0 {name=cwen_out_i m=1 value=16f}
C {devices/lab_pin.sym} 2140 -60 0 0 {name=s118 lab=vss}
T {80 um} 2150 -90 0 0 0.15 0.15 {}
C {devices/capa.sym} 2190 370 0 0 {name=cwdiv_rst_i m=1 value=16f}
C {devices/lab_pin.sym} 2190 400 0 0 {name=s119 lab=vss}
T {80 um} 2200 370 0 0 0.15 0.15 {}
N 300 200 300 230 {}
N 340 240 340 270 {}
N 380 280 380 310 {}
N 420 320 420 350 {}
N 1830 100 1860 100 {}
N 1900 100 1930 100 {}
C {devices/capa.sym} -600 960 0 0 {name=cwvbn m=1 value=40f}
C {devices/lab_pin.sym} -600 930 0 0 {name=s120 lab=vbn}
C {devices/lab_pin.sym} -600 990 0 0 {name=s121 lab=vss}
T {200 um} -590 960 0 0 0.15 0.15 {}
C {devices/capa.sym} -440 960 0 0 {name=cwband_i2 m=1 value=20f}
C {devices/lab_pin.sym} -440 930 0 0 {name=s122 lab=band_i[2]}
C {devices/lab_pin.sym} -440 990 0 0 {name=s123 lab=vss}
T {100 um} -430 960 0 0 0.15 0.15 {}
C {devices/capa.sym} -280 960 0 0 {name=cwband_i1 m=1 value=20f}
C {devices/lab_pin.sym} -280 930 0 0 {name=s124 lab=band_i[1]}
C {devices/lab_pin.sym} -280 990 0 0 {name=s125 lab=vss}
T {100 um} -270 960 0 0 0.15 0.15 {}
C {devices/capa.sym} -120 960 0 0 {name=cwband_i0 m=1 value=20f}
C {devices/lab_pin.sym} -120 930 0 0 {name=s126 lab=band_i[0]}
C {devices/lab_pin.sym} -120 990 0 0 {name=s127 lab=vss}
T {100 um} -110 960 0 0 0.15 0.15 {}
C {devices/capa.sym} 40 960 0 0 {name=cwnsel_i1 m=1 value=40f}
C {devices/lab_pin.sym} 40 930 0 0 {name=s128 lab=nsel_i[1]}
C {devices/lab_pin.sym} 40 990 0 0 {name=s129 lab=vss}
T {200 um} 50 960 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 960 0 0 {name=cwnsel_i0 m=1 value=40f}
C {devices/lab_pin.sym} 200 930 0 0 {name=s130 lab=nsel_i[0]}
C {devices/lab_pin.sym} 200 990 0 0 {name=s131 lab=vss}
T {200 um} 210 960 0 0 0.15 0.15 {}
C {devices/capa.sym} 360 960 0 0 {name=cwpsel_i1 m=1 value=12f}
C {devices/lab_pin.sym} 360 930 0 0 {name=s132 lab=psel_i[1]}
C {devices/lab_pin.sym} 360 990 0 0 {name=s133 lab=vss}
T {60 um} 370 960 0 0 0.15 0.15 {}
C {devices/capa.sym} 520 960 0 0 {name=cwpsel_i0 m=1 value=12f}
C {devices/lab_pin.sym} 520 930 0 0 {name=s134 lab=psel_i[0]}
C {devices/lab_pin.sym} 520 990 0 0 {name=s135 lab=vss}
T {60 um} 530 960 0 0 0.15 0.15 {}
