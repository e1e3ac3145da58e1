#!/usr/bin/env python3
"""Draws xschem/pfd.sch and xschem/pfd.sym from a cell list; python3 tools/schematics/draw_pfd.py."""
import os, re

PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/xschem/"
OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "xschem") + "/"

def pins_of(sym):
    text = open(PDK + sym).read()
    pins = {}
    for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", text, re.M):
        x1, y1, x2, y2 = map(float, m.groups()[:4])
        pins[m.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins

# name, cell, {pin: net}, note, column, row
CELLS = [
    # input gating
    ("xenbuf", "buf_1", {"A": "en", "X": "en_i"}, "buf_1: en_i drives six cell inputs", 0, 0),
    ("xrefgate", "lgcp_1", {"CLK": "ref", "GATE": "en_i", "GCLK": "ref_i"}, "lgcp_1: glitch-free gate, en latched while ref is low", 0, 1),
    ("xdivgate", "lgcp_1", {"CLK": "div", "GATE": "en_i", "GCLK": "div_i"}, "lgcp_1: copy of the ref gate to match the two paths", 0, 2),
    # phase-frequency detector
    ("xupff", "dfrbp_1", {"CLK": "ref_i", "D": "vdd", "RESET_B": "reset_b", "Q": "up_q", "Q_N": "up_qn"}, "dfrbp_1: D tied high", 1, 1),
    ("xdnff", "dfrbp_1", {"CLK": "div_i", "D": "vdd", "RESET_B": "reset_b", "Q": "dn_q", "Q_N": "dn_qn"}, "dfrbp_1: D tied high", 1, 2),
    ("xrstnand", "nand2_1", {"A": "up_q", "B": "dn_q", "Y": "reset_n"}, "nand2_1: both pulses high", 2, 0),
    ("xrstdly", "dlygate4sd1_1", {"A": "reset_n", "X": "reset_d"}, "dlygate4sd1_1: reset path 0.53 ns at typical, 0.38 to 0.74 ns over corners", 3, 0),
    ("xrstand", "and2_1", {"A": "reset_d", "B": "en_i", "X": "reset_b"}, "and2_1: holds both flip-flops reset while en is low", 4, 0),
    # complementary outputs
    ("xupinv", "inv_2", {"A": "up_qn", "Y": "up"}, "inv_2: 20 fF pump gate, kept weak to wait for upb", 3, 1),
    ("xupbbuf", "buf_16", {"A": "up_qn", "X": "upb"}, "buf_16: two stages from Q_N, its input load slows up to match", 4, 1),
    ("xdninv", "inv_2", {"A": "dn_qn", "Y": "dn"}, "inv_2: 20 fF pump gate, kept weak to wait for dnb", 3, 2),
    ("xdnbbuf", "buf_16", {"A": "dn_qn", "X": "dnb"}, "buf_16: two stages from Q_N, its input load slows dn to match", 4, 2),
    # lock window delays
    ("xrefwin1", "dlygate4sd3_1", {"A": "ref_i", "X": "ref_w1"}, "dlygate4sd3_1: 0.41 ns of the window delay", 0, 3),
    ("xrefwin2", "dlygate4sd1_1", {"A": "ref_w1", "X": "ref_w"}, "dlygate4sd1_1: window 0.39 ns at typical, kept under 0.6 ns at slow", 1, 3),
    ("xdivwin1", "dlygate4sd3_1", {"A": "div_i", "X": "div_w1"}, "dlygate4sd3_1: same chain as ref", 0, 4),
    ("xdivwin2", "dlygate4sd1_1", {"A": "div_w1", "X": "div_w"}, "dlygate4sd1_1: same chain as ref", 1, 4),
    ("xrefinv", "inv_1", {"A": "ref_i", "Y": "ref_n"}, "inv_1: samples are high when late", 2, 3),
    ("xdivinv", "inv_1", {"A": "div_i", "Y": "div_n"}, "inv_1: same as ref_n", 2, 4),
    # late samples and retiming
    ("xlateref", "dfrbp_1", {"CLK": "ref_w", "D": "div_n", "RESET_B": "en_i", "Q": "div_late", "Q_N": "div_late_n"}, "dfrbp_1: div still low one window after ref", 3, 3),
    ("xlatediv", "dfrbp_1", {"CLK": "div_w", "D": "ref_n", "RESET_B": "en_i", "Q": "ref_late", "Q_N": "ref_late_n"}, "dfrbp_1: ref still low one window after div", 3, 4),
    ("xlateor", "or2_1", {"A": "div_late", "B": "ref_late", "X": "late_d"}, "or2_1: either edge late", 4, 3),
    ("xlateff", "dfrbp_1", {"CLK": "ref_n", "D": "late_d", "RESET_B": "en_i", "Q": "late", "Q_N": "late_n"}, "dfrbp_1: on the ref falling edge, so late is still at the rising edge", 5, 3),
]

# estimated wire loads, in um of Metal1/Metal2 route
WIRES = [
    ("cwref", "ref", 15), ("cwdiv", "div", 15), ("cwen", "en", 10), ("cwen_i", "en_i", 40),
    ("cwref_i", "ref_i", 25), ("cwdiv_i", "div_i", 25),
    ("cwup_q", "up_q", 10), ("cwdn_q", "dn_q", 15), ("cwup_qn", "up_qn", 10), ("cwdn_qn", "dn_qn", 10),
    ("cwreset_n", "reset_n", 5), ("cwreset_d", "reset_d", 5), ("cwreset_b", "reset_b", 20),
    ("cwup", "up", 10), ("cwupb", "upb", 10), ("cwdn", "dn", 10), ("cwdnb", "dnb", 10),
    ("cwref_w1", "ref_w1", 5), ("cwref_w", "ref_w", 10), ("cwdiv_w1", "div_w1", 5), ("cwdiv_w", "div_w", 10),
    ("cwref_n", "ref_n", 25), ("cwdiv_n", "div_n", 15),
    ("cwdiv_late", "div_late", 10), ("cwref_late", "ref_late", 10), ("cwlate_d", "late_d", 5), ("cwlate", "late", 10),
]

PORTS = [("vdd", "iopin"), ("vss", "iopin"), ("ref", "ipin"), ("div", "ipin"), ("en", "ipin"),
         ("up", "opin"), ("upb", "opin"), ("dn", "opin"), ("dnb", "opin"), ("late", "opin")]

lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}", "T {Drawn by tools/schematics/draw_pfd.py; edit the script, not this file.} -300 -500 0 0 0.3 0.3 {}"]
label = 0

