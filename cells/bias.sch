v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA bias} -500 -1040 0 0 0.6 0.6 {}
T {MIP, MIN: SPEEDB drives four switch gates of 6u to 12u; a small inverter is fast enough for a static pin} -500 -980 0 0 0.2 0.2 {}
T {MSN2, MSP2, MSN4: three times the always-on switches, as their legs carry three units} 840 110 0 0 0.2 0.2 {}
T {MPB2, MNM2: three units each, so a quarter of the current flows when SPEED is low} 1490 -470 0 0 0.2 0.2 {}
T {MSN3, MSN4: as MSN1 and MSN2, so the VBPC branch mirrors the diode's legs} 1190 -35 0 0 0.2 0.2 {}
T {CD1 to CD4: about 0.3 pF each, a 14 um square MIM; it holds each bias against the kicks of the OTA switches} 1900 -730 0 0 0.2 0.2 {}
T {CW1 to CW5: wire loads, 10 fF on the four bias lines that run to both OTAs, 2 fF on SPEEDB} 1900 -400 0 0 0.2 0.2 {}
C {ipin.sym} -500 -900 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} -500 -860 0 0 {name=p2 lab=SPEED}
C {opin.sym} -500 -820 0 0 {name=p3 lab=VBP}
C {opin.sym} -500 -780 0 0 {name=p4 lab=VBPC}
C {opin.sym} -500 -740 0 0 {name=p5 lab=VBN}
C {opin.sym} -500 -700 0 0 {name=p6 lab=VBNC}
C {iopin.sym} -500 -660 0 0 {name=p7 lab=VDD}
C {iopin.sym} -500 -620 0 0 {name=p8 lab=VSS}
T {Speed select} -60 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -680 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -650 0 1 {name=l9 sig_type=std_logic lab=SPEEDB}
C {lab_pin.sym} -20 -680 0 0 {name=l10 sig_type=std_logic lab=SPEED}
C {lab_pin.sym} 20 -710 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -680 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -560 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=l13 sig_type=std_logic lab=SPEEDB}
C {lab_pin.sym} -20 -560 0 0 {name=l14 sig_type=std_logic lab=SPEED}
C {lab_pin.sym} 20 -530 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -560 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {NMOS reference and cascode bias} 300 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 350 -330 0 0 {name=RA w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 -360 0 0 {name=l17 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 350 -300 0 0 {name=l18 sig_type=std_logic lab=VBNC}
T {isolates the pin from VBNC} 290 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 350 -200 0 0 {name=RN w=0.5u l=58u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 -230 0 0 {name=l19 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 350 -170 0 0 {name=l20 sig_type=std_logic lab=VBN}
T {10 uA sets VBNC 0.3 V above VBN for the cascode clamps} 290 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MNB1 l=2u w=6.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l21 sig_type=std_logic lab=FB}
C {lab_pin.sym} 580 -100 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 -70 0 1 {name=l23 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 620 -100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {one sink unit, 10 uA fast, 3 % wide} 540 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MNB2 l=2u w=18.6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l25 sig_type=std_logic lab=FB}
C {lab_pin.sym} 880 -100 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 -70 0 1 {name=l27 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 920 -100 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {three units more when slow} 840 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 50 0 0 {name=MSN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 20 0 1 {name=l29 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 580 50 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 80 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 50 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {always on, matches MSN2} 540 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 50 0 0 {name=MSN2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 20 0 1 {name=l33 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 880 50 0 0 {name=l34 sig_type=std_logic lab=SPEEDB}
C {lab_pin.sym} 920 80 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 50 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {PMOS reference and cascode bias} 1200 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -680 0 0 {name=MSP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -650 0 1 {name=l37 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 1230 -680 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 -710 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 -680 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {always on, matches MSP2} 1190 -635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -680 0 0 {name=MSP2 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 -650 0 1 {name=l41 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 1530 -680 0 0 {name=l42 sig_type=std_logic lab=SPEED}
C {lab_pin.sym} 1570 -710 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1570 -680 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -530 0 0 {name=MPB1 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -500 0 1 {name=l45 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1230 -530 0 0 {name=l46 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1270 -560 0 1 {name=l47 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 1270 -530 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {one top-source unit, 10 uA fast} 1190 -485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -530 0 0 {name=MPB2 l=1u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 -500 0 1 {name=l49 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1530 -530 0 0 {name=l50 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1570 -560 0 1 {name=l51 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 1570 -530 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1270 -380 0 0 {name=RP w=0.5u l=46u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1270 -410 0 0 {name=l53 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1270 -350 0 0 {name=l54 sig_type=std_logic lab=VBPC}
T {10 uA sets VBPC below VBP by the top-source headroom} 1210 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -230 0 0 {name=MNM1 l=2u w=6.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -260 0 1 {name=l55 sig_type=std_logic lab=FM}
C {lab_pin.sym} 1230 -230 0 0 {name=l56 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1270 -200 0 1 {name=l57 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 1270 -230 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {mirror legs switch with the diode, so this branch stays at 10 uA} 1190 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -230 0 0 {name=MNM2 l=2u w=18.6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 -260 0 1 {name=l59 sig_type=std_logic lab=FM}
C {lab_pin.sym} 1530 -230 0 0 {name=l60 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1570 -200 0 1 {name=l61 sig_type=std_logic lab=SN4}
C {lab_pin.sym} 1570 -230 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -80 0 0 {name=MSN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -110 0 1 {name=l63 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 1230 -80 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 -50 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 -80 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -80 0 0 {name=MSN4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 -110 0 1 {name=l67 sig_type=std_logic lab=SN4}
C {lab_pin.sym} 1530 -80 0 0 {name=l68 sig_type=std_logic lab=SPEEDB}
C {lab_pin.sym} 1570 -50 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1570 -80 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {Decoupling} 1900 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1950 -650 0 0 {name=CD1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1950 -680 0 0 {name=l71 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1950 -620 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2110 -650 0 0 {name=CD2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 2110 -680 0 0 {name=l73 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 2110 -620 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2270 -650 0 0 {name=CD3 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 2270 -680 0 0 {name=l75 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2270 -620 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2430 -650 0 0 {name=CD4 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 2430 -680 0 0 {name=l77 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2430 -620 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1950 -450 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1950 -480 0 0 {name=l79 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1950 -420 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2030 -450 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2030 -480 0 0 {name=l81 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 2030 -420 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2110 -450 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2110 -480 0 0 {name=l83 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2110 -420 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2190 -450 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2190 -480 0 0 {name=l85 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2190 -420 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2270 -450 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2270 -480 0 0 {name=l87 sig_type=std_logic lab=SPEEDB}
C {lab_pin.sym} 2270 -420 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {Folding-node replica} 300 220 0 0 0.3 0.3 {}
T {The diode and mirror legs have their drains at a copy of the OTA folding node, so VBN is the gate voltage that the} 240 245 0 0 0.2 0.2 {}
T {OTA sinks need. The CMFB refresh and the reset preset of CMC take VBN. A plain diode (VDS = VGS) left VBN up to} 240 265 0 0 0.2 0.2 {}
T {13 mV (fast) below that voltage at ff, 85 C, and OTA1's output common mode then came out of reset 0.15 V high.} 240 285 0 0 0.2 0.2 {}
T {MNB1, MNB2, MNM1 and MNM2 are 3 % wider than a sink unit (6.2u a finger), so VBN sits about 3 mV under the sinks'} 240 470 0 0 0.2 0.2 {}
T {need and OTA1 leaves reset with its common mode a little high. The NMOS cascodes at ss_cold with best-case passives} 240 490 0 0 0.2 0.2 {}
T {need that: with 6.1u the 0.4 V step there took 78 ns.} 240 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 380 0 0 {name=MCR l=1.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 350 0 1 {name=l89 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 380 0 0 {name=l90 sig_type=std_logic lab=GB}
C {lab_pin.sym} 620 410 0 1 {name=l91 sig_type=std_logic lab=FB}
C {lab_pin.sym} 620 380 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {MCR, MCM: one finger of the OTA cascode MC1} 540 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 380 0 0 {name=MCM l=1.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 350 0 1 {name=l93 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 880 380 0 0 {name=l94 sig_type=std_logic lab=GB}
C {lab_pin.sym} 920 410 0 1 {name=l95 sig_type=std_logic lab=FM}
C {lab_pin.sym} 920 380 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 380 0 0 {name=MBR l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 350 0 1 {name=l97 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1230 380 0 0 {name=l98 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1270 410 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 380 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {MBR, MBLR: half the OTA booster MB1 and its load MBL1, so FB sits at the folding node's voltage} 1190 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 250 0 0 {name=MBLR l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 280 0 1 {name=l101 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1230 250 0 0 {name=l102 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1270 220 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 250 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 380 0 0 {name=MKR l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 350 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1530 380 0 0 {name=l106 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1570 410 0 1 {name=l107 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1570 380 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {MKR: clamp as in the OTA; it lifts GB at power-up, while VBP is still at VDD and the cascodes are off} 1490 425 0 0 0.2 0.2 {}
