#!/usr/bin/env python3
"""Draws xschem/divider.sch/.sym and xschem/outbuf.sch/.sym from the device lists in cml_blocks.py.

python3 tools/schematics/draw_cml.py divider outbuf
"""
import sys, os

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "xschem")
HEAD = "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class Cell:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports  # list of (name, dir)
        self.items = []     # (kind, name, pins dict, params dict, note)
        self.texts = []     # free texts (section titles)

    def section(self, title):
        self.items.append(("section", title, None, None, None))

    def nmos(self, name, d, g, s, w, l=0.13, ng=1, note="", b="vss"):
        self.items.append(("nmos", name, dict(D=d, G=g, S=s, B=b), dict(w=w, l=l, ng=ng), note))

    def pmos(self, name, d, g, s, w, l=0.13, ng=1, note="", b="vdd"):
        self.items.append(("pmos", name, dict(D=d, G=g, S=s, B=b), dict(w=w, l=l, ng=ng), note))

    def rppd(self, name, p, m, w, l, note=""):
        self.items.append(("rppd", name, dict(P=p, M=m), dict(w=w, l=l), note))

    def cmim(self, name, c0, c1, w, l, note=""):
        self.items.append(("cmim", name, dict(c0=c0, c1=c1), dict(w=w, l=l), note))

    def wire(self, name, net, value, note):
        self.items.append(("capa", name, dict(p=net, m="vss"), dict(value=value), note))

    def cell(self, name, sym, pins, note=""):
        self.items.append(("cell", name, pins, dict(sym=sym), note))


PINPOS = {
    "nmos": dict(D=(20, -30), G=(-20, 0), S=(20, 30), B=(20, 0)),
    "pmos": dict(S=(20, -30), G=(-20, 0), D=(20, 30), B=(20, 0)),
    "rppd": dict(P=(0, -30), M=(0, 30)),
    "cmim": dict(c0=(0, -30), c1=(0, 30)),
    "capa": dict(p=(0, -30), m=(0, 30)),
}
CELLPOS = {
    "sg13g2_dfrbp_1": dict(CLK=(-90, -20), D=(-90, 0), RESET_B=(-90, 20), Q=(90, -20), Q_N=(90, 0)),
}


def fmt(v):
    s = ("%.3f" % v).rstrip("0").rstrip(".")
    return s


def write_sch(c):
    out = [HEAD.rstrip("\n"), "T {Drawn by tools/schematics/draw_cml.py; edit the script, not this file.} -300 -500 0 0 0.3 0.3 {}"]
    lab = [0]

    def label(x, y, net, left):
        lab[0] += 1
        flip = "0 1" if not left else "0 0"
        out.append("C {devices/lab_pin.sym} %d %d %s {name=l%d sig_type=std_logic lab=%s}" % (x, y, flip, lab[0], net))

    # port pins
    y = -400
    for i, (p, d) in enumerate(c.ports):
        sym = {"in": "ipin", "out": "opin", "inout": "iopin"}[d]
        out.append("C {devices/%s.sym} %d %d 0 0 {name=p%d lab=%s}" % (sym, -300, y + 20 * i, i + 1, p))

    col, row = 0, 0
    x0, y0 = 0, -200
    colw, rowh, per_col = 420, 130, 12
    for kind, name, pins, par, note in c.items:
        if kind == "section":
            if row:
                col += 1
                row = 0
            out.append("T {%s} %d %d 0 0 0.4 0.4 {}" % (name, x0 + col * colw - 40, y0 - 90))
            continue
        x = x0 + col * colw
        y = y0 + row * rowh
        if kind in ("nmos", "pmos"):
            model = "sg13_lv_" + kind
            out.append("C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s l=%su w=%su ng=%d m=1 model=%s spiceprefix=X}"
                       % (model, x, y, name, fmt(par["l"]), fmt(par["w"]), par["ng"], model))
        elif kind == "rppd":
            out.append("C {sg13g2_pr/rppd.sym} %d %d 0 0 {name=%s w=%se-6 l=%se-6 model=rppd body=vss spiceprefix=X b=0 m=1}"
                       % (x, y, name, fmt(par["w"]), fmt(par["l"])))
        elif kind == "cmim":
            out.append("C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%se-6 l=%se-6 m=1 spiceprefix=X}"
                       % (x, y, name, fmt(par["w"]), fmt(par["l"])))
        elif kind == "capa":
            out.append("C {devices/capa.sym} %d %d 0 0 {name=%s m=1 value=%s}" % (x, y, name, par["value"]))
        elif kind == "cell":
            out.append("C {sg13g2_stdcells/%s.sym} %d %d 0 0 {name=%s VDD=vdd VSS=vss prefix=sg13g2_ }"
                       % (par["sym"], x + 60, y, name))
            for p, (dx, dy) in CELLPOS[par["sym"]].items():
                label(x + 60 + dx, y + dy, pins[p], dx < 0)
            if note:
                out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (note, x + 160, y - 30))
            row += 1
            if row >= per_col:
                col += 1
                row = 0
            continue
        for p, (dx, dy) in PINPOS[kind].items():
            label(x + dx, y + dy, pins[p], dx <= 0 and p != "B" and kind not in ("rppd", "cmim", "capa"))
        if note:
            out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (note, x + 50, y - 40))
        row += 1
        if row >= per_col:
            col += 1
            row = 0
    with open(os.path.join(ROOT, c.name + ".sch"), "w") as f:
        f.write("\n".join(out) + "\n")


