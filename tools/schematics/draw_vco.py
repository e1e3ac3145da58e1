#!/usr/bin/env python3
"""Draws xschem/vco.sch and xschem/vco.sym from one device list; python3 tools/schematics/draw_vco.py."""
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
P = dict(
    wt=13.2, nt=4,
    wpair=12, npair=4, lpair=0.26,
    wload=12, nload=4, lload=0.26,
    wopt=2, lopt=1, wopp=2, wopn=1, lop=0.5,
    wsw=2.75, lsw=0.13,
    cap=5.5,
    wrep=0.5,
    cw_ring=8, cw_vbn=20, cw_vbp=15, cw_rep=3,
)
if len(sys.argv) > 1:
    P.update(json.loads(sys.argv[1]))

devices = []   # (group, kind, name, pins, params, note)
group = ["ring1"]


def fmt(v):
    return ("%.4g" % v)


def nmos(name, d, g, s, w, l, ng=1, note="", b="vss"):
    devices.append((group[0], "nmos", name, dict(D=d, G=g, S=s, B=b),
                    dict(w=fmt(w) + "u", l=fmt(l) + "u", ng=ng), note))


def pmos(name, d, g, s, w, l, ng=1, note="", b="vdd"):
    devices.append((group[0], "pmos", name, dict(D=d, G=g, S=s, B=b),
                    dict(w=fmt(w) + "u", l=fmt(l) + "u", ng=ng), note))


def cmim(name, top, bottom, side, note=""):
    devices.append((group[0], "cmim", name, dict(c0=top, c1=bottom),
                    dict(w=fmt(side) + "e-6", l=fmt(side) + "e-6"), note))


def wire(name, net, femto, note):
    devices.append((group[0], "capa", name, dict(p=net, m="vss"), dict(value=fmt(femto) + "f"), note))


cap_ff = 1.5 * P["cap"] ** 2 + 0.04 * 4 * P["cap"]

# RING
ring = [("n1p", "n1n"), ("n2p", "n2n"), ("outp", "outn")]
inputs = [("outn", "outp"), ("n1p", "n1n"), ("n2p", "n2n")]
for k in range(3):
    group[0] = "ring%d" % (k + 1)
    op, on = ring[k]
    ip, inn = inputs[k]
    tail = "tail%d" % (k + 1)
    s = k + 1
    first = k == 0
    nmos("MT%d" % s, tail, "vbn", "vss", P["wt"], 0.5, P["nt"],
         "%gu/0.5u: 330 uA at mid-window, 4 um per 100 uA as in the pump mirrors" % P["wt"] if first else "same as MT1")
    nmos("MA%d" % s, on, ip, tail, P["wpair"], P["lpair"], P["npair"],
         "%gu/%gu: steers the whole tail at the smallest swing" % (P["wpair"], P["lpair"]) if first else "same as MA1")
    nmos("MB%d" % s, op, inn, tail, P["wpair"], P["lpair"], P["npair"], "same as MA1")
    for side, out in (("P", op), ("N", on)):
        note = first and side == "P"
        pmos("MD%d%s" % (s, side), out, out, "vdd", P["wload"], P["lload"], P["nload"],
             "%gu/%gu: diode and biased load carry the tail at vdd-vctrl" % (P["wload"], P["lload"]) if note else "same as MD1P")
        pmos("ML%d%s" % (s, side), out, "vbp", "vdd", P["wload"], P["lload"], P["nload"], "equal to the diode load")
        pmos("MU%d%s" % (s, side), out, "en", "vdd", 0.3, 0.13, 1,
             "0.3u/0.13u: holds the node at vdd when disabled" if note else "same as MU1P")
    for out in (op, on):
        wire("cw" + out, out, P["cw_ring"], "%g fF: %d um past loads, pair and seven caps" % (P["cw_ring"], P["cw_ring"] * 10))
    wire("cwt%d" % s, tail, 1, "1 fF: tail node, 10 um")

# BANDS
for k in range(3):
    for out in ring[k]:
        group[0] = "band_" + out
        for bit in range(3):
            node = "%s_b%d" % (out, bit)
            first = bit == 0 and out == "n1p"
            for unit in range(2 ** bit):
                cmim("C%s%d%d" % (out.upper(), bit, unit), out, node, P["cap"],
                     "%gu x %gu unit (%.0f fF): band 0 to 1 step near 1.45" % (P["cap"], P["cap"], cap_ff)
                     if first and unit == 0 else "unit")
            nmos("MS%s%d" % (out.upper(), bit), node, "band[%d]" % bit, "vss",
                 P["wsw"] * 2 ** bit, P["lsw"], 2 ** bit,
                 "%gu/%gu a unit: 240 ohm, a tenth of the unit's reactance" % (P["wsw"], P["lsw"]) if first else "%d units of %gu" % (2 ** bit, P["wsw"]))
            wire("cw%s%d" % (out.upper(), bit), node, 0.5, "0.5 fF: switch node, 5 um")

