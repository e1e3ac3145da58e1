v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vctrl}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=hold}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=preset}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=psel[1]}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=psel[0]}
T {CONTROL DECODE} -40 -60 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 60 0 0 {name=xholdinv VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -40 60 0 0 {name=l1 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 40 60 0 0 {name=l2 sig_type=std_logic lab=holdb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 340 60 0 0 {name=xpreinv VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 300 60 0 0 {name=l3 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 380 60 0 0 {name=l4 sig_type=std_logic lab=presetb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 680 60 0 0 {name=xsel1inv VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 640 60 0 0 {name=l5 sig_type=std_logic lab=psel[1]}
C {devices/lab_pin.sym} 720 60 0 0 {name=l6 sig_type=std_logic lab=psel1b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1020 60 0 0 {name=xsel0inv VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 980 60 0 0 {name=l7 sig_type=std_logic lab=psel[0]}
C {devices/lab_pin.sym} 1060 60 0 0 {name=l8 sig_type=std_logic lab=psel0b}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 1360 60 0 0 {name=xselmid VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1300 20 0 0 {name=l9 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} 1300 60 0 0 {name=l10 sig_type=std_logic lab=psel[1]}
C {devices/lab_pin.sym} 1300 100 0 0 {name=l11 sig_type=std_logic lab=psel[0]}
C {devices/lab_pin.sym} 1420 60 0 0 {name=l12 sig_type=std_logic lab=selmid}
T {psel 00: mid-window} 1320 110 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 1700 60 0 0 {name=xsello VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1640 20 0 0 {name=l13 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} 1640 60 0 0 {name=l14 sig_type=std_logic lab=psel[1]}
C {devices/lab_pin.sym} 1640 100 0 0 {name=l15 sig_type=std_logic lab=psel0b}
C {devices/lab_pin.sym} 1760 60 0 0 {name=l16 sig_type=std_logic lab=sello}
T {psel 01: V_lo} 1660 110 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 0 260 0 0 {name=xselhi VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -60 220 0 0 {name=l17 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} -60 260 0 0 {name=l18 sig_type=std_logic lab=psel1b}
C {devices/lab_pin.sym} -60 300 0 0 {name=l19 sig_type=std_logic lab=psel[0]}
C {devices/lab_pin.sym} 60 260 0 0 {name=l20 sig_type=std_logic lab=selhi}
T {psel 10: V_hi, 11 selects no tap} -40 310 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 340 260 0 0 {name=xmidinv VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 300 260 0 0 {name=l21 sig_type=std_logic lab=selmid}
C {devices/lab_pin.sym} 380 260 0 0 {name=l22 sig_type=std_logic lab=selmidb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 680 260 0 0 {name=xloinv VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 640 260 0 0 {name=l23 sig_type=std_logic lab=sello}
C {devices/lab_pin.sym} 720 260 0 0 {name=l24 sig_type=std_logic lab=sellob}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1020 260 0 0 {name=xhiinv VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 980 260 0 0 {name=l25 sig_type=std_logic lab=selhi}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l26 sig_type=std_logic lab=selhib}
T {C1 AND HOLD SWITCH} -40 400 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C1a model=cap_cmim w=63.2u l=63.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 490 0 0 {name=l27 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 0 550 0 0 {name=l28 sig_type=std_logic lab=vss}
T {6 pF unit, five make C1 = 30 pF} -40 570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 340 520 0 0 {name=C1b model=cap_cmim w=63.2u l=63.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 490 0 0 {name=l29 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 340 550 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 680 520 0 0 {name=C1c model=cap_cmim w=63.2u l=63.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 490 0 0 {name=l31 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 680 550 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1020 520 0 0 {name=C1d model=cap_cmim w=63.2u l=63.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 490 0 0 {name=l33 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1020 550 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1360 520 0 0 {name=C1e model=cap_cmim w=63.2u l=63.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 490 0 0 {name=l35 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1360 550 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 520 0 0 {name=MS1N l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 490 0 0 {name=l37 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1680 520 0 0 {name=l38 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 1720 550 0 0 {name=l39 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1720 520 0 0 {name=l40 sig_type=std_logic lab=vss}
T {S1 on C1's side, wide because it is in series with C1} 1660 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MS1P l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l41 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 720 0 0 {name=l42 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 690 0 0 {name=l43 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 20 720 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 720 0 0 {name=MS2N l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 690 0 0 {name=l45 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 320 720 0 0 {name=l46 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 360 750 0 0 {name=l47 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 360 720 0 0 {name=l48 sig_type=std_logic lab=vss}
T {S2 on the vctrl side} 300 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 720 0 0 {name=MS2P l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 700 750 0 0 {name=l49 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 660 720 0 0 {name=l50 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 700 690 0 0 {name=l51 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 700 720 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 720 0 0 {name=MSMN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 690 0 0 {name=l53 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1000 720 0 0 {name=l54 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1040 750 0 0 {name=l55 sig_type=std_logic lab=bo}
C {devices/lab_pin.sym} 1040 720 0 0 {name=l56 sig_type=std_logic lab=vss}
T {buffer to mid in hold} 980 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 720 0 0 {name=MSMP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l57 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1340 720 0 0 {name=l58 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 1380 690 0 0 {name=l59 sig_type=std_logic lab=bo}
C {devices/lab_pin.sym} 1380 720 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 720 0 0 {name=MSVN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 690 0 0 {name=l61 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1680 720 0 0 {name=l62 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1720 750 0 0 {name=l63 sig_type=std_logic lab=bo}
C {devices/lab_pin.sym} 1720 720 0 0 {name=l64 sig_type=std_logic lab=vss}
T {buffer to vctrl in hold} 1660 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=MSVP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 950 0 0 {name=l65 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -20 920 0 0 {name=l66 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 20 890 0 0 {name=l67 sig_type=std_logic lab=bo}
C {devices/lab_pin.sym} 20 920 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {HOLD BUFFER BIAS} -40 1060 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1180 0 0 {name=MBS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1210 0 0 {name=l69 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l70 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1180 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {bias on only in hold} -40 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 340 1180 0 0 {name=RB w=0.5u l=250u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 340 1150 0 0 {name=l73 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 340 1210 0 0 {name=l74 sig_type=std_logic lab=nbias}
T {740 kOhm: about 1 uA into MBN} 300 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1180 0 0 {name=MBN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 1150 0 0 {name=l75 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 660 1180 0 0 {name=l76 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 700 1210 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 1180 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1180 0 0 {name=MBNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 1150 0 0 {name=l79 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1000 1180 0 0 {name=l80 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 1040 1210 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 1180 0 0 {name=l82 sig_type=std_logic lab=vss}
T {bias off outside hold} 980 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1180 0 0 {name=MBN2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1150 0 0 {name=l83 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1340 1180 0 0 {name=l84 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1380 1210 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 1180 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1180 0 0 {name=MBP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1210 0 0 {name=l87 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1680 1180 0 0 {name=l88 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1720 1150 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 1180 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1380 0 0 {name=MBPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l91 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -20 1380 0 0 {name=l92 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1380 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {HOLD BUFFER} -40 1520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1640 0 0 {name=MNT l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1610 0 0 {name=l95 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} -20 1640 0 0 {name=l96 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1640 0 0 {name=l98 sig_type=std_logic lab=vss}
T {1 uA tail, NMOS pair covers the upper window} -40 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1640 0 0 {name=MNIA l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 1610 0 0 {name=l99 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 320 1640 0 0 {name=l100 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 360 1670 0 0 {name=l101 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 360 1640 0 0 {name=l102 sig_type=std_logic lab=vss}
T {input on C1, small gate area for leakage} 300 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1640 0 0 {name=MNIB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 1610 0 0 {name=l103 sig_type=std_logic lab=bo}
C {devices/lab_pin.sym} 660 1640 0 0 {name=l104 sig_type=std_logic lab=bo}
C {devices/lab_pin.sym} 700 1670 0 0 {name=l105 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 700 1640 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1640 0 0 {name=MPLA l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 1670 0 0 {name=l107 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1000 1640 0 0 {name=l108 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1040 1610 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 1640 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1640 0 0 {name=MPLB l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1670 0 0 {name=l111 sig_type=std_logic lab=bo}
C {devices/lab_pin.sym} 1340 1640 0 0 {name=l112 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1380 1610 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 1640 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1640 0 0 {name=MPT l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1670 0 0 {name=l115 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1680 1640 0 0 {name=l116 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1720 1610 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 1640 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {1 uA tail, PMOS pair covers the lower window} 1660 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1840 0 0 {name=MPIA l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l119 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} -20 1840 0 0 {name=l120 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 20 1810 0 0 {name=l121 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 20 1840 0 0 {name=l122 sig_type=std_logic lab=tp}
T {bulk on source for headroom} -40 1890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1840 0 0 {name=MPIB l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 1870 0 0 {name=l123 sig_type=std_logic lab=bo}
C {devices/lab_pin.sym} 320 1840 0 0 {name=l124 sig_type=std_logic lab=bo}
C {devices/lab_pin.sym} 360 1810 0 0 {name=l125 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 360 1840 0 0 {name=l126 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1840 0 0 {name=MNLA l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 1810 0 0 {name=l127 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 660 1840 0 0 {name=l128 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 700 1870 0 0 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 1840 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1840 0 0 {name=MNLB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 1810 0 0 {name=l131 sig_type=std_logic lab=bo}
C {devices/lab_pin.sym} 1000 1840 0 0 {name=l132 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 1040 1870 0 0 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 1840 0 0 {name=l134 sig_type=std_logic lab=vss}
T {PRESET LADDER} -40 1980 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MLT l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l135 sig_type=std_logic lab=t20}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l136 sig_type=std_logic lab=presetb}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l138 sig_type=std_logic lab=vdd}
T {ladder current only during preset} -40 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 2100 0 0 {name=MLB l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 2070 0 0 {name=l139 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 320 2100 0 0 {name=l140 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 360 2130 0 0 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 2100 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 680 2100 0 0 {name=RL0 w=2u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 680 2070 0 0 {name=l143 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 680 2130 0 0 {name=l144 sig_type=std_logic lab=t0}
T {20 units of 300 Ohm, 0.05 of vdd each} 640 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1020 2100 0 0 {name=RL1 w=2u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 2070 0 0 {name=l145 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1020 2130 0 0 {name=l146 sig_type=std_logic lab=t1}
C {sg13g2_pr/rppd.sym} 1360 2100 0 0 {name=RL2 w=2u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1360 2070 0 0 {name=l147 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1360 2130 0 0 {name=l148 sig_type=std_logic lab=t2}
C {sg13g2_pr/rppd.sym} 1700 2100 0 0 {name=RL3 w=2u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 2070 0 0 {name=l149 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1700 2130 0 0 {name=l150 sig_type=std_logic lab=t3}
C {sg13g2_pr/rppd.sym} 0 2300 0 0 {name=RL4 w=2u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 2270 0 0 {name=l151 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 0 2330 0 0 {name=l152 sig_type=std_logic lab=t4}
C {sg13g2_pr/rppd.sym} 340 2300 0 0 {name=RL5 w=2u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 340 2270 0 0 {name=l153 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 340 2330 0 0 {name=l154 sig_type=std_logic lab=t5}
C {sg13g2_pr/rppd.sym} 680 2300 0 0 {name=RL6 w=2u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 680 2270 0 0 {name=l155 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 680 2330 0 0 {name=l156 sig_type=std_logic lab=t6}
C {sg13g2_pr/rppd.sym} 1020 2300 0 0 {name=RL7 w=2u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 2270 0 0 {name=l157 sig_type=std_logic lab=t8}
C {devices/lab_pin.sym} 1020 2330 0 0 {name=l158 sig_type=std_logic lab=t7}
C {sg13g2_pr/rppd.sym} 1360 2300 0 0 {name=RL8 w=2u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1360 2270 0 0 {name=l159 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 1360 2330 0 0 {name=l160 sig_type=std_logic lab=t8}
C {sg13g2_pr/rppd.sym} 1700 2300 0 0 {name=RL9 w=2u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 2270 0 0 {name=l161 sig_type=std_logic lab=t10}
C {devices/lab_pin.sym} 1700 2330 0 0 {name=l162 sig_type=std_logic lab=t9}
C {sg13g2_pr/rppd.sym} 0 2500 0 0 {name=RL10 w=2u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 2470 0 0 {name=l163 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 0 2530 0 0 {name=l164 sig_type=std_logic lab=t10}
C {sg13g2_pr/rppd.sym} 340 2500 0 0 {name=RL11 w=2u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 340 2470 0 0 {name=l165 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 340 2530 0 0 {name=l166 sig_type=std_logic lab=t11}
C {sg13g2_pr/rppd.sym} 680 2500 0 0 {name=RL12 w=2u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 680 2470 0 0 {name=l167 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 680 2530 0 0 {name=l168 sig_type=std_logic lab=t12}
C {sg13g2_pr/rppd.sym} 1020 2500 0 0 {name=RL13 w=2u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 2470 0 0 {name=l169 sig_type=std_logic lab=t14}
C {devices/lab_pin.sym} 1020 2530 0 0 {name=l170 sig_type=std_logic lab=t13}
C {sg13g2_pr/rppd.sym} 1360 2500 0 0 {name=RL14 w=2u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1360 2470 0 0 {name=l171 sig_type=std_logic lab=t15}
C {devices/lab_pin.sym} 1360 2530 0 0 {name=l172 sig_type=std_logic lab=t14}
C {sg13g2_pr/rppd.sym} 1700 2500 0 0 {name=RL15 w=2u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 2470 0 0 {name=l173 sig_type=std_logic lab=t16}
C {devices/lab_pin.sym} 1700 2530 0 0 {name=l174 sig_type=std_logic lab=t15}
C {sg13g2_pr/rppd.sym} 0 2700 0 0 {name=RL16 w=2u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l175 sig_type=std_logic lab=t17}
C {devices/lab_pin.sym} 0 2730 0 0 {name=l176 sig_type=std_logic lab=t16}
C {sg13g2_pr/rppd.sym} 340 2700 0 0 {name=RL17 w=2u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 340 2670 0 0 {name=l177 sig_type=std_logic lab=t18}
C {devices/lab_pin.sym} 340 2730 0 0 {name=l178 sig_type=std_logic lab=t17}
C {sg13g2_pr/rppd.sym} 680 2700 0 0 {name=RL18 w=2u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 680 2670 0 0 {name=l179 sig_type=std_logic lab=t19}
C {devices/lab_pin.sym} 680 2730 0 0 {name=l180 sig_type=std_logic lab=t18}
C {sg13g2_pr/rppd.sym} 1020 2700 0 0 {name=RL19 w=2u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 2670 0 0 {name=l181 sig_type=std_logic lab=t20}
C {devices/lab_pin.sym} 1020 2730 0 0 {name=l182 sig_type=std_logic lab=t19}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2700 0 0 {name=MTMN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 2670 0 0 {name=l183 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1340 2700 0 0 {name=l184 sig_type=std_logic lab=selmid}
C {devices/lab_pin.sym} 1380 2730 0 0 {name=l185 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 1380 2700 0 0 {name=l186 sig_type=std_logic lab=vss}
T {tap t9: 0.45 of vdd} 1320 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2700 0 0 {name=MTMP l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 2730 0 0 {name=l187 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1680 2700 0 0 {name=l188 sig_type=std_logic lab=selmidb}
C {devices/lab_pin.sym} 1720 2670 0 0 {name=l189 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 1720 2700 0 0 {name=l190 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2900 0 0 {name=MTLN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2870 0 0 {name=l191 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l192 sig_type=std_logic lab=sello}
C {devices/lab_pin.sym} 20 2930 0 0 {name=l193 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 20 2900 0 0 {name=l194 sig_type=std_logic lab=vss}
T {tap t7: 0.35 of vdd} -40 2950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 2900 0 0 {name=MTLP l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 2930 0 0 {name=l195 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 320 2900 0 0 {name=l196 sig_type=std_logic lab=sellob}
C {devices/lab_pin.sym} 360 2870 0 0 {name=l197 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 360 2900 0 0 {name=l198 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2900 0 0 {name=MTHN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 2870 0 0 {name=l199 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 660 2900 0 0 {name=l200 sig_type=std_logic lab=selhi}
C {devices/lab_pin.sym} 700 2930 0 0 {name=l201 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 700 2900 0 0 {name=l202 sig_type=std_logic lab=vss}
T {tap t11: 0.55 of vdd} 640 2950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 2900 0 0 {name=MTHP l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 2930 0 0 {name=l203 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1000 2900 0 0 {name=l204 sig_type=std_logic lab=selhib}
C {devices/lab_pin.sym} 1040 2870 0 0 {name=l205 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 1040 2900 0 0 {name=l206 sig_type=std_logic lab=vdd}
T {C2 ON VBP} -40 3040 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 3160 0 0 {name=C2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3130 0 0 {name=l207 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 0 3190 0 0 {name=l208 sig_type=std_logic lab=vss}
T {2 pF} -40 3210 0 0 0.15 0.15 {}
T {ESTIMATED WIRE LOAD} -40 3300 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 3420 0 0 {name=cwc1 m=1 value=35f}
C {devices/lab_pin.sym} 0 3390 0 0 {name=l209 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 0 3450 0 0 {name=l210 sig_type=std_logic lab=vss}
T {350 um across the C1 bank} -40 3470 0 0 0.15 0.15 {}
C {devices/capa.sym} 340 3420 0 0 {name=cwmid m=1 value=1f}
C {devices/lab_pin.sym} 340 3390 0 0 {name=l211 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 340 3450 0 0 {name=l212 sig_type=std_logic lab=vss}
T {10 um} 300 3470 0 0 0.15 0.15 {}
C {devices/capa.sym} 680 3420 0 0 {name=cwvctrl m=1 value=5f}
C {devices/lab_pin.sym} 680 3390 0 0 {name=l213 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 680 3450 0 0 {name=l214 sig_type=std_logic lab=vss}
T {50 um inside the block} 640 3470 0 0 0.15 0.15 {}
C {devices/capa.sym} 1020 3420 0 0 {name=cwbo m=1 value=2f}
C {devices/lab_pin.sym} 1020 3390 0 0 {name=l215 sig_type=std_logic lab=bo}
C {devices/lab_pin.sym} 1020 3450 0 0 {name=l216 sig_type=std_logic lab=vss}
T {20 um} 980 3470 0 0 0.15 0.15 {}
C {devices/capa.sym} 1360 3420 0 0 {name=cwvbp m=1 value=4f}
C {devices/lab_pin.sym} 1360 3390 0 0 {name=l217 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1360 3450 0 0 {name=l218 sig_type=std_logic lab=vss}
T {40 um to C2} 1320 3470 0 0 0.15 0.15 {}
