"""DAC unit schematic"""

from schematic import Sheet, ports

pins = ports("in", "SEL PH1 PH1B PH2 PH2B INP INN VREFP VREFN") + ports("inout", "BOTP BOTN VDD VSS")
sheet = Sheet(__file__, "DAC unit bottom-plate switches", pins, -400, -760)

# draw the sampling switches
sheet.text("sample: transmission gates to the input", 560, -700)
sheet.text("Long NMOS for its low threshold at ss_cold, short PMOS;", 560, -670, 0.25)
sheet.text("about 5 kOhm worst case at mid-rail, ss_cold 1.08 V", 560, -645, 0.25)
sampling_sizes = (("4u", "0.5u"), ("4u", "0.2u"))
sheet.transmission_gate(("MN1", "MP1"), 640, -560, "INP", "BOTP", ("PH1", "PH1B"), sampling_sizes)
sheet.transmission_gate(("MN2", "MP2"), 640, -400, "INN", "BOTN", ("PH1", "PH1B"), sampling_sizes)

# gate the select
sheet.text("gate the select with PH2", 0, -300)
sheet.cell("nand2_1", "xgpp", 100, -200, {"A": "SEL", "B": "PH2", "Y": "gpp"}, "low: BOTP to VREFP")
sheet.cell("inv_1", "xgnn", 300, -200, {"A": "gpp", "Y": "gnn"}, "high: BOTN to VREFN")
sheet.cell("nor2_1", "xgnp", 100, 0, {"A": "SEL", "B": "PH2B", "Y": "gnp"}, "high: BOTP to VREFN")
sheet.cell("inv_1", "xgpn", 300, 0, {"A": "gnp", "Y": "gpn"}, "low: BOTN to VREFP")

# draw the reference switches
sheet.text("integrate: single devices to the references", 560, -260)
sheet.text("about 0.15 ns with 62.5 fF at ss_cold 1.08 V", 560, -230, 0.25)
sheet.mos("pmos", "MP3", 640, -120, "BOTP gpp VREFP VDD", "2u", "0.13u")
sheet.mos("nmos", "MN3", 840, -120, "BOTP gnp VREFN VSS", "1.5u", "0.13u")
sheet.mos("pmos", "MP4", 640, 80, "BOTN gpn VREFP VDD", "2u", "0.13u")
sheet.mos("nmos", "MN4", 840, 80, "BOTN gnn VREFN VSS", "1.5u", "0.13u")

# add the wire loads
sheet.text("estimated wire loads", 0, 300)
sheet.wire_loads([("gpp", "1f"), ("gnn", "1f"), ("gnp", "1f"), ("gpn", "1f"), ("BOTP", "2f"), ("BOTN", "2f")],
                 40, 420)

sheet.save("dac_unit")
