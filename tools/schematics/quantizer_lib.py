"""Write xschem schematics and symbols from a device list (scratch helper)."""
PR = 'sg13g2_pr/'
PINS = {
    'nmos': {'G': (-20, 0), 'D': (20, -30), 'S': (20, 30), 'B': (20, 0)},
    'pmos': {'G': (-20, 0), 'S': (20, -30), 'D': (20, 30), 'B': (20, 0)},
    'cap': {'c0': (0, -30), 'c1': (0, 30)},
    'res': {'P': (0, -30), 'M': (0, 30)},
    'inv': {'A': (-40, 0), 'Y': (40, 0)},
    'nand2': {'A': (-60, -20), 'B': (-60, 20), 'Y': (60, 0)},
    'nor2': {'A': (-60, -20), 'B': (-60, 20), 'Y': (60, 0)},
}
SYMS = {'nmos': PR + 'sg13_lv_nmos.sym', 'pmos': PR + 'sg13_lv_pmos.sym',
        'cap': PR + 'cap_cmim.sym', 'cpar': PR + 'cap_cpara.sym', 'res': PR + 'rppd.sym',
        'inv': 'sg13g2_stdcells/sg13g2_inv_1.sym', 'nand2': 'sg13g2_stdcells/sg13g2_nand2_1.sym', 'nor2': 'sg13g2_stdcells/sg13g2_nor2_1.sym'}


class Sch:
    def __init__(self):
        self.lines = []
        self.n = 0
        self.ports = []

    def _lab(self, x, y, net, left):
        key = (round(x, 3), round(y, 3))
        if not hasattr(self, 'pts'):
            self.pts = {}
        if key in self.pts and self.pts[key] != net:
            raise SystemExit('label clash at %s: %s vs %s' % (key, self.pts[key], net))
        self.pts[key] = net
        self.n += 1
        self.lines.append('C {lab_pin.sym} %g %g 0 %d {name=l%d sig_type=std_logic lab=%s}'
                          % (x, y, 1 if left else 0, self.n, net))

    def dev(self, kind, name, x, y, conn, **attr):
        pins = PINS['cap' if kind == 'cpar' else kind]
        if kind in ('nmos', 'pmos'):
            a = dict(name=name, l=attr.get('l', '0.13u'), w=attr.get('w', '1u'), ng=attr.get('ng', 1),
                     m=1, model='sg13_lv_' + kind, spiceprefix='X')
        elif kind == 'cap':
            a = dict(name=name, model='cap_cmim', w=attr['w'], l=attr['l'], m=1, spiceprefix='X')
        elif kind == 'cpar':
            a = dict(name=name, model='cparasitic', C=attr['C'], spiceprefix='X')
        elif kind == 'res':
            a = dict(name=name, w=attr['w'], l=attr['l'], model='rppd', body=attr.get('body', 'VSS'),
                     spiceprefix='X', b=0, m=1)
        else:
            a = dict(name=name, VDD='VDD', VSS='VSS', prefix='sg13g2_')
        body = '\n'.join('%s=%s' % kv for kv in a.items())
        self.lines.append('C {%s} %g %g 0 0 {%s\n}' % (SYMS[kind], x, y, body))
        for p, net in conn.items():
            dx, dy = pins[p]
            self._lab(x + dx, y + dy, net, dx < 0 or (dx == 0 and p in ('c1', 'M') and False))

    def text(self, x, y, s, size=0.25):
        self.lines.append('T {%s} %g %g 0 0 %g %g {}' % (s, x, y, size, size))

    def port(self, kind, net, x, y):
        self.n += 1
        self.ports.append((kind, net))
        self.lines.append('C {%s.sym} %g %g 0 0 {name=p%d lab=%s}' % (kind, x, y, self.n, net))

    def write(self, path):
        with open(path, 'w') as f:
            f.write('v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n')
            f.write('\n'.join(self.lines) + '\n')

    def write_sym(self, path, title):
        ins = [(k, n) for k, n in self.ports if k == 'ipin']
        outs = [(k, n) for k, n in self.ports if k != 'ipin']
        h = max(len(ins), len(outs)) * 20 + 20
        L = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}',
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             'V {}', 'S {}', 'E {}',
             'L 4 -100 -20 100 -20 {}', 'L 4 -100 %d 100 %d {}' % (h - 20, h - 20),
             'L 4 -100 -20 -100 %d {}' % (h - 20), 'L 4 100 -20 100 %d {}' % (h - 20),
             'T {@symname} -60 %d 0 0 0.3 0.3 {}' % (h - 10), 'T {@name} -60 -40 0 0 0.3 0.3 {}']
        # pins in port order, placed left (inputs) or right (others)
        li = ri = 0
        for kind, net in self.ports:
            d = {'ipin': 'in', 'opin': 'out', 'iopin': 'inout'}[kind]
            if kind == 'ipin':
                y = li * 20; li += 1
                L.append('L 7 -120 %d -100 %d {}' % (y, y))
                L.append('B 5 -122.5 %g -117.5 %g {name=%s dir=%s}' % (y - 2.5, y + 2.5, net, d))
                L.append('T {%s} -95 %d 0 0 0.2 0.2 {}' % (net, y - 6))
            else:
                y = ri * 20; ri += 1
                L.append('L 7 100 %d 120 %d {}' % (y, y))
                L.append('B 5 117.5 %g 122.5 %g {name=%s dir=%s}' % (y - 2.5, y + 2.5, net, d))
                L.append('T {%s} 95 %d 0 1 0.2 0.2 {}' % (net, y - 6))
        with open(path, 'w') as f:
            f.write('\n'.join(L) + '\n')
