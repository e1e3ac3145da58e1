"""Draws xschem/allstow_pll.sch: the leaf blocks, the kit buffers at the control inputs, and a label on every pin.

Run again after a leaf symbol's pins move: python3 tools/schematics/draw_top.py
"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
XSCHEM = ROOT / "xschem"

# BLOCKS AND THEIR NETS, pin by pin
BLOCKS = [
    ("xvco", "vco", {"vdd": "vdd", "vss": "vss", "vctrl": "vctrl", "vbp": "vbp", "vbn": "vbn", "band[2]": "band_i[2]",
                     "band[1]": "band_i[1]", "band[0]": "band_i[0]", "en": "en_analog_i", "outp": "outp", "outn": "outn"}),
    ("xintegral", "cp_integ", {"vdd": "vdd", "vss": "vss", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
                               "vbn": "vbn", "en": "en_pump_i", "out": "vctrl"}),
    ("xproportional", "cp_prop", {"vdd": "vdd", "vss": "vss", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
                                  "vbn": "vbn", "en": "en_pump_i", "out": "vbp"}),
    ("xfilter", "loop_filter", {"vdd": "vdd", "vss": "vss", "vctrl": "vctrl", "vbp": "vbp", "hold": "hold_i",
                                "preset": "preset_i", "psel[1]": "psel_i[1]", "psel[0]": "psel_i[0]"}),
    ("xdivider", "divider", {"vdd": "vdd", "vss": "vss", "inp": "outp", "inn": "outn", "nsel[1]": "nsel_i[1]",
                             "nsel[0]": "nsel_i[0]", "en": "en_analog_i", "rst": "div_rst_i", "div": "div"}),
    ("xpfd", "pfd", {"vdd": "vdd", "vss": "vss", "ref": "ref_i", "div": "div", "en": "en_pfd_i", "up": "up", "upb": "upb",
                     "dn": "dn", "dnb": "dnb", "late": "late_i"}),
    ("xoutbuf", "outbuf", {"vdd": "vdd", "vss": "vss", "inp": "outp", "inn": "outn", "en": "en_out_i", "clk_out": "clk_out"}),
]

# KIT BUFFERS: (input net, output net, cell, reason)
BUFFERS = [(f"band{bit}", f"band_i[{bit}]", "sg13g2_buf_1", "control input") for bit in (2, 1, 0)]
BUFFERS += [(f"nsel{bit}", f"nsel_i[{bit}]", "sg13g2_buf_1", "control input") for bit in (1, 0)]
BUFFERS += [(f"psel{bit}", f"psel_i[{bit}]", "sg13g2_buf_1", "control input") for bit in (1, 0)]
BUFFERS += [(name, f"{name}_i", "sg13g2_buf_1", "control input")
            for name in ("en_analog", "en_pump", "en_pfd", "en_out", "hold", "preset", "div_rst")]
BUFFERS += [("ref", "ref_i", "sg13g2_buf_2", "reference in, sharp edges for the PFD"),
            ("ref_i", "ref_clk", "sg13g2_buf_2", "reference to the logic"),
            ("div", "div_clk", "sg13g2_buf_1", "divided clock to the logic"),
            ("late_i", "late", "sg13g2_buf_1", "late to the logic")]

INPUTS = ["ref", "band2", "band1", "band0", "nsel1", "nsel0", "en_analog", "en_pump", "en_pfd", "en_out", "hold", "preset",
          "psel1", "psel0", "div_rst"]
OUTPUTS = ["clk_out", "div_clk", "late", "ref_clk"]


def pins(symbol):
    """Pin name and centre of each pin box of a symbol, in the order of the file."""
    found = []
    for match in re.finditer(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{[^}]*?name=([^\s}]+)", symbol.read_text()):
        x1, y1, x2, y2 = map(float, match.groups()[:4])
        found.append((match[5], (x1 + x2) / 2, (y1 + y2) / 2))
    return found


def label(name, x, y, net, flip=0):
    return f"C {{devices/lab_pin.sym}} {x:g} {y:g} 0 {flip} {{name={name} lab={net}}}"


def main():
    lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {Drawn by tools/schematics/draw_top.py from the leaf symbols; edit the script, not this file.} 0 -400 0 0 0.3 0.3 {}"]
    count = 0

    for column, (instance, cell, nets) in enumerate(BLOCKS):
        x, y = column * 500, 0
        lines.append(f"C {{{cell}.sym}} {x} {y} 0 0 {{name={instance}}}")
        found = pins(XSCHEM / f"{cell}.sym")
        names = [name for name, _, _ in found]
        if sorted(names) != sorted(nets):
            raise SystemExit(f"{cell}.sym has pins {names}, not {sorted(nets)}")
        for name, px, py in found:
            count += 1
            lines.append(label(f"l{count}", x + px, y + py, nets[name], flip=int(px > 0)))

    for row, (source, target, cell, reason) in enumerate(BUFFERS):
        x, y = -600, row * 60
        lines.append(f"C {{sg13g2_stdcells/{cell}.sym}} {x} {y} 0 0 {{name=xb{row} VDD=vdd VSS=vss prefix=sg13g2_ }}")
        lines.append(label(f"a{row}", x - 40, y, source))
        lines.append(label(f"b{row}", x + 40, y, target, flip=1))
        lines.append(f"T {{{reason}}} {x + 60} {y - 10} 0 0 0.15 0.15 {{}}")

    for row, name in enumerate(["vdd", "vss"]):
        lines.append(f"C {{devices/iopin.sym}} -1000 {row * 30} 0 0 {{name=p{row} lab={name}}}")
    for row, name in enumerate(INPUTS):
        lines.append(f"C {{devices/ipin.sym}} -1000 {100 + row * 30} 0 0 {{name=i{row} lab={name}}}")
    for row, name in enumerate(OUTPUTS):
        lines.append(f"C {{devices/opin.sym}} -1100 {100 + row * 30} 0 0 {{name=o{row} lab={name}}}")

    (XSCHEM / "allstow_pll.sch").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