def write_sym(c):
    ins = [p for p in c.ports if p[1] == "in"]
    outs = [p for p in c.ports if p[1] == "out"]
    n = max(len(ins), len(outs))
    h = 20 * n + 20
    top, bot = -h // 2 // 10 * 10 - 10, h // 2 // 10 * 10 + 10
    out = [
        "v {xschem version=3.4.8RC file_version=1.3}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}", "S {}", "E {}",
        "L 4 -80 %d 80 %d {}" % (top, top),
        "L 4 80 %d 80 %d {}" % (top, bot),
        "L 4 80 %d -80 %d {}" % (bot, bot),
        "L 4 -80 %d -80 %d {}" % (bot, top),
    ]
    yi = {p: top + 20 + 20 * i for i, (p, d) in enumerate(ins)}
    yo = {p: top + 20 + 20 * i for i, (p, d) in enumerate(outs)}
    for p, d in c.ports:
        if p == "vdd":
            out.append("B 5 -2.5 %g 2.5 %g {name=vdd dir=inout}" % (top - 22.5, top - 17.5))
            out.append("L 4 0 %d 0 %d {}" % (top - 20, top))
        elif p == "vss":
            out.append("B 5 -2.5 %g 2.5 %g {name=vss dir=inout}" % (bot + 17.5, bot + 22.5))
            out.append("L 4 0 %d 0 %d {}" % (bot, bot + 20))
        elif d == "in":
            y = yi[p]
            out.append("B 5 -102.5 %g -97.5 %g {name=%s dir=in}" % (y - 2.5, y + 2.5, p))
            out.append("L 4 -100 %d -80 %d {}" % (y, y))
            out.append("T {%s} -75 %d 0 0 0.15 0.15 {}" % (p, y - 6))
        else:
            y = yo[p]
            out.append("B 5 97.5 %g 102.5 %g {name=%s dir=out}" % (y - 2.5, y + 2.5, p))
            out.append("L 4 80 %d 100 %d {}" % (y, y))
            out.append("T {%s} 75 %d 0 1 0.15 0.15 {}" % (p, y - 6))
    out.append("T {@symname} -30 %d 0 0 0.2 0.2 {}" % (bot - 20))
    out.append("T {@name} 85 %d 0 0 0.2 0.2 {}" % (top - 25))
    with open(os.path.join(ROOT, c.name + ".sym"), "w") as f:
        f.write("\n".join(out) + "\n")


if __name__ == "__main__":
    import cml_blocks
    for c in cml_blocks.cells(sys.argv[1:]):
        write_sch(c)
        write_sym(c)
        print("wrote", c.name)
