from pathlib import Path

from clock_lib import Sch, write_symbol, pin_layout

CELLS = Path(__file__).resolve().parents[2] / "cells"

R_LEAD, R_GAP12, R_GAP21, SENSE = "13.28u", "61u", "34u", "nand2"
def ohms(l):
    r = 70e-6 / 0.5e-6 + 260 * float(l.rstrip("u")) / 0.506
    return f"{r / 1e3:.1f} kOhm"

s = Sch()
s.text("Non-overlapping phase generator", -200, -1060, 0.5)

# pins
ports_in = [("CLK", "in")]
ports_out = [(n, "out") for n in "PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB LATCH".split()]
y = -980
s.pin("ipin", "CLK", -180, y)
for i, (n, _) in enumerate(ports_out):
    s.pin("opin", n, 2180, -980 + 40 * i)
s.pin("iopin", "VDD", -180, -1020)
s.pin("iopin", "VSS", -180, 1000)

# input buffer
s.text("input buffer", -140, -640)
s.cell("inv", 1, "xckb", -60, -560, {"A": "CLK", "Y": "ckb"}, "unit load on the clock pin")
s.cell("inv", 2, "xck", -60, -440, {"A": "ckb", "Y": "ck"}, "drives the core and LATCH")

# core
s.text("cross-coupled NOR core", 120, -640)
s.cell("nor2", 1, "xe1", 220, -500, {"A": "ckb", "B": "fb2", "Y": "e1"})
s.cell("nor2", 1, "xe2", 220, 500, {"A": "ck", "B": "fb1", "Y": "e2"})

def phase(k, y0):
    e, en, erc, ed = f"e{k}", f"e{k}n", f"e{k}rc", f"e{k}d"
    s.text(f"phase {k}: late edge through RC", 420, y0 - 200)
    s.cell("inv", 4, f"xe{k}n", 480, y0 - 120, {"A": e, "Y": en}, "stiff driver, so the RC sets the delay")
    s.rppd(f"R{k}", 640, y0 - 80, en, erc, "0.5e-6", R_LEAD.replace("u", "e-6"), f"lead delay, about {ohms(R_LEAD)}")
    s.cmim(f"C{k}", 740, y0 - 40, erc, "VSS", "6.4e-6", "6.4e-6", "one 62.5 fF unit")
    s.cell(SENSE, 1, f"xe{k}d", 880, y0 - 120, {"A": erc, "B": erc, "Y": ed}, "NAND2 as inverter, higher trip point")
    s.cell("nor2", 1, f"xl{k}n", 1060, y0 - 100, {"A": e, "B": ed, "Y": f"l{k}n"}, "falls with e, rises after the lead")
    s.cell("inv", 2, f"xl{k}", 1260, y0 - 100, {"A": f"l{k}n", "Y": f"l{k}"})
    s.cell("inv", 4, f"xl{k}b", 1440, y0 - 140, {"A": f"l{k}", "Y": f"l{k}b"})
    s.cell("inv", 8, f"xph{k}", 1640, y0 - 140, {"A": f"l{k}b", "Y": f"PH{k}"}, "250 fF load")
    s.cell("inv", 8, f"xph{k}b", 1640, y0 - 40, {"A": f"l{k}", "Y": f"PH{k}B"}, "250 fF load")
    s.text(f"phase {k}: early copy, same gates as the late path", 420, y0 + 60)
    s.cell("nor2", 1, f"xm{k}n", 1060, y0 + 140, {"A": e, "B": e, "Y": f"m{k}n"}, "matches the late NOR")
    s.cell("inv", 2, f"xm{k}", 1260, y0 + 140, {"A": f"m{k}n", "Y": f"m{k}"})
    s.cell("inv", 2, f"xm{k}b", 1440, y0 + 100, {"A": f"m{k}", "Y": f"m{k}b"})
    s.cell("inv", 4, f"xph{k}e", 1640, y0 + 100, {"A": f"m{k}b", "Y": f"PH{k}E"}, "100 fF load")
    s.cell("inv", 4, f"xph{k}eb", 1640, y0 + 200, {"A": f"m{k}", "Y": f"PH{k}EB"}, "100 fF load")

phase(1, -520)
phase(2, 480)

# feedback delays
s.text("gap 1 to 2: PH1 back to the phase 2 NOR", 1840, -40)
s.cell("inv", 2, "xg1a", 1900, 40, {"A": "PH1", "Y": "g1a"})
s.rppd("R3", 2040, 80, "g1a", "g1rc", "0.5e-6", R_GAP12.replace("u", "e-6"), f"decision gap, about {ohms(R_GAP12)}")
s.cmim("C3", 2140, 120, "g1rc", "VSS", "9e-6", "9e-6", "about 125 fF")
s.cell("inv", 1, "xfb1", 2260, 40, {"A": "g1rc", "Y": "fb1"})
s.text("gap 2 to 1: PH2 back to the phase 1 NOR", 1840, 200)
s.cell("inv", 2, "xg2a", 1900, 280, {"A": "PH2", "Y": "g2a"})
s.rppd("R4", 2040, 320, "g2a", "g2rc", "0.5e-6", R_GAP21.replace("u", "e-6"), f"non-overlap gap, about {ohms(R_GAP21)}")
s.cmim("C4", 2140, 360, "g2rc", "VSS", "9e-6", "9e-6", "about 125 fF")
s.cell("inv", 1, "xfb2", 2260, 280, {"A": "g2rc", "Y": "fb2"})

# latch clock
s.text("comparator clock: high only after PH1 has fallen", 1840, -360)
s.cell("nor3", 1, "xln", 1960, -280, {"A": "PH1", "B": "ck", "C": "fb2", "Y": "ln"},
       "rises as PH1 falls; fb2 ends it a gap into PH2, while PH2E still holds the summer")
s.cell("buf", 4, "xlatch", 2160, -280, {"A": "ln", "X": "LATCH"}, "four comparators, 60 fF")

# wire loads
s.text("estimated wire loads", -140, 760)
loads = [("ckb", "3f"), ("ck", "5f"), ("e1", "3f"), ("e2", "3f"), ("e1rc", "2f"), ("e2rc", "2f"),
         ("l1n", "2f"), ("l2n", "2f"), ("l1", "3f"), ("l2", "3f"), ("l1b", "2f"), ("l2b", "2f"),
         ("m1n", "2f"), ("m2n", "2f"), ("m1", "2f"), ("m2", "2f"), ("m1b", "2f"), ("m2b", "2f"),
         ("fb1", "8f"), ("fb2", "8f"), ("g1rc", "2f"), ("g2rc", "2f"), ("ln", "2f")]
for i, (net, c) in enumerate(loads):
    s.cpar(f"CW{i}", -100 + 100 * i, 860, net, c)
s.text("fb1 and fb2 cross the cell", -140, 940)

s.write(CELLS / "clkgen.sch")
pins, h = pin_layout(ports_in, ports_out)
pins.append(("VDD", "inout", 0, -h - 20))
pins.append(("VSS", "inout", 0, h + 20))
write_symbol(CELLS / "clkgen.sym", pins, "clkgen", h)
