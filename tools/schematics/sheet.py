from pathlib import Path

XSCHEM = Path(__file__).resolve().parents[2] / "xschem"
PR = "sg13g2_pr/"
CELLS = "sg13g2_stdcells/"
HEADER = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]

# PIN OFFSETS
MOS_PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
}
CELL_PINS = {
    "inv_1": {"A": (-40, 0), "Y": (40, 0)},
    "inv_2": {"A": (-40, 0), "Y": (40, 0)},
    "dlygate4sd1_1": {"A": (-40, 0), "X": (40, 0)},
    "nor3_1": {"A": (-60, -40), "B": (-60, 0), "C": (-60, 40), "Y": (60, 0)},
}

COLUMN = 400
ROW = 200


def um(value):
    return f"{round(value, 4):g}u"


class Sheet:
    def __init__(self, script):
        self.lines = HEADER + [f"T {{Drawn by tools/schematics/{script}; edit the script, not this file.}} "
                               "-400 -300 0 0 0.3 0.3 {}"]
        self.labels = 0
        self.y = 0
        self.column = 0
        self.columns = 6

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def place(self):
        x, y = self.column * COLUMN, self.y
        self.column += 1
        if self.column == self.columns:
            self.column = 0
            self.y += ROW
        return x, y

    def section(self, title):
        if self.column:
            self.column = 0
            self.y += ROW
        self.y += 60
        self.lines.append(f"T {{{title}}} -40 {self.y - 120} 0 0 0.4 0.4 {{}}")

    def note(self, x, y, text):
        self.lines.append(f"T {{{text}}} {x - 40} {y + 50} 0 0 0.2 0.2 {{}}")

    # DEVICES
    def mos(self, name, kind, model, w, l, ng, nets, note):
        x, y = self.place()
        self.lines.append(f"C {{{PR}{model}.sym}} {x} {y} 0 0 "
                          f"{{name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X}}")
        for pin, net in nets.items():
            dx, dy = MOS_PINS[kind][pin]
            self.label(x + dx, y + dy, net)
        self.note(x, y, note)

    def nmos(self, name, d, g, s, w, l, note, ng=1, b="vss", model="sg13_lv_nmos"):
        self.mos(name, "nmos", model, w, l, ng, {"D": d, "G": g, "S": s, "B": b}, note)

    def pmos(self, name, d, g, s, w, l, note, ng=1, b="vdd", model="sg13_lv_pmos"):
        self.mos(name, "pmos", model, w, l, ng, {"D": d, "G": g, "S": s, "B": b}, note)

    def cmim(self, name, top, bottom, w, l, note):
        x, y = self.place()
        self.lines.append(f"C {{{PR}cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.note(x, y, note)

    def resistor(self, name, model, p, m, w, l, note, body="vss"):
        x, y = self.place()
        self.lines.append(f"C {{{PR}{model}.sym}} {x} {y} 0 0 "
                          f"{{name={name} w={w} l={l} model={model} body={body} spiceprefix=X b=0 m=1}}")
        self.label(x, y - 30, p)
        self.label(x, y + 30, m)
        self.note(x, y, note)

    def cell(self, name, cell, nets, note):
        x, y = self.place()
        self.lines.append(f"C {{{CELLS}sg13g2_{cell}.sym}} {x} {y} 0 0 {{name={name} VDD=vdd VSS=vss prefix=sg13g2_ }}")
        for pin, net in nets.items():
            dx, dy = CELL_PINS[cell][pin]
            self.label(x + dx, y + dy, net)
        self.note(x, y, note)

    def wires(self, routes):
        for net, length, where in routes:
            x, y = self.place()
            value = max(0.5, 0.1 * length)
            self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name=cw{net} m=1 value={value:g}f}}")
            self.label(x, y - 30, net)
            self.label(x, y + 30, "vss")
            self.note(x, y, f"{length:g} um {where}".rstrip())

    def ports(self, ports):
        for i, (kind, net) in enumerate(ports):
            self.lines.append(f"C {{devices/{kind}.sym}} -400 {i * 40} 0 0 {{name=p{i + 1} lab={net}}}")

    def write(self, cell):
        (XSCHEM / f"{cell}.sch").write_text("\n".join(self.lines) + "\n")


def symbol(cell, left, right, top, bottom, order, dirs=None):
    """Box symbol whose pin boxes follow the subcircuit's port order."""
    dirs = dirs or {}
    h = 40 * max(len(left), len(right)) + 40
    pins = {}
    for i, net in enumerate(left):
        pins[net] = (-100, -h // 2 + 40 + 40 * i, "in", "L")
    for i, net in enumerate(right):
        pins[net] = (100, -h // 2 + 40 + 40 * i, "out", "R")
    for i, net in enumerate(top):
        pins[net] = (-20 + 40 * i, -h // 2 - 20, "inout", "T")
    for i, net in enumerate(bottom):
        pins[net] = (-20 + 40 * i, h // 2 + 20, "inout", "B")

    out = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}",
           f"L 4 -80 {-h // 2} 80 {-h // 2} {{}}", f"L 4 80 {-h // 2} 80 {h // 2} {{}}",
           f"L 4 80 {h // 2} -80 {h // 2} {{}}", f"L 4 -80 {h // 2} -80 {-h // 2} {{}}"]
    for net in order:
        x, y, direction, side = pins[net]
        direction = dirs.get(net, direction)
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir={direction}}}")
        if side == "L":
            out.append(f"L 4 {x} {y} -80 {y} {{}}")
            out.append(f"T {{@@{net}}} -75 {y - 6} 0 0 0.2 0.2 {{}}")
        elif side == "R":
            out.append(f"L 4 80 {y} {x} {y} {{}}")
            out.append(f"T {{@@{net}}} 75 {y - 6} 0 1 0.2 0.2 {{}}")
        elif side == "T":
            out.append(f"L 4 {x} {y} {x} {-h // 2} {{}}")
            out.append(f"T {{@@{net}}} {x + 3} {-h // 2 + 5} 0 0 0.2 0.2 {{}}")
        else:
            out.append(f"L 4 {x} {y} {x} {h // 2} {{}}")
            out.append(f"T {{@@{net}}} {x + 3} {h // 2 - 20} 0 0 0.2 0.2 {{}}")
    out.append("T {@symname} -40 -6 0 0 0.25 0.25 {}")
    out.append(f"T {{@name}} 85 {-h // 2 - 20} 0 0 0.2 0.2 {{}}")
    (XSCHEM / f"{cell}.sym").write_text("\n".join(out) + "\n")