def lab(x, y, net, flip=False):
    global label
    label += 1
    rot = "0 1" if flip else "0 0"
    lines.append(f"C {{devices/lab_pin.sym}} {x:g} {y:g} {rot} {{name=l{label} sig_type=std_logic lab={net}}}")

for y, t in ((-80, "INPUT GATING, PFD AND RESET"), (620, "LOCK WINDOW AND LATE")):
    lines.append(f"T {{{t}}} 0 {y} 0 0 0.4 0.4 {{}}")

for name, cell, nets, note, col, row in CELLS:
    sym = f"sg13g2_stdcells/sg13g2_{cell}.sym"
    x, y = 100 + col * 420, 60 + row * 220
    lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} VDD=vdd VSS=vss prefix=sg13g2_ }}")
    for pin, (px, py) in pins_of(sym).items():
        lab(x + px, y + py, nets[pin], flip=px > 0)
    lines.append(f"T {{{note}}} {x - 90} {y + 60} 0 0 0.2 0.2 {{}}")

lines.append("T {ESTIMATED WIRE LOADS} 0 1280 0 0 0.4 0.4 {}")
for i, (name, net, length) in enumerate(WIRES):
    x, y = 100 + (i % 9) * 220, 1380 + (i // 9) * 160
    cap = max(0.5, 0.1 * length)
    lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={cap:g}f}}")
    lab(x, y - 30, net)
    lab(x, y + 30, "vss")
    lines.append(f"T {{{length} um}} {x + 20} {y - 10} 0 0 0.2 0.2 {{}}")

for i, (net, kind) in enumerate(PORTS):
    lines.append(f"C {{devices/{kind}.sym}} -200 {60 + i * 30} 0 0 {{name=p{i + 1} lab={net}}}")

open(OUT + "pfd.sch", "w").write("\n".join(lines) + "\n")

# symbol, pin boxes in port order
sym = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}",
       "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}", "V {}", "S {}", "E {}",
       "L 4 -80 -100 80 -100 {}", "L 4 80 -100 80 100 {}", "L 4 80 100 -80 100 {}", "L 4 -80 100 -80 -100 {}"]
placement = {"vdd": (0, -120, "inout"), "vss": (0, 120, "inout"),
             "ref": (-100, -40, "in"), "div": (-100, 0, "in"), "en": (-100, 40, "in"),
             "up": (100, -80, "out"), "upb": (100, -40, "out"), "dn": (100, 0, "out"),
             "dnb": (100, 40, "out"), "late": (100, 80, "out")}
for net, _ in PORTS:
    x, y, d = placement[net]
    sym.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={net} dir={d}}}")
    if x == 0:
        sym.append(f"L 4 0 {y:g} 0 {(-100 if y < 0 else 100):g} {{}}")
        sym.append(f"T {{{net}}} 5 {(y + 25 if y < 0 else y - 35):g} 0 0 0.2 0.2 {{}}")
    elif x < 0:
        sym.append(f"L 4 {x:g} {y:g} -80 {y:g} {{}}")
        sym.append(f"T {{{net}}} -75 {y - 6:g} 0 0 0.2 0.2 {{}}")
    else:
        sym.append(f"L 4 80 {y:g} {x:g} {y:g} {{}}")
        sym.append(f"T {{{net}}} 75 {y - 6:g} 0 1 0.2 0.2 {{}}")
sym.append("T {@symname} -25 -25 0 0 0.25 0.25 {}")
sym.append("T {@name} 85 -120 0 0 0.2 0.2 {}")
open(OUT + "pfd.sym", "w").write("\n".join(sym) + "\n")
