"""OTA and bias schematics"""

from pathlib import Path

from schematic import Sch, symbol

CELLS = Path(__file__).resolve().parents[2] / "cells"

SIZES = dict(
    tail=('256u', '1u', 32),
    inp=('80u', '0.5u', 10),
    sink=('54u', '2u', 9),
    sink_cm=('18u', '2u', 3),
    ncas=('16u', '1.5u', 4),
    ptop=('64u', '1u', 8),
    pcas=('24u', '0.5u', 4),
    tgn=('0.5u', '0.13u'),
    tgp=('1u', '0.13u'),
    boost=('5u', '1u', 1),
    boostload=('4u', '1u', 1),
    cc='6.4u',
    cs='6.4u',
    bn_unit=('6u', '2u', 1),
    bn_leg=('18u', '2u', 3),
    bp_unit=('16u', '1u', 2),
    bp_leg=('48u', '1u', 6),
    rn=('0.5u', '58u'),
    rp=('0.5u', '46u'),
    ra=('0.5u', '10u'),
    decap='14u',
)

OTA_PINS = [("INP", "in", "L"), ("INN", "in", "L"), ("OUTP", "out", "R"), ("OUTN", "out", "R"),
            ("VCM", "in", "L"), ("PH1", "in", "L"), ("PH1B", "in", "L"), ("PH2", "in", "L"), ("PH2B", "in", "L"),
            ("RST", "in", "L"), ("VBP", "in", "L"), ("VBPC", "in", "L"), ("VBN", "in", "L"), ("VBNC", "in", "L"),
            ("VDD", "inout", "L"), ("VSS", "inout", "L")]
BIAS_PINS = [("IBIAS", "in", "L"), ("SPEED", "in", "L"), ("VBP", "out", "R"), ("VBPC", "out", "R"),
             ("VBN", "out", "R"), ("VBNC", "out", "R"), ("VDD", "inout", "L"), ("VSS", "inout", "L")]

def pins(s, lst):
    for i, (n, d, _) in enumerate(lst):
        kind = {"in": "ipin", "out": "opin", "inout": "iopin"}[d]
        s.pin(kind, n, -500, -900 + 40 * i)

def tg(s, name, x, y, a, b, ph, phb, note=None):
    wn, ln = SIZES["tgn"]
    wp, lp = SIZES["tgp"]
    s.mos("n", name + "N", x, y, wn, ln, 1, a, ph, b, "VSS")
    s.mos("p", name + "P", x + 160, y, wp, lp, 1, a, phb, b, "VDD", note)

