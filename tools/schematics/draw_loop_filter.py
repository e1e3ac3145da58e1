#!/usr/bin/env python3
from sheet import Sheet, symbol

PORTS = ["vdd", "vss", "vctrl", "vbp", "hold", "preset", "psel[1]", "psel[0]"]
LADDER_UNITS = 50  # 0.02 of vdd each
TAPS = {"mid": 21, "lo": 18, "hi": 24}

s = Sheet("draw_loop_filter.py")
s.ports([("iopin", "vdd"), ("iopin", "vss"), ("iopin", "vctrl"), ("iopin", "vbp"), ("ipin", "hold"),
         ("ipin", "preset"), ("ipin", "psel[1]"), ("ipin", "psel[0]")])

s.section("CONTROL DECODE")
s.cell("xholdinv", "inv_1", {"A": "hold", "Y": "holdb"}, "inv_1: static switch drive")
s.cell("xpreinv", "inv_1", {"A": "preset", "Y": "presetb"}, "inv_1: tap decode")
s.cell("xladdly", "dlygate4sd1_1", {"A": "preset", "X": "ladder_on"},
       "dlygate4sd1_1: the ladder turns off after the taps open")
s.cell("xladinv", "inv_2", {"A": "ladder_on", "Y": "ladder_onb"}, "inv_2: drives MLT")
s.cell("xsel1inv", "inv_1", {"A": "psel[1]", "Y": "psel1b"}, "inv_1: static")
s.cell("xsel0inv", "inv_1", {"A": "psel[0]", "Y": "psel0b"}, "inv_1: static")
s.cell("xselmid", "nor3_1", {"A": "presetb", "B": "psel[1]", "C": "psel[0]", "Y": "selmid"}, "psel 00: mid-window")
s.cell("xsello", "nor3_1", {"A": "presetb", "B": "psel[1]", "C": "psel0b", "Y": "sello"}, "psel 01: V_lo")
s.cell("xselhi", "nor3_1", {"A": "presetb", "B": "psel1b", "C": "psel[0]", "Y": "selhi"},
       "psel 10: V_hi, 11 selects no tap")
s.cell("xmidinv", "inv_1", {"A": "selmid", "Y": "selmidb"}, "inv_1: static")
s.cell("xloinv", "inv_1", {"A": "sello", "Y": "sellob"}, "inv_1: static")
s.cell("xhiinv", "inv_1", {"A": "selhi", "Y": "selhib"}, "inv_1: static")

s.section("C1 AND HOLD SWITCH")
for i in range(5):
    s.cmim(f"C1{chr(97 + i)}", "c1", "vss", "63.2u", "63.2u", "6 pF unit, five make C1 = 30 pF")
s.nmos("MS1N", "mid", "holdb", "c1", "24u", "0.13u", ng=4, note="S1 on C1's side, wide because it is in series with C1")
s.pmos("MS1P", "mid", "hold", "c1", "48u", "0.13u", ng=8, note="twice MS1N for a flat on-resistance")
s.nmos("MS2N", "vctrl", "holdb", "mid", "24u", "0.13u", ng=4, note="S2 on the vctrl side, same as S1")
s.pmos("MS2P", "vctrl", "hold", "mid", "48u", "0.13u", ng=8, note="same as MS1P")
s.nmos("MSMN", "mid", "hold", "bo", "1u", "0.13u", note="buffer to mid in hold")
s.pmos("MSMP", "mid", "holdb", "bo", "2u", "0.13u", note="buffer to mid in hold")
s.nmos("MSVN", "vctrl", "hold", "bo", "1u", "0.13u", note="buffer to vctrl in hold")
s.pmos("MSVP", "vctrl", "holdb", "bo", "2u", "0.13u", note="buffer to vctrl in hold")

s.section("HOLD BUFFER BIAS")
s.pmos("MBS", "rtop", "holdb", "vdd", "1u", "0.13u", note="bias on only in hold")
s.resistor("RB", "rhigh", "rtop", "nbias", "0.5u", "250u", note="740 kOhm: about 1 uA into MBN")
s.nmos("MBN", "nbias", "nbias", "vss", "2u", "2u", note="L 2u, 1 uA at low Vdsat")
s.nmos("MBNP", "nbias", "holdb", "vss", "0.5u", "0.13u", note="bias off outside hold")
s.nmos("MBN2", "pbias", "nbias", "vss", "2u", "2u", note="same as MBN")
s.pmos("MBP", "pbias", "pbias", "vdd", "4u", "2u", note="PMOS diode for the PMOS tail")
s.pmos("MBPP", "pbias", "hold", "vdd", "0.5u", "0.13u", note="PMOS bias off outside hold")

