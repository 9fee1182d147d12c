"""Write xschem schematics and symbols from a placement list."""
SC = "sg13g2_stdcells/sg13g2_{}.sym"
PINS = {
    "inv": {"A": (-40, 0), "Y": (40, 0)},
    "buf": {"A": (-40, 0), "X": (40, 0)},
    "nor2": {"A": (-60, -20), "B": (-60, 20), "Y": (60, 0)},
    "nand2": {"A": (-60, -20), "B": (-60, 20), "Y": (60, 0)},
    "nor3": {"A": (-60, -40), "B": (-60, 0), "C": (-60, 40), "Y": (60, 0)},
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "two": {"P": (0, -30), "M": (0, 30)},
}
HEAD = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

class Sch:
    def __init__(self):
        self.lines = []
        self.n = 0
    def lab(self, x, y, net, right):
        self.n += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.n} sig_type=std_logic lab={net}}}")
    def cell(self, kind, size, name, x, y, nets, note=None):
        base = kind
        pins = PINS["inv" if kind == "inv" else "buf" if kind == "buf" else kind]
        self.lines.append(f"C {{{SC.format(kind + '_' + str(size))}}} {x} {y} 0 0 {{name={name} VDD=VDD VSS=VSS prefix=sg13g2_ }}")
        for p, net in nets.items():
            dx, dy = pins[p]
            self.lab(x + dx, y + dy, net, dx > 0)
        if note:
            self.text(note, x - 40, y + 30)
    def mos(self, kind, name, x, y, nets, w, l, ng=1, note=None):
        self.lines.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 model=sg13_lv_{kind} spiceprefix=X}}")
        for p, net in nets.items():
            dx, dy = PINS[kind][p]
            self.lab(x + dx, y + dy, net, p in ("B", "D", "S"))
        if note:
            self.text(note, x + 50, y - 10)
    def rppd(self, name, x, y, p, m, w, l, note=None):
        self.lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={w} l={l} model=rppd body=VSS spiceprefix=X b=0 m=1}}")
        self.lab(x, y - 30, p, False); self.lab(x, y + 30, m, False)
        if note:
            self.text(note, x + 20, y - 10)
    def cmim(self, name, x, y, p, m, w, l, note=None):
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X}}")
        self.lab(x, y - 30, p, False); self.lab(x, y + 30, m, False)
        if note:
            self.text(note, x + 20, y - 10)
    def cpar(self, name, x, y, net, c):
        self.lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic C={c} spiceprefix=X}}")
        self.lab(x, y - 30, net, False); self.lab(x, y + 30, "VSS", False)
    def pin(self, kind, net, x, y):
        self.n += 1
        flip = 1 if kind == "ipin" else 0
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 {flip if kind!='ipin' else 0} {{name=p{self.n} lab={net}}}")
    def text(self, s, x, y, size=0.3):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")
    def write(self, path):
        open(path, "w").write(HEAD + "\n".join(self.lines) + "\n")

def symbol(path, left, right, bottom_top=None, title=""):
    """left: input pins, right: output pins; supplies on top and bottom."""
    rows = max(len(left), len(right))
    h = 20 * (rows + 1)
    out = [
        "v {xschem version=3.4.7 file_version=1.2}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}", "S {}", "E {}",
        f"L 4 -80 -{h//2 + 10} 80 -{h//2 + 10} {{}}",
        f"L 4 -80 {h//2 + 10} 80 {h//2 + 10} {{}}",
        f"L 4 -80 -{h//2 + 10} -80 {h//2 + 10} {{}}",
        f"L 4 80 -{h//2 + 10} 80 {h//2 + 10} {{}}",
    ]
    order = []
    for i, (name, d) in enumerate(left):
        y = -h // 2 + 20 * (i + 1) - 10
        order.append((name, d, -100, y))
    for i, (name, d) in enumerate(right):
        y = -h // 2 + 20 * (i + 1) - 10
        order.append((name, d, 100, y))
    top = -(h // 2 + 30); bot = h // 2 + 30
    order.append(("VDD", "inout", 0, top))
    order.append(("VSS", "inout", 0, bot))
    return out, order

def write_symbol(path, pins, title, h):
    out = [
        "v {xschem version=3.4.7 file_version=1.2}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}", "S {}", "E {}",
    ]
    w = 80
    out.append(f"B 4 -{w} -{h} {w} {h} {{}}")
    for name, d, x, y in pins:
        out.append(f"B 5 {x-2.5} {y-2.5} {x+2.5} {y+2.5} {{name={name} dir={d}}}")
        if x < 0:
            out.append(f"L 4 {x} {y} -{w} {y} {{}}")
            out.append(f"T {{{name}}} {-w+5} {y-6} 0 0 0.2 0.2 {{}}")
        elif x > 0:
            out.append(f"L 4 {w} {y} {x} {y} {{}}")
            out.append(f"T {{{name}}} {w-5} {y-6} 0 1 0.2 0.2 {{}}")
        else:
            yy = -h if y < 0 else h
            out.append(f"L 4 0 {y} 0 {yy} {{}}")
            out.append(f"T {{{name}}} 5 {y + (4 if y < 0 else -16)} 0 0 0.2 0.2 {{}}")
    out.append(f"T {{{title}}} -{w-5} -{h+18} 0 0 0.25 0.25 {{}}")
    out.append("T {@name} -30 -10 0 0 0.2 0.2 {}")
    open(path, "w").write("\n".join(out) + "\n")

def pin_layout(left, right):
    rows = max(len(left), len(right))
    h = 20 * rows // 2 + 20
    pins = []
    for i, (name, d) in enumerate(left):
        pins.append((name, d, -100, -h + 20 + 20 * i))
    for i, (name, d) in enumerate(right):
        pins.append((name, d, 100, -h + 20 + 20 * i))
    return pins, h
