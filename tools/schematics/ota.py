"""OTA and bias schematics"""

from schematic import Sheet, ports

SIZES = dict(
    tail=('256u', '1u', 32),
    inp=('80u', '0.5u', 10),
    sink=('72u', '2u', 12),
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

OTA_PORTS = (ports("in", "INP INN") + ports("out", "OUTP OUTN")
             + ports("in", "VCM PH1 PH1B PH2 PH2B RST VBP VBPC VBN VBNC") + ports("inout", "VDD VSS"))
BIAS_PORTS = ports("in", "IBIAS SPEED") + ports("out", "VBP VBPC VBN VBNC") + ports("inout", "VDD VSS")


def switch(sheet, name, x, y, a, b, clock, clock_bar, note=None):
    sheet.transmission_gate((name + "N", name + "P"), x, y, a, b, (clock, clock_bar),
                            (SIZES["tgn"], SIZES["tgp"]), note, crossed=True)


def ota():
    sheet = Sheet(__file__, "Folded-cascode OTA", OTA_PORTS, -500, -900)

    # draw the tail and input pair
    sheet.text("Tail and input pair", -60, -760)
    sheet.mos("pmos", "MT", 0, -680, "TAIL VBP VDD VDD", *SIZES["tail"],
              note="16 units of the bias diode, so the tail follows SPEED")
    sheet.mos("pmos", "M1", -100, -500, "FP INP TAIL TAIL", *SIZES["inp"],
              note="wide for gm/Id near 14; bulk on TAIL keeps Vth low at VCMI 0.3 V")
    sheet.mos("pmos", "M2", 200, -500, "FN INN TAIL TAIL", *SIZES["inp"])

    # draw the top sources and cascodes
    sheet.text("Top sources and cascodes", 560, -760)
    sheet.mos("pmos", "MPT1", 600, -680, "PP VBP VDD VDD", *SIZES["ptop"],
              note="4 bias units, long for output resistance")
    sheet.mos("pmos", "MPT2", 900, -680, "PN VBP VDD VDD", *SIZES["ptop"])
    sheet.mos("pmos", "MPC1", 600, -500, "OUTP VBPC PP VDD", *SIZES["pcas"])
    sheet.mos("pmos", "MPC2", 900, -500, "OUTN VBPC PN VDD", *SIZES["pcas"])

    # draw the folding cascodes
    sheet.text("Folding sinks and cascodes", 560, -320)
    sheet.mos("nmos", "MC1", 600, -250, "OUTP GP FP VSS", *SIZES["ncas"], note="gate driven by the booster")
    sheet.mos("nmos", "MC2", 900, -250, "OUTN GN FN VSS", *SIZES["ncas"])

    # draw the cascode boosters
    sheet.text("Cascode boosters", 260, -320)
    sheet.mos("nmos", "MB1", 300, -80, "GP FP VSS VSS", *SIZES["boost"], note="sets the folding node near one Vgs")
    sheet.mos("nmos", "MB2", 420, -80, "GN FN VSS VSS", *SIZES["boost"])
    sheet.mos("nmos", "MK1", 300, 80, "VDD VBNC GP VSS", "0.5u", "0.5u",
              note="clamp, keeps the cascode on while slewing")
    sheet.mos("nmos", "MK2", 420, 80, "VDD VBNC GN VSS", "0.5u", "0.5u")
    sheet.mos("pmos", "MBL1", 300, -250, "GP VBP VDD VDD", *SIZES["boostload"], note="a quarter bias unit")
    sheet.mos("pmos", "MBL2", 420, -250, "GN VBP VDD VDD", *SIZES["boostload"])

    # draw the folding sinks
    sheet.mos("nmos", "MS1", 600, -80, "FP CMC VSS VSS", *SIZES["sink"],
              note="12 bias units, long L, all on the common-mode loop so its offset stays small")
    sheet.mos("nmos", "MS2", 900, -80, "FN CMC VSS VSS", *SIZES["sink"])

    # add the wire loads
    sheet.text("Wire loads", 160, -320)
    sheet.wire_loads([("TAIL", "5f"), ("FP", "5f"), ("FN", "5f"), ("PP", "3f"), ("PN", "3f"), ("OUTP", "5f"),
                      ("OUTN", "5f"), ("CMC", "5f"), ("INP", "3f"), ("INN", "3f"), ("GP", "2f"), ("GN", "2f")],
                     -100, 250, first=1, columns=6)

    # draw the common-mode feedback capacitors
    sheet.text("Switched-capacitor common-mode feedback", 1200, -760)
    sheet.mim("CC1", 1250, -650, "OUTP", "CMC", SIZES["cc"], "output sense, one MIM unit")
    sheet.mim("CC2", 1450, -650, "OUTN", "CMC", SIZES["cc"])
    sheet.mim("CS1", 1250, -450, "TP1", "BP1", SIZES["cs"], "refreshed to VCM - VBN in PH2, equal to CC")
    sheet.mim("CS2", 1450, -450, "TP2", "BP2", SIZES["cs"])

    # draw the common-mode feedback switches
    switch(sheet, "SA1", 1700, -680, "OUTP", "TP1", "PH1", "PH1B", "mid-rail nodes, so transmission gates")
    switch(sheet, "SA2", 2050, -680, "OUTN", "TP2", "PH1", "PH1B")
    switch(sheet, "SB1", 1700, -530, "CMC", "BP1", "PH1", "PH1B")
    switch(sheet, "SB2", 2050, -530, "CMC", "BP2", "PH1", "PH1B")
    switch(sheet, "SC1", 1700, -380, "VCM", "TP1", "PH2", "PH2B")
    switch(sheet, "SC2", 2050, -380, "VCM", "TP2", "PH2", "PH2B")
    switch(sheet, "SD1", 1700, -230, "VBN", "BP1", "PH2", "PH2B")
    switch(sheet, "SD2", 2050, -230, "VBN", "BP2", "PH2", "PH2B")
    sheet.mos("nmos", "MR", 1700, -80, "CMC RST VBN VSS", "1u", "0.13u",
              note="reset presets CMC to VBN, so CC starts at VCM - VBN")

    sheet.save("ota")


def bias():
    sheet = Sheet(__file__, "OTA bias", BIAS_PORTS, -500, -900)

    # draw the speed select
    sheet.text("Speed select", -60, -760)
    sheet.mos("pmos", "MIP", 0, -680, "SPEEDB SPEED VDD VDD", "1u", "0.13u")
    sheet.mos("nmos", "MIN", 0, -560, "SPEEDB SPEED VSS VSS", "0.5u", "0.13u")

    # draw the NMOS reference
    sheet.text("NMOS reference and cascode bias", 300, -420)
    sheet.rppd("RA", 350, -330, "IBIAS", "VBNC", *SIZES["ra"], "isolates the pin from VBNC")
    sheet.rppd("RN", 350, -200, "VBNC", "VBN", *SIZES["rn"], "10 uA sets VBNC 0.3 V above VBN for the cascode clamps")
    sheet.mos("nmos", "MNB1", 600, -100, "VBN VBN SN1 VSS", *SIZES["bn_unit"], note="one sink unit, 10 uA fast")
    sheet.mos("nmos", "MNB2", 900, -100, "VBN VBN SN2 VSS", *SIZES["bn_leg"], note="three units more when slow")
    sheet.mos("nmos", "MSN1", 600, 50, "SN1 VDD VSS VSS", "2u", "0.13u", note="always on, matches MSN2")
    sheet.mos("nmos", "MSN2", 900, 50, "SN2 SPEEDB VSS VSS", "6u", "0.13u")

    # draw the PMOS reference
    sheet.text("PMOS reference and cascode bias", 1200, -760)
    sheet.mos("pmos", "MSP1", 1250, -680, "SP1 VSS VDD VDD", "4u", "0.13u", note="always on, matches MSP2")
    sheet.mos("pmos", "MSP2", 1550, -680, "SP2 SPEED VDD VDD", "12u", "0.13u")
    sheet.mos("pmos", "MPB1", 1250, -530, "VBP VBP SP1 VDD", *SIZES["bp_unit"], note="one top-source unit, 10 uA fast")
    sheet.mos("pmos", "MPB2", 1550, -530, "VBP VBP SP2 VDD", *SIZES["bp_leg"])
    sheet.rppd("RP", 1270, -380, "VBP", "VBPC", *SIZES["rp"], "10 uA sets VBPC below VBP by the top-source headroom")
    sheet.mos("nmos", "MNM1", 1250, -230, "VBPC VBN SN3 VSS", *SIZES["bn_unit"],
              note="mirror legs switch with the diode, so this branch stays at 10 uA")
    sheet.mos("nmos", "MNM2", 1550, -230, "VBPC VBN SN4 VSS", *SIZES["bn_leg"])
    sheet.mos("nmos", "MSN3", 1250, -80, "SN3 VDD VSS VSS", "2u", "0.13u")
    sheet.mos("nmos", "MSN4", 1550, -80, "SN4 SPEEDB VSS VSS", "6u", "0.13u")

    # decouple the bias lines
    sheet.text("Decoupling", 1900, -760)
    for i, (net, rail) in enumerate([("VBN", "VSS"), ("VBNC", "VSS"), ("VBP", "VDD"), ("VBPC", "VDD")]):
        sheet.mim(f"CD{i + 1}", 1950 + 160 * i, -650, net, rail, SIZES["decap"])
    sheet.wire_loads([("VBN", "10f"), ("VBNC", "10f"), ("VBP", "10f"), ("VBPC", "10f"), ("SPEEDB", "2f")],
                     1950, -450, first=1)

    sheet.save("bias")


ota()
bias()