s.section("HOLD BUFFER")
s.nmos("MNT", "tn", "nbias", "vss", "2u", "2u", note="1 uA tail, NMOS pair covers the upper window")
s.nmos("MNIA", "xa", "c1", "tn", "4u", "1u", note="input on C1, small gate area for leakage")
s.nmos("MNIB", "bo", "bo", "tn", "4u", "1u", note="same as MNIA")
s.pmos("MPLA", "xa", "xa", "vdd", "2u", "2u", note="long L mirror load")
s.pmos("MPLB", "bo", "xa", "vdd", "2u", "2u", note="same as MPLA")
s.pmos("MPT", "tp", "pbias", "vdd", "4u", "2u", note="1 uA tail, PMOS pair covers the lower window")
s.pmos("MPIA", "ya", "c1", "tp", "8u", "1u", b="tp", note="bulk on source for headroom")
s.pmos("MPIB", "bo", "bo", "tp", "8u", "1u", b="tp", note="same as MPIA")
s.nmos("MNLA", "ya", "ya", "vss", "1u", "2u", note="long L mirror load")
s.nmos("MNLB", "bo", "ya", "vss", "1u", "2u", note="same as MNLA")

s.section("PRESET LADDER")
s.pmos("MLT", f"t{LADDER_UNITS}", "ladder_onb", "vdd", "60u", "0.13u", ng=12,
       note="ladder current only during preset, 7 mV drop at 200 uA")
s.nmos("MLB", "t0", "ladder_on", "vss", "30u", "0.13u", ng=6, note="half of MLT, 4 mV drop")
for i in range(LADDER_UNITS):
    s.resistor(f"RL{i}", "rppd", f"t{i + 1}", f"t{i}", "3u", "1.12u", "120 Ohm unit, 6 kOhm in all")
for level, fraction, name in (("mid", "0.42", "M"), ("lo", "0.36", "L"), ("hi", "0.48", "H")):
    tap = f"t{TAPS[level]}"
    s.nmos(f"MT{name}N", "vctrl", f"sel{level}", tap, "16u", "0.13u", ng=4,
           note=f"tap {tap}: {fraction} of vdd, C1 settles in 0.5 us")
    s.pmos(f"MT{name}P", "vctrl", f"sel{level}b", tap, "32u", "0.13u", ng=8, note="twice the NMOS")

s.section("C2 ON VBP")
for i in range(4):
    s.cmim(f"C2{chr(97 + i)}", "vbp", "vss", "51.6u", "51.6u", "4 pF unit, four make C2 = 16 pF")

s.section("ESTIMATED WIRE LOAD")
s.wires([
    ("c1", 350, "across the C1 bank"), ("mid", 10, ""), ("vctrl", 50, "inside the block"), ("bo", 20, ""),
    ("vbp", 120, "across the C2 bank"), ("holdb", 60, "to the switch gates"), ("presetb", 20, ""),
    ("ladder_on", 30, ""), ("ladder_onb", 30, ""), ("psel1b", 5, ""), ("psel0b", 5, ""),
    ("selmid", 15, ""), ("sello", 15, ""), ("selhi", 15, ""), ("selmidb", 15, ""), ("sellob", 15, ""),
    ("selhib", 15, ""), ("rtop", 5, ""), ("nbias", 15, ""), ("pbias", 15, ""), ("tn", 5, ""), ("xa", 5, ""),
    ("tp", 5, ""), ("ya", 5, ""),
])
s.wires([(f"t{i}", 3, "") for i in range(LADDER_UNITS + 1)])

s.write("loop_filter")
symbol("loop_filter", ["hold", "preset", "psel[1]", "psel[0]"], ["vctrl", "vbp"], ["vdd"], ["vss"], PORTS,
       {"vctrl": "inout", "vbp": "inout"})
