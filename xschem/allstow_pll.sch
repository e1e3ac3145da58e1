v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Drawn by tools/schematics/draw_top.py from the leaf symbols; edit the script, not this file.} 0 -400 0 0 0.3 0.3 {}
C {vco.sym} 0 0 0 0 {name=xvco}
C {devices/lab_pin.sym} 0 -140 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 140 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -100 -90 0 0 {name=l3 lab=vctrl}
C {devices/lab_pin.sym} -100 -60 0 0 {name=l4 lab=vbp}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l5 lab=vbn}
C {devices/lab_pin.sym} -100 0 0 0 {name=l6 lab=band_i[2]}
C {devices/lab_pin.sym} -100 30 0 0 {name=l7 lab=band_i[1]}
C {devices/lab_pin.sym} -100 60 0 0 {name=l8 lab=band_i[0]}
C {devices/lab_pin.sym} -100 90 0 0 {name=l9 lab=en_analog_i}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l10 lab=outp}
C {devices/lab_pin.sym} 100 30 0 1 {name=l11 lab=outn}
C {cp_integ.sym} 500 0 0 0 {name=xintegral}
C {devices/lab_pin.sym} 480 -160 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 480 160 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l14 lab=up}
C {devices/lab_pin.sym} 400 -60 0 0 {name=l15 lab=upb}
C {devices/lab_pin.sym} 400 -20 0 0 {name=l16 lab=dn}
C {devices/lab_pin.sym} 400 20 0 0 {name=l17 lab=dnb}
C {devices/lab_pin.sym} 400 60 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 400 100 0 0 {name=l19 lab=en_pump_i}
C {devices/lab_pin.sym} 600 -100 0 1 {name=l20 lab=vctrl}
C {cp_prop.sym} 1000 0 0 0 {name=xproportional}
C {devices/lab_pin.sym} 980 -160 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 980 160 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 900 -100 0 0 {name=l23 lab=up}
C {devices/lab_pin.sym} 900 -60 0 0 {name=l24 lab=upb}
C {devices/lab_pin.sym} 900 -20 0 0 {name=l25 lab=dn}
C {devices/lab_pin.sym} 900 20 0 0 {name=l26 lab=dnb}
C {devices/lab_pin.sym} 900 60 0 0 {name=l27 lab=vbn}
C {devices/lab_pin.sym} 900 100 0 0 {name=l28 lab=en_pump_i}
C {devices/lab_pin.sym} 1100 -100 0 1 {name=l29 lab=vbp}
C {loop_filter.sym} 1500 0 0 0 {name=xfilter}
C {devices/lab_pin.sym} 1480 -120 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1480 120 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1600 -60 0 1 {name=l32 lab=vctrl}
C {devices/lab_pin.sym} 1600 -20 0 1 {name=l33 lab=vbp}
C {devices/lab_pin.sym} 1400 -60 0 0 {name=l34 lab=hold_i}
C {devices/lab_pin.sym} 1400 -20 0 0 {name=l35 lab=preset_i}
C {devices/lab_pin.sym} 1400 20 0 0 {name=l36 lab=psel_i[1]}
C {devices/lab_pin.sym} 1400 60 0 0 {name=l37 lab=psel_i[0]}
C {divider.sym} 2000 0 0 0 {name=xdivider}
C {devices/lab_pin.sym} 2000 -100 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 2000 100 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1900 -60 0 0 {name=l40 lab=outp}
C {devices/lab_pin.sym} 1900 -40 0 0 {name=l41 lab=outn}
C {devices/lab_pin.sym} 1900 -20 0 0 {name=l42 lab=nsel_i[1]}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l43 lab=nsel_i[0]}
C {devices/lab_pin.sym} 1900 20 0 0 {name=l44 lab=en_analog_i}
C {devices/lab_pin.sym} 1900 40 0 0 {name=l45 lab=div_rst_i}
C {devices/lab_pin.sym} 2100 -60 0 1 {name=l46 lab=div}
C {pfd.sym} 2500 0 0 0 {name=xpfd}
C {devices/lab_pin.sym} 2500 -120 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 2500 120 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 2400 -40 0 0 {name=l49 lab=ref_i}
C {devices/lab_pin.sym} 2400 0 0 0 {name=l50 lab=div}
C {devices/lab_pin.sym} 2400 40 0 0 {name=l51 lab=en_pfd_i}
C {devices/lab_pin.sym} 2600 -80 0 1 {name=l52 lab=up}
C {devices/lab_pin.sym} 2600 -40 0 1 {name=l53 lab=upb}
C {devices/lab_pin.sym} 2600 0 0 1 {name=l54 lab=dn}
C {devices/lab_pin.sym} 2600 40 0 1 {name=l55 lab=dnb}
C {devices/lab_pin.sym} 2600 80 0 1 {name=l56 lab=late_i}
C {outbuf.sym} 3000 0 0 0 {name=xoutbuf}
C {devices/lab_pin.sym} 3000 -70 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 3000 70 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 2900 -30 0 0 {name=l59 lab=outp}
C {devices/lab_pin.sym} 2900 -10 0 0 {name=l60 lab=outn}
C {devices/lab_pin.sym} 2900 10 0 0 {name=l61 lab=en_out_i}
C {devices/lab_pin.sym} 3100 -30 0 1 {name=l62 lab=clk_out}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -600 0 0 0 {name=xb0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -640 0 0 0 {name=a0 lab=band2}
C {devices/lab_pin.sym} -560 0 0 1 {name=b0 lab=band_i[2]}
T {control input} -540 -10 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -600 60 0 0 {name=xb1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -640 60 0 0 {name=a1 lab=band1}
C {devices/lab_pin.sym} -560 60 0 1 {name=b1 lab=band_i[1]}
T {control input} -540 50 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -600 120 0 0 {name=xb2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -640 120 0 0 {name=a2 lab=band0}
C {devices/lab_pin.sym} -560 120 0 1 {name=b2 lab=band_i[0]}
T {control input} -540 110 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -600 180 0 0 {name=xb3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -640 180 0 0 {name=a3 lab=nsel1}
C {devices/lab_pin.sym} -560 180 0 1 {name=b3 lab=nsel_i[1]}
T {control input} -540 170 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -600 240 0 0 {name=xb4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -640 240 0 0 {name=a4 lab=nsel0}
C {devices/lab_pin.sym} -560 240 0 1 {name=b4 lab=nsel_i[0]}
T {control input} -540 230 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -600 300 0 0 {name=xb5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -640 300 0 0 {name=a5 lab=psel1}
C {devices/lab_pin.sym} -560 300 0 1 {name=b5 lab=psel_i[1]}
T {control input} -540 290 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -600 360 0 0 {name=xb6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -640 360 0 0 {name=a6 lab=psel0}
C {devices/lab_pin.sym} -560 360 0 1 {name=b6 lab=psel_i[0]}
T {control input} -540 350 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -600 420 0 0 {name=xb7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -640 420 0 0 {name=a7 lab=en_analog}
C {devices/lab_pin.sym} -560 420 0 1 {name=b7 lab=en_analog_i}
T {control input} -540 410 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -600 480 0 0 {name=xb8 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -640 480 0 0 {name=a8 lab=en_pump}
C {devices/lab_pin.sym} -560 480 0 1 {name=b8 lab=en_pump_i}
T {control input} -540 470 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -600 540 0 0 {name=xb9 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -640 540 0 0 {name=a9 lab=en_pfd}
C {devices/lab_pin.sym} -560 540 0 1 {name=b9 lab=en_pfd_i}
T {control input} -540 530 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -600 600 0 0 {name=xb10 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -640 600 0 0 {name=a10 lab=en_out}
C {devices/lab_pin.sym} -560 600 0 1 {name=b10 lab=en_out_i}
T {control input} -540 590 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -600 660 0 0 {name=xb11 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -640 660 0 0 {name=a11 lab=hold}
C {devices/lab_pin.sym} -560 660 0 1 {name=b11 lab=hold_i}
T {control input} -540 650 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -600 720 0 0 {name=xb12 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -640 720 0 0 {name=a12 lab=preset}
C {devices/lab_pin.sym} -560 720 0 1 {name=b12 lab=preset_i}
T {control input} -540 710 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -600 780 0 0 {name=xb13 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -640 780 0 0 {name=a13 lab=div_rst}
C {devices/lab_pin.sym} -560 780 0 1 {name=b13 lab=div_rst_i}
T {control input} -540 770 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -600 840 0 0 {name=xb14 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -640 840 0 0 {name=a14 lab=ref}
C {devices/lab_pin.sym} -560 840 0 1 {name=b14 lab=ref_i}
T {reference in, sharp edges for the PFD} -540 830 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -600 900 0 0 {name=xb15 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -640 900 0 0 {name=a15 lab=ref_i}
C {devices/lab_pin.sym} -560 900 0 1 {name=b15 lab=ref_clk}
T {reference to the logic} -540 890 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -600 960 0 0 {name=xb16 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -640 960 0 0 {name=a16 lab=div}
C {devices/lab_pin.sym} -560 960 0 1 {name=b16 lab=div_clk}
T {divided clock to the logic} -540 950 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -600 1020 0 0 {name=xb17 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -640 1020 0 0 {name=a17 lab=late_i}
C {devices/lab_pin.sym} -560 1020 0 1 {name=b17 lab=late}
T {late to the logic} -540 1010 0 0 0.15 0.15 {}
C {devices/iopin.sym} -1000 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -1000 30 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -1000 100 0 0 {name=i0 lab=ref}
C {devices/ipin.sym} -1000 130 0 0 {name=i1 lab=band2}
C {devices/ipin.sym} -1000 160 0 0 {name=i2 lab=band1}
C {devices/ipin.sym} -1000 190 0 0 {name=i3 lab=band0}
C {devices/ipin.sym} -1000 220 0 0 {name=i4 lab=nsel1}
C {devices/ipin.sym} -1000 250 0 0 {name=i5 lab=nsel0}
C {devices/ipin.sym} -1000 280 0 0 {name=i6 lab=en_analog}
C {devices/ipin.sym} -1000 310 0 0 {name=i7 lab=en_pump}
C {devices/ipin.sym} -1000 340 0 0 {name=i8 lab=en_pfd}
C {devices/ipin.sym} -1000 370 0 0 {name=i9 lab=en_out}
C {devices/ipin.sym} -1000 400 0 0 {name=i10 lab=hold}
C {devices/ipin.sym} -1000 430 0 0 {name=i11 lab=preset}
C {devices/ipin.sym} -1000 460 0 0 {name=i12 lab=psel1}
C {devices/ipin.sym} -1000 490 0 0 {name=i13 lab=psel0}
C {devices/ipin.sym} -1000 520 0 0 {name=i14 lab=div_rst}
C {devices/opin.sym} -1100 100 0 0 {name=o0 lab=clk_out}
C {devices/opin.sym} -1100 130 0 0 {name=o1 lab=div_clk}
C {devices/opin.sym} -1100 160 0 0 {name=o2 lab=late}
C {devices/opin.sym} -1100 190 0 0 {name=o3 lab=ref_clk}
