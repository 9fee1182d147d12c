"""Clock generator schematic"""

from schematic import Sheet, ports

R_LEAD, R_GAP12, R_GAP21, SENSE = "13.28u", "61u", "34u", "nand2"


def ohms(l):
    r = 70e-6 / 0.5e-6 + 260 * float(l.rstrip("u")) / 0.506
    return f"{r / 1e3:.1f} kOhm"


def scientific(length):
    return length.replace("u", "e-6")


pins = ports("in", "CLK") + ports("out", "PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB LATCH") + ports("inout", "VDD VSS")
sheet = Sheet(__file__, "Non-overlapping phase generator", pins, -400, -1000)

# buffer the input
sheet.text("input buffer", -140, -640)
sheet.cell("inv_1", "xckb", -60, -560, {"A": "CLK", "Y": "ckb"}, "unit load on the clock pin")
sheet.cell("inv_2", "xck", -60, -440, {"A": "ckb", "Y": "ck"}, "drives the core and LATCH")

# draw the NOR core
sheet.text("cross-coupled NOR core", 120, -640)
sheet.cell("nor2_1", "xe1", 220, -500, {"A": "ckb", "B": "fb2", "Y": "e1"})
sheet.cell("nor2_1", "xe2", 220, 500, {"A": "ck", "B": "fb1", "Y": "e2"})


def phase(k, y0):
    e, en, erc, ed = f"e{k}", f"e{k}n", f"e{k}rc", f"e{k}d"

    # delay the late edge through the RC
    sheet.text(f"phase {k}: late edge through RC", 420, y0 - 200)
    sheet.cell("inv_4", f"xe{k}n", 480, y0 - 120, {"A": e, "Y": en}, "stiff driver, so the RC sets the delay")
    sheet.rppd(f"R{k}", 640, y0 - 80, en, erc, "0.5e-6", scientific(R_LEAD), f"lead delay, about {ohms(R_LEAD)}")
    sheet.mim(f"C{k}", 740, y0 - 40, erc, "VSS", "6.4e-6", "one 62.5 fF unit")
    sheet.cell(f"{SENSE}_1", f"xe{k}d", 880, y0 - 120, {"A": erc, "B": erc, "Y": ed},
               "NAND2 as inverter, higher trip point")
    sheet.cell("nor2_1", f"xl{k}n", 1060, y0 - 100, {"A": e, "B": ed, "Y": f"l{k}n"},
               "falls with e, rises one lead delay later")
    sheet.cell("inv_2", f"xl{k}", 1260, y0 - 100, {"A": f"l{k}n", "Y": f"l{k}"})
    sheet.cell("inv_4", f"xl{k}b", 1440, y0 - 140, {"A": f"l{k}", "Y": f"l{k}b"})
    sheet.cell("inv_8", f"xph{k}", 1640, y0 - 140, {"A": f"l{k}b", "Y": f"PH{k}"}, "250 fF load")
    sheet.cell("inv_8", f"xph{k}b", 1640, y0 - 40, {"A": f"l{k}", "Y": f"PH{k}B"}, "250 fF load")

    # copy the phase early
    sheet.text(f"phase {k}: early copy, same gates as the late path", 420, y0 + 60)
    sheet.cell("nor2_1", f"xm{k}n", 1060, y0 + 140, {"A": e, "B": e, "Y": f"m{k}n"}, "matches the late NOR")
    sheet.cell("inv_2", f"xm{k}", 1260, y0 + 140, {"A": f"m{k}n", "Y": f"m{k}"})
    sheet.cell("inv_2", f"xm{k}b", 1440, y0 + 100, {"A": f"m{k}", "Y": f"m{k}b"})
    sheet.cell("inv_4", f"xph{k}e", 1640, y0 + 100, {"A": f"m{k}b", "Y": f"PH{k}E"}, "100 fF load")
    sheet.cell("inv_4", f"xph{k}eb", 1640, y0 + 200, {"A": f"m{k}", "Y": f"PH{k}EB"}, "100 fF load")


phase(1, -520)
phase(2, 480)

# delay the feedback
sheet.text("gap 1 to 2: PH1 back to the phase 2 NOR", 1840, -40)
sheet.cell("inv_2", "xg1a", 1900, 40, {"A": "PH1", "Y": "g1a"})
sheet.rppd("R3", 2040, 80, "g1a", "g1rc", "0.5e-6", scientific(R_GAP12), f"decision gap, about {ohms(R_GAP12)}")
sheet.mim("C3", 2140, 120, "g1rc", "VSS", "9e-6", "about 125 fF")
sheet.cell("inv_1", "xfb1", 2260, 40, {"A": "g1rc", "Y": "fb1"})
sheet.text("gap 2 to 1: PH2 back to the phase 1 NOR", 1840, 200)
sheet.cell("inv_2", "xg2a", 1900, 280, {"A": "PH2", "Y": "g2a"})
sheet.rppd("R4", 2040, 320, "g2a", "g2rc", "0.5e-6", scientific(R_GAP21), f"non-overlap gap, about {ohms(R_GAP21)}")
sheet.mim("C4", 2140, 360, "g2rc", "VSS", "9e-6", "about 125 fF")
sheet.cell("inv_1", "xfb2", 2260, 280, {"A": "g2rc", "Y": "fb2"})

# derive the latch clock
sheet.text("comparator clock: high only after PH1 has fallen", 1840, -360)
sheet.cell("nor3_1", "xln", 1960, -280, {"A": "PH1", "B": "ck", "C": "fb2", "Y": "ln"},
           "rises as PH1 falls; fb2 ends it a gap into PH2, while PH2E still holds the summer")
sheet.cell("buf_4", "xlatch", 2160, -280, {"A": "ln", "X": "LATCH"}, "four comparators, 60 fF")

# add the wire loads
sheet.text("estimated wire loads", -140, 760)
sheet.text("fb1 and fb2 cross the cell", -140, 790)
sheet.wire_loads([("ckb", "3f"), ("ck", "5f"), ("e1", "3f"), ("e2", "3f"), ("e1rc", "2f"), ("e2rc", "2f"),
                  ("l1n", "2f"), ("l2n", "2f"), ("l1", "3f"), ("l2", "3f"), ("l1b", "2f"), ("l2b", "2f"),
                  ("m1n", "2f"), ("m2n", "2f"), ("m1", "2f"), ("m2", "2f"), ("m1b", "2f"), ("m2b", "2f"),
                  ("fb1", "8f"), ("fb2", "8f"), ("g1rc", "2f"), ("g2rc", "2f"), ("ln", "2f")], -100, 860)

sheet.save("clkgen")
