from pathlib import Path

from clock_lib import Sch, write_symbol, pin_layout

CELLS = Path(__file__).resolve().parents[2] / "cells"

s = Sch()
s.text("DAC unit bottom-plate switches", -200, -760, 0.5)
ins = [(n, "in") for n in "SEL PH1 PH1B PH2 PH2B INP INN VREFP VREFN".split()]
outs = [("BOTP", "inout"), ("BOTN", "inout")]
for i, (n, _) in enumerate(ins):
    s.pin("ipin", n, -180, -680 + 40 * i)
for i, (n, _) in enumerate(outs):
    s.pin("iopin", n, 1200, -680 + 40 * i)
s.pin("iopin", "VDD", -180, -760)
s.pin("iopin", "VSS", -180, 800)

# sampling switches
s.text("sample: transmission gates to the input", 560, -700)
s.text("Long NMOS for its low threshold at ss_cold, short PMOS;", 560, -670, 0.25)
s.text("about 5 kOhm worst case at mid-rail, ss_cold 1.08 V", 560, -645, 0.25)
s.mos("nmos", "MN1", 640, -560, {"D": "INP", "G": "PH1", "S": "BOTP", "B": "VSS"}, "4u", "0.5u", 1)
s.mos("pmos", "MP1", 840, -560, {"S": "INP", "G": "PH1B", "D": "BOTP", "B": "VDD"}, "4u", "0.2u", 1)
s.mos("nmos", "MN2", 640, -400, {"D": "INN", "G": "PH1", "S": "BOTN", "B": "VSS"}, "4u", "0.5u", 1)
s.mos("pmos", "MP2", 840, -400, {"S": "INN", "G": "PH1B", "D": "BOTN", "B": "VDD"}, "4u", "0.2u", 1)

# reference gating
s.text("gate the select with PH2", 0, -300)
s.cell("nand2", 1, "xgpp", 100, -200, {"A": "SEL", "B": "PH2", "Y": "gpp"}, "low: BOTP to VREFP")
s.cell("inv", 1, "xgnn", 300, -200, {"A": "gpp", "Y": "gnn"}, "high: BOTN to VREFN")
s.cell("nor2", 1, "xgnp", 100, 0, {"A": "SEL", "B": "PH2B", "Y": "gnp"}, "high: BOTP to VREFN")
s.cell("inv", 1, "xgpn", 300, 0, {"A": "gnp", "Y": "gpn"}, "low: BOTN to VREFP")

# reference switches
s.text("integrate: single devices to the references", 560, -260)
s.text("about 0.15 ns with 62.5 fF at ss_cold 1.08 V", 560, -230, 0.25)
s.mos("pmos", "MP3", 640, -120, {"S": "VREFP", "G": "gpp", "D": "BOTP", "B": "VDD"}, "2u", "0.13u", 1)
s.mos("nmos", "MN3", 840, -120, {"D": "BOTP", "G": "gnp", "S": "VREFN", "B": "VSS"}, "1.5u", "0.13u", 1)
s.mos("pmos", "MP4", 640, 80, {"S": "VREFP", "G": "gpn", "D": "BOTN", "B": "VDD"}, "2u", "0.13u", 1)
s.mos("nmos", "MN4", 840, 80, {"D": "BOTN", "G": "gnn", "S": "VREFN", "B": "VSS"}, "1.5u", "0.13u", 1)

# wire loads
s.text("estimated wire loads", 0, 300)
for i, (net, c) in enumerate([("gpp", "1f"), ("gnn", "1f"), ("gnp", "1f"), ("gpn", "1f"), ("BOTP", "2f"), ("BOTN", "2f")]):
    s.cpar(f"CW{i}", 40 + 100 * i, 420, net, c)

s.write(CELLS / "dac_unit.sch")
pins, h = pin_layout(ins, outs)
pins.append(("VDD", "inout", 0, -h - 20))
pins.append(("VSS", "inout", 0, h + 20))
write_symbol(CELLS / "dac_unit.sym", pins, "dac_unit", h)