# REPLICA BIAS
group[0] = "replica"
r = P["wrep"]
nmos("MTR", "tailr", "vbn", "vss", P["wt"] * r, 0.5, max(1, round(P["nt"] * r)), "half-size replica at the same density")
nmos("MAR", "rep", "vdd", "tailr", P["wpair"] * r, P["lpair"], max(1, round(P["npair"] * r)), "half of MA1")
pmos("MDR", "rep", "rep", "vdd", P["wload"] * r, P["lload"], max(1, round(P["nload"] * r)), "half of MD1P")
pmos("MLR", "rep", "vctrl", "vdd", P["wload"] * r, P["lload"], max(1, round(P["nload"] * r)),
     "gate on vctrl, so the amplifier sets the low level to vctrl")
wire("cwrep", "rep", P["cw_rep"], "%g fF: replica node, 30 um" % P["cw_rep"])
wire("cwtr", "tailr", 1, "1 fF: 10 um")

nmos("MTV", "tailv", "vbn", "vss", P["wt"], 0.5, P["nt"], "full-size half stage drives vbp at about 480 ohm")
nmos("MAV", "vbp", "vdd", "tailv", P["wpair"], P["lpair"], P["npair"], "same as MA1")
pmos("MDV", "vbp", "vbp", "vdd", P["wload"], P["lload"], P["nload"], "both loads diode-connected to copy vctrl onto vbp")
pmos("MLV", "vbp", "vbp", "vdd", P["wload"], P["lload"], P["nload"], "same as MD1P")
wire("cwtv", "tailv", 1, "1 fF: 10 um")

group[0] = "amplifier"
pmos("MOT", "optail", "enb", "vdd", P["wopt"], P["lopt"], 1,
     "%gu/%gu: fixed tail of 9 to 24 uA. A tail on vbp let the loop stall near zero current for 40 ns." % (P["wopt"], P["lopt"]))
pmos("MOA", "opx", "rep", "optail", P["wopp"], P["lop"], 1, "PMOS pair for vctrl down to 0.4 V")
pmos("MOB", "vbn", "vctrl", "optail", P["wopp"], P["lop"], 1, "same as MOA")
nmos("MOM", "opx", "opx", "vss", P["wopn"], P["lop"], 1, "mirror load, long L for gain")
nmos("MON", "vbn", "opx", "vss", P["wopn"], P["lop"], 1, "same as MOM")
wire("cwvbn", "vbn", P["cw_vbn"], "%g fF: vbn to five tails and the port, %d um" % (P["cw_vbn"], P["cw_vbn"] * 10))
wire("cwvbp", "vbp", P["cw_vbp"], "%g fF: vbp to six loads and the port, %d um" % (P["cw_vbp"], P["cw_vbp"] * 10))
wire("cwopx", "opx", 0.5, "0.5 fF: 5 um")
wire("cwopt", "optail", 0.5, "0.5 fF: 5 um")

# ENABLE
group[0] = "enable"
pmos("MEP", "enb", "en", "vdd", 0.5, 0.13, 1, "enable inverter, static load only")
nmos("MEN", "enb", "en", "vss", 0.3, 0.13, 1, "minimum size")
nmos("MOFFN", "vbn", "enb", "vss", 1, 0.13, 1, "vbn to vss when disabled")
pmos("MOFFP", "vbp", "en", "vdd", 2, 0.13, 1, "vbp to vdd when disabled")

# START-UP
pmos("MSP", "kick", "enb", "vdd", 0.15, 6, 1, "0.15u/6u: weak pull-up, under 1 uA")
nmos("MSS", "kick", "vbn", "vss", 1, 0.5, 1, "drops the kick near vbn = 0.3 V")
nmos("MSC", "kick", "enb", "vss", 0.3, 0.13, 1, "holds the kick off when disabled")
nmos("MSK", "vdd", "kick", "vbn", 1, 0.13, 1, "lifts vbn out of the zero-current state")
wire("cwkick", "kick", 0.5, "0.5 fF: 5 um")