def ota():
    s = Sch()
    pins(s, OTA_PINS)
    s.text("Tail and input pair", -60, -760)
    w, l, ng = SIZES["tail"]
    s.mos("p", "MT", 0, -680, w, l, ng, "TAIL", "VBP", "VDD", "VDD",
          "16 units of the bias diode, so the tail follows SPEED")
    w, l, ng = SIZES["inp"]
    s.mos("p", "M1", -100, -500, w, l, ng, "FP", "INP", "TAIL", "TAIL",
          "wide for gm/Id near 14; bulk on TAIL keeps Vth low at VCMI 0.3 V")
    s.mos("p", "M2", 200, -500, w, l, ng, "FN", "INN", "TAIL", "TAIL")
    s.text("Top sources and cascodes", 560, -760)
    w, l, ng = SIZES["ptop"]
    s.mos("p", "MPT1", 600, -680, w, l, ng, "PP", "VBP", "VDD", "VDD", "4 bias units, long for output resistance")
    s.mos("p", "MPT2", 900, -680, w, l, ng, "PN", "VBP", "VDD", "VDD")
    w, l, ng = SIZES["pcas"]
    s.mos("p", "MPC1", 600, -500, w, l, ng, "OUTP", "VBPC", "PP", "VDD")
    s.mos("p", "MPC2", 900, -500, w, l, ng, "OUTN", "VBPC", "PN", "VDD")
    s.text("Folding sinks and cascodes", 560, -320)
    w, l, ng = SIZES["ncas"]
    s.mos("n", "MC1", 600, -250, w, l, ng, "OUTP", "GP", "FP", "VSS", "gate driven by the booster")
    s.mos("n", "MC2", 900, -250, w, l, ng, "OUTN", "GN", "FN", "VSS")
    s.text("Cascode boosters", 260, -320)
    w, l, ng = SIZES["boost"]
    s.mos("n", "MB1", 300, -80, w, l, ng, "GP", "FP", "VSS", "VSS", "sets the folding node near one Vgs")
    s.mos("n", "MB2", 420, -80, w, l, ng, "GN", "FN", "VSS", "VSS")
    s.mos("n", "MK1", 300, 80, "0.5u", "0.5u", 1, "VDD", "VBNC", "GP", "VSS", "clamp, keeps the cascode on while slewing")
    s.mos("n", "MK2", 420, 80, "0.5u", "0.5u", 1, "VDD", "VBNC", "GN", "VSS")
    w, l, ng = SIZES["boostload"]
    s.mos("p", "MBL1", 300, -250, w, l, ng, "GP", "VBP", "VDD", "VDD", "a quarter bias unit")
    s.mos("p", "MBL2", 420, -250, w, l, ng, "GN", "VBP", "VDD", "VDD")
    w, l, ng = SIZES["sink"]
    s.mos("n", "MS1", 600, -80, w, l, ng, "FP", "VBN", "VSS", "VSS", "9 bias units, long L for output resistance")
    s.mos("n", "MS2", 900, -80, w, l, ng, "FN", "VBN", "VSS", "VSS")
    w, l, ng = SIZES["sink_cm"]
    s.mos("n", "MS3", 600, 100, w, l, ng, "FP", "CMC", "VSS", "VSS",
          "3 units on the common-mode loop; a small gate keeps each refresh step large")
    s.mos("n", "MS4", 900, 100, w, l, ng, "FN", "CMC", "VSS", "VSS")
    s.text("Wire loads", 160, -320)
    for i, (n, c) in enumerate([("TAIL", "5f"), ("FP", "5f"), ("FN", "5f"), ("PP", "3f"), ("PN", "3f"),
                                ("OUTP", "5f"), ("OUTN", "5f"), ("CMC", "5f"), ("INP", "3f"), ("INN", "3f"), ("GP", "2f"), ("GN", "2f")]):
        s.cpar(f"CW{i + 1}", -100 + 80 * (i % 6), 250 + 120 * (i // 6), c, n)
    s.text("Switched-capacitor common-mode feedback", 1200, -760)
    s.cap("CC1", 1250, -650, SIZES["cc"], "OUTP", "CMC", "output sense, one MIM unit")
    s.cap("CC2", 1450, -650, SIZES["cc"], "OUTN", "CMC")
    s.cap("CS1", 1250, -450, SIZES["cs"], "TP1", "BP1", "refreshed to VCM - VBN in PH2, equal to CC")
    s.cap("CS2", 1450, -450, SIZES["cs"], "TP2", "BP2")
    tg(s, "SA1", 1700, -680, "OUTP", "TP1", "PH1", "PH1B", "mid-rail nodes, so transmission gates")
    tg(s, "SA2", 2050, -680, "OUTN", "TP2", "PH1", "PH1B")
    tg(s, "SB1", 1700, -530, "CMC", "BP1", "PH1", "PH1B")
    tg(s, "SB2", 2050, -530, "CMC", "BP2", "PH1", "PH1B")
    tg(s, "SC1", 1700, -380, "VCM", "TP1", "PH2", "PH2B")
    tg(s, "SC2", 2050, -380, "VCM", "TP2", "PH2", "PH2B")
    tg(s, "SD1", 1700, -230, "VBN", "BP1", "PH2", "PH2B")
    tg(s, "SD2", 2050, -230, "VBN", "BP2", "PH2", "PH2B")
    s.mos("n", "MR", 1700, -80, "1u", "0.13u", 1, "CMC", "RST", "VBN", "VSS",
          "reset presets CMC to VBN, so CC starts at VCM - VBN")
    s.write(CELLS / "ota.sch", "Folded-cascode OTA")
    symbol(CELLS / "ota.sym", OTA_PINS)

def bias():
    s = Sch()
    pins(s, BIAS_PINS)
    s.text("Speed select", -60, -760)
    s.mos("p", "MIP", 0, -680, "1u", "0.13u", 1, "SPEEDB", "SPEED", "VDD", "VDD")
    s.mos("n", "MIN", 0, -560, "0.5u", "0.13u", 1, "SPEEDB", "SPEED", "VSS", "VSS")
    s.text("NMOS reference and cascode bias", 300, -420)
    s.res("RA", 350, -330, *SIZES["ra"], "IBIAS", "VBNC", "VSS", "isolates the pin from VBNC")
    s.res("RN", 350, -200, *SIZES["rn"], "VBNC", "VBN", "VSS", "10 uA sets VBNC 0.3 V above VBN for the cascode clamps")
    w, l, ng = SIZES["bn_unit"]
    s.mos("n", "MNB1", 600, -100, w, l, ng, "VBN", "VBN", "SN1", "VSS", "one sink unit, 10 uA fast")
    s.mos("n", "MNB2", 900, -100, *SIZES["bn_leg"], "VBN", "VBN", "SN2", "VSS", "three units more when slow")
    s.mos("n", "MSN1", 600, 50, "2u", "0.13u", 1, "SN1", "VDD", "VSS", "VSS", "always on, matches MSN2")
    s.mos("n", "MSN2", 900, 50, "6u", "0.13u", 1, "SN2", "SPEEDB", "VSS", "VSS")
    s.text("PMOS reference and cascode bias", 1200, -760)
    w, l, ng = SIZES["bp_unit"]
    s.mos("p", "MSP1", 1250, -680, "4u", "0.13u", 1, "SP1", "VSS", "VDD", "VDD", "always on, matches MSP2")
    s.mos("p", "MSP2", 1550, -680, "12u", "0.13u", 1, "SP2", "SPEED", "VDD", "VDD")
    s.mos("p", "MPB1", 1250, -530, w, l, ng, "VBP", "VBP", "SP1", "VDD", "one top-source unit, 10 uA fast")
    s.mos("p", "MPB2", 1550, -530, *SIZES["bp_leg"], "VBP", "VBP", "SP2", "VDD")
    s.res("RP", 1270, -380, *SIZES["rp"], "VBP", "VBPC", "VSS", "10 uA sets VBPC below VBP by the top-source headroom")
    s.mos("n", "MNM1", 1250, -230, w := SIZES["bn_unit"][0], SIZES["bn_unit"][1], 1, "VBPC", "VBN", "SN3", "VSS",
          "mirror legs switch with the diode, so this branch stays at 10 uA")
    s.mos("n", "MNM2", 1550, -230, *SIZES["bn_leg"], "VBPC", "VBN", "SN4", "VSS")
    s.mos("n", "MSN3", 1250, -80, "2u", "0.13u", 1, "SN3", "VDD", "VSS", "VSS")
    s.mos("n", "MSN4", 1550, -80, "6u", "0.13u", 1, "SN4", "SPEEDB", "VSS", "VSS")
    s.text("Decoupling", 1900, -760)
    for i, (n, r) in enumerate([("VBN", "VSS"), ("VBNC", "VSS"), ("VBP", "VDD"), ("VBPC", "VDD")]):
        s.cap(f"CD{i + 1}", 1950 + 160 * i, -650, SIZES["decap"], n, r)
    for i, (n, c) in enumerate([("VBN", "10f"), ("VBNC", "10f"), ("VBP", "10f"), ("VBPC", "10f"), ("SPEEDB", "2f")]):
        s.cpar(f"CW{i + 1}", 1950 + 120 * i, -450, c, n)
    s.write(CELLS / "bias.sch", "OTA bias")
    symbol(CELLS / "bias.sym", BIAS_PINS)

ota()
bias()
