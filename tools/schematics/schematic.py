# small helper that writes xschem leaf schematics and symbols with lab_pin connections
PR = "sg13g2_pr/"

class Sch:
    def __init__(self):
        self.items = []
        self.pins = []
        self.k = 0

    def _lab(self, x, y, net, right):
        self.k += 1
        flip = 1 if right else 0
        self.items.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.k} sig_type=std_logic lab={net}}}")

    def text(self, s, x, y, size=0.3):
        self.items.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def pin(self, kind, net, x, y):
        self.k += 1
        self.pins.append((kind, net))
        self.items.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{self.k} lab={net}}}")

    def mos(self, typ, name, x, y, w, l, ng, d, g, s, b, note=None):
        model = f"sg13_lv_{typ}mos"
        self.items.append(
            f"C {{{PR}{model}.sym}} {x} {y} 0 0 {{name={name}\nl={l}\nw={w}\nng={ng}\nm=1\nmodel={model}\nspiceprefix=X\n}}")
        if typ == "n":
            pd, ps = (x + 20, y - 30), (x + 20, y + 30)
        else:
            ps, pd = (x + 20, y - 30), (x + 20, y + 30)
        self._lab(x - 20, y, g, False)
        self._lab(*pd, d, True)
        self._lab(*ps, s, True)
        self._lab(x + 20, y, b, True)
        if note:
            self.text(note, x - 60, y + 45, 0.2)

    def cap(self, name, x, y, side, top, bot, note=None):
        self.items.append(
            f"C {{{PR}cap_cmim.sym}} {x} {y} 0 0 {{name={name}\nmodel=cap_cmim\nw={side}\nl={side}\nm=1\nspiceprefix=X}}")
        self._lab(x, y - 30, top, False)
        self._lab(x, y + 30, bot, False)
        if note:
            self.text(note, x + 20, y + 40, 0.2)

    def cpar(self, name, x, y, c, a, b="VSS"):
        self.items.append(
            f"C {{{PR}cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic C={c} spiceprefix=X}}")
        self._lab(x, y - 30, a, False)
        self._lab(x, y + 30, b, False)

    def res(self, name, x, y, w, l, p, m, body="VSS", note=None):
        self.items.append(
            f"C {{{PR}rppd.sym}} {x} {y} 0 0 {{name={name}\nw={w}\nl={l}\nmodel=rppd\nbody={body}\nspiceprefix=X\nb=0\nm=1}}")
        self._lab(x, y - 30, p, False)
        self._lab(x, y + 30, m, False)
        if note:
            self.text(note, x + 20, y + 40, 0.2)

    def write(self, path, title):
        head = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
        body = "\n".join([f"T {{{title}}} -40 -1000 0 0 0.6 0.6 {{}}"] + self.items)
        open(path, "w").write(head + body + "\n")

def symbol(path, pins):
    """pins: ordered (name, dir, side); boxes are written in this order."""
    left = [p for p in pins if p[2] == "L"]
    right = [p for p in pins if p[2] == "R"]
    n = max(len(left), len(right))
    h = 20 * (n + 1)
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
           "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
           "V {}", "S {}", "E {}",
           f"L 4 -80 -20 80 -20 {{}}", f"L 4 -80 {h - 20} 80 {h - 20} {{}}",
           f"L 4 -80 -20 -80 {h - 20} {{}}", f"L 4 80 -20 80 {h - 20} {{}}",
           f"T {{@symname}} -40 {h - 15} 0 0 0.3 0.3 {{}}",
           f"T {{@name}} -40 -40 0 0 0.3 0.3 {{}}"]
    for p, d, side in pins:
        if side == "L":
            y = 20 * left.index((p, d, side))
            out.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={p} dir={d}}}")
            out.append(f"L 7 -100 {y} -80 {y} {{}}")
            out.append(f"T {{{p}}} -75 {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            y = 20 * right.index((p, d, side))
            out.append(f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={p} dir={d}}}")
            out.append(f"L 7 80 {y} 100 {y} {{}}")
            out.append(f"T {{{p}}} 75 {y - 6} 0 1 0.2 0.2 {{}}")
    open(path, "w").write("\n".join(out) + "\n")