# ---------------------------------------------------------------------------
PINS = {
    "nmos": ("sg13g2_pr/sg13_lv_nmos.sym", dict(D=(20, -30), G=(-20, 0), S=(20, 30), B=(20, 0))),
    "pmos": ("sg13g2_pr/sg13_lv_pmos.sym", dict(S=(20, -30), G=(-20, 0), D=(20, 30), B=(20, 0))),
    "cmim": ("sg13g2_pr/cap_cmim.sym", dict(c0=(0, -30), c1=(0, 30))),
    "capa": ("devices/capa.sym", dict(p=(0, -30), m=(0, 30))),
}

lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}", "T {Drawn by tools/schematics/draw_vco.py; edit the script, not this file.} -300 -500 0 0 0.3 0.3 {}"]
label = 0


def lab(x, y, net, right):
    global label
    label += 1
    rot = "2 0" if right else "0 0"
    lines.append("C {devices/lab_pin.sym} %d %d %s {name=l%d lab=%s}" % (x, y, rot, label, net))


titles = dict(ring1="RING", replica="REPLICA BIAS", amplifier="AMPLIFIER", enable="ENABLE AND START-UP",
              band_n1p="BANDS")
order = []
for dev in devices:
    if dev[0] not in order:
        order.append(dev[0])
y = 0
for g in order:
    devs = [d for d in devices if d[0] == g]
    if g in titles:
        y += 80
        lines.append("T {%s} -40 %d 0 0 0.5 0.5 {}" % (titles[g], y - 120))
    x = 0
    for index, (grp, kind, name, pins, params, note) in enumerate(devs):
        sym, offsets = PINS[kind]
        if kind in ("nmos", "pmos"):
            model = "sg13_lv_" + kind
            attrs = "name=%s l=%s w=%s ng=%d m=1 model=%s spiceprefix=X" % (
                name, params["l"], params["w"], params["ng"], model)
            step = 200
        elif kind == "cmim":
            attrs = "name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X" % (name, params["w"], params["l"])
            step = 130
        else:
            attrs = "name=%s value=%s m=1" % (name, params["value"])
            step = 130
        lines.append("C {%s} %d %d 0 0 {%s}" % (sym, x, y, attrs))
        for pin, (dx, dy) in offsets.items():
            lab(x + dx, y + dy, pins[pin], dx > 0)
        if note:
            lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (note, x - 30, y + 50 + 22 * (index % 3)))
        x += step
    y += 260

ports = [("vdd", "iopin"), ("vss", "iopin"), ("vctrl", "ipin"), ("vbp", "iopin"), ("vbn", "opin"),
         ("band[2]", "ipin"), ("band[1]", "ipin"), ("band[0]", "ipin"), ("en", "ipin"),
         ("outp", "opin"), ("outn", "opin")]
for i, (net, kind) in enumerate(ports):
    lines.append("C {devices/%s.sym} -300 %d 0 0 {name=p%d lab=%s}" % (kind, i * 40, i + 1, net))

(ROOT / "xschem/vco.sch").write_text("\n".join(lines) + "\n")

# SYMBOL
sym = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}",
       'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
       "V {}", "S {}", "E {}",
       "L 4 -80 -120 80 -120 {}", "L 4 80 -120 80 120 {}", "L 4 80 120 -80 120 {}", "L 4 -80 120 -80 -120 {}"]
left = ["vctrl", "vbp", "vbn", "band[2]", "band[1]", "band[0]", "en"]
for net, kind in ports:
    d = dict(iopin="inout", ipin="in", opin="out")[kind]
    if net == "vdd":
        x, y, x2, y2, tx = 0, -140, 0, -120, None
    elif net == "vss":
        x, y, x2, y2, tx = 0, 140, 0, 120, None
    elif net in left:
        y = -90 + left.index(net) * 30
        x, x2 = -100, -80
        y2 = y
    else:
        y = -30 if net == "outp" else 30
        x, x2 = 100, 80
        y2 = y
    sym.append("B 5 %g %g %g %g {name=%s dir=%s}" % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, net, d))
    sym.append("L 4 %d %d %d %d {}" % (x, y, x2, y2))
    if x < 0:
        sym.append("T {%s} -75 %d 0 0 0.2 0.2 {}" % (net, y - 6))
    elif x > 0:
        sym.append("T {%s} 75 %d 0 1 0.2 0.2 {}" % (net, y - 6))
    else:
        sym.append("T {%s} 5 %d 0 0 0.2 0.2 {}" % (net, y - 20 if y < 0 else y + 5))
sym.append("T {@symname} -20 -5 0 0 0.25 0.25 {}")
sym.append("T {@name} 85 -135 0 0 0.2 0.2 {}")
(ROOT / "xschem/vco.sym").write_text("\n".join(sym) + "\n")
print("devices", len(devices))
