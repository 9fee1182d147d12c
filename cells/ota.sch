v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode OTA} -500 -1040 0 0 0.6 0.6 {}
T {Both integrators use this cell, sized for OTA1's 2 pF load at 1.5 times the first cut's currents. A leaner OTA2 would need} -500 -985 0 0 0.2 0.2 {}
T {its own bias lines, which the integrator pins do not carry, to save about 0.17 mW fast against a 1.7 mW limit.} -500 -965 0 0 0.2 0.2 {}
C {ipin.sym} -500 -900 0 0 {name=p1 lab=INP}
C {ipin.sym} -500 -860 0 0 {name=p2 lab=INN}
C {opin.sym} -500 -820 0 0 {name=p3 lab=OUTP}
C {opin.sym} -500 -780 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -500 -740 0 0 {name=p5 lab=VCM}
C {ipin.sym} -500 -700 0 0 {name=p6 lab=PH1}
C {ipin.sym} -500 -660 0 0 {name=p7 lab=PH1B}
C {ipin.sym} -500 -620 0 0 {name=p8 lab=PH2}
C {ipin.sym} -500 -580 0 0 {name=p9 lab=PH2B}
C {ipin.sym} -500 -540 0 0 {name=p10 lab=RST}
C {ipin.sym} -500 -500 0 0 {name=p11 lab=VBP}
C {ipin.sym} -500 -460 0 0 {name=p12 lab=VBPC}
C {ipin.sym} -500 -420 0 0 {name=p13 lab=VBN}
C {ipin.sym} -500 -380 0 0 {name=p14 lab=VBNC}
C {iopin.sym} -500 -340 0 0 {name=p15 lab=VDD}
C {iopin.sym} -500 -300 0 0 {name=p16 lab=VSS}
T {Tail and input pair} -60 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -680 0 0 {name=MT l=1u w=384u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -650 0 1 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 -680 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -710 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -680 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {MT: 24 units of the bias diode (240 uA fast), so the tail follows SPEED} -60 -635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -500 0 0 {name=M1 l=0.5u w=120u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -470 0 1 {name=l21 sig_type=std_logic lab=FP}
C {lab_pin.sym} -120 -500 0 0 {name=l22 sig_type=std_logic lab=INP}
C {lab_pin.sym} -80 -530 0 1 {name=l23 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -80 -500 0 1 {name=l24 sig_type=std_logic lab=TAIL}
T {M1, M2: 120 uA each, wide for gm/Id near 14;} -160 -455 0 0 0.2 0.2 {}
T {bulk on TAIL keeps Vth low at VCMI 0.3 V} -160 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=M2 l=0.5u w=120u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -470 0 1 {name=l25 sig_type=std_logic lab=FN}
C {lab_pin.sym} 180 -500 0 0 {name=l26 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 -530 0 1 {name=l27 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 -500 0 1 {name=l28 sig_type=std_logic lab=TAIL}
T {Top sources and cascodes} 560 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -680 0 0 {name=MPT1 l=1u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -650 0 1 {name=l29 sig_type=std_logic lab=PP}
C {lab_pin.sym} 580 -680 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 -710 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -680 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {MPT1, MPT2: 6 bias units (60 uA each), long for output resistance} 540 -635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -680 0 0 {name=MPT2 l=1u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -650 0 1 {name=l33 sig_type=std_logic lab=PN}
C {lab_pin.sym} 880 -680 0 0 {name=l34 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 -710 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -680 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=MPC1 l=0.5u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -470 0 1 {name=l37 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 580 -500 0 0 {name=l38 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 -530 0 1 {name=l39 sig_type=std_logic lab=PP}
C {lab_pin.sym} 620 -500 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {MPC1, MPC2: short and wide (W/L 72 at 60 uA) for a low Vsg,} 540 -455 0 0 0.2 0.2 {}
T {which keeps MPT1 and MPT2 out of triode} 540 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -500 0 0 {name=MPC2 l=0.5u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -470 0 1 {name=l41 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 880 -500 0 0 {name=l42 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 -530 0 1 {name=l43 sig_type=std_logic lab=PN}
C {lab_pin.sym} 920 -500 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {Folding sinks and cascodes} 560 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=MC1 l=1.5u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l45 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 580 -250 0 0 {name=l46 sig_type=std_logic lab=GP}
C {lab_pin.sym} 620 -220 0 1 {name=l47 sig_type=std_logic lab=FP}
C {lab_pin.sym} 620 -250 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {MC1, MC2: L 1.5u, as NMOS gm ro is only 20 to 30 here;} 540 -205 0 0 0.2 0.2 {}
T {the booster on the gate makes up the gain} 540 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -250 0 0 {name=MC2 l=1.5u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -280 0 1 {name=l49 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 880 -250 0 0 {name=l50 sig_type=std_logic lab=GN}
C {lab_pin.sym} 920 -220 0 1 {name=l51 sig_type=std_logic lab=FN}
C {lab_pin.sym} 920 -250 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {Cascode boosters} 260 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=MB1 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -110 0 1 {name=l53 sig_type=std_logic lab=GP}
C {lab_pin.sym} 280 -80 0 0 {name=l54 sig_type=std_logic lab=FP}
C {lab_pin.sym} 320 -50 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -80 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {MB1, MB2: booster, L 1u for gain at 10 uA; sets the folding node near one Vgs.} 240 -35 0 0 0.2 0.2 {}
T {Twice as wide as at 5 uA, so the folding node stays put: 27 mV higher left MC2 in triode at ss_cold.} 240 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -80 0 0 {name=MB2 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -110 0 1 {name=l57 sig_type=std_logic lab=GN}
C {lab_pin.sym} 400 -80 0 0 {name=l58 sig_type=std_logic lab=FN}
C {lab_pin.sym} 440 -50 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -80 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 0 {name=MK1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 50 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 80 0 0 {name=l62 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 320 110 0 1 {name=l63 sig_type=std_logic lab=GP}
C {lab_pin.sym} 320 80 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {MK1, MK2: clamp, keeps the cascode on while} 240 125 0 0 0.2 0.2 {}
T {slewing; small, as it conducts only then} 240 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 80 0 0 {name=MK2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 50 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 80 0 0 {name=l66 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 440 110 0 1 {name=l67 sig_type=std_logic lab=GN}
C {lab_pin.sym} 440 80 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=MBL1 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -220 0 1 {name=l69 sig_type=std_logic lab=GP}
C {lab_pin.sym} 280 -250 0 0 {name=l70 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 -280 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -250 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {MBL1, MBL2: one bias unit (10 uA fast), the booster load; it slews the cascode gates back after a large step.} 240 -205 0 0 0.2 0.2 {}
T {Half a unit left the booster too slow at ff, 85 C and 1.08 V, where OTA1's margin fell to 58.6 deg.} 240 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -250 0 0 {name=MBL2 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -220 0 1 {name=l73 sig_type=std_logic lab=GN}
C {lab_pin.sym} 400 -250 0 0 {name=l74 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 440 -280 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -250 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -80 0 0 {name=MS1 l=2u w=108u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -110 0 1 {name=l77 sig_type=std_logic lab=FP}
C {lab_pin.sym} 580 -80 0 0 {name=l78 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 620 -50 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -80 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {MS1, MS2: 18 bias units (180 uA fast), long L, all on the} 540 -35 0 0 0.2 0.2 {}
T {common-mode loop so its offset stays small} 540 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -80 0 0 {name=MS2 l=2u w=108u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -110 0 1 {name=l81 sig_type=std_logic lab=FN}
C {lab_pin.sym} 880 -80 0 0 {name=l82 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 920 -50 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -80 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {Wire loads} -100 170 0 0 0.3 0.3 {}
T {Estimated before layout: 5 fF on TAIL, FP, FN, OUTP, OUTN and CMC, which join several device groups;} -100 430 0 0 0.2 0.2 {}
T {3 fF on PP, PN, INP and INN; 2 fF on GP and GN} -100 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 250 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -100 220 0 0 {name=l85 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -100 280 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -20 250 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l87 sig_type=std_logic lab=FP}
C {lab_pin.sym} -20 280 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 60 250 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 60 220 0 0 {name=l89 sig_type=std_logic lab=FN}
C {lab_pin.sym} 60 280 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 140 250 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 140 220 0 0 {name=l91 sig_type=std_logic lab=PP}
C {lab_pin.sym} 140 280 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 220 250 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l93 sig_type=std_logic lab=PN}
C {lab_pin.sym} 220 280 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 250 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 220 0 0 {name=l95 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 300 280 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -100 370 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -100 340 0 0 {name=l97 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -100 400 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -20 370 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -20 340 0 0 {name=l99 sig_type=std_logic lab=CMC}
C {lab_pin.sym} -20 400 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 60 370 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 60 340 0 0 {name=l101 sig_type=std_logic lab=INP}
C {lab_pin.sym} 60 400 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 140 370 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 140 340 0 0 {name=l103 sig_type=std_logic lab=INN}
C {lab_pin.sym} 140 400 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 220 370 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 220 340 0 0 {name=l105 sig_type=std_logic lab=GP}
C {lab_pin.sym} 220 400 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 370 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 340 0 0 {name=l107 sig_type=std_logic lab=GN}
C {lab_pin.sym} 300 400 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {Switched-capacitor common-mode feedback} 1200 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1250 -650 0 0 {name=CC1 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1250 -680 0 0 {name=l109 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1250 -620 0 0 {name=l110 sig_type=std_logic lab=CMC}
T {CC1, CC2: output sense, one 62.5 fF MIM unit, small beside} 1190 -605 0 0 0.2 0.2 {}
T {the integrators' explicit loads (2 pF and 0.49 pF)} 1190 -585 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1450 -650 0 0 {name=CC2 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1450 -680 0 0 {name=l111 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1450 -620 0 0 {name=l112 sig_type=std_logic lab=CMC}
C {sg13g2_pr/cap_cmim.sym} 1250 -450 0 0 {name=CS1 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1250 -480 0 0 {name=l113 sig_type=std_logic lab=TP1}
C {lab_pin.sym} 1250 -420 0 0 {name=l114 sig_type=std_logic lab=BP1}
T {CS1, CS2: refreshed to VCM - VBN in PH2, equal to CC} 1190 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1450 -450 0 0 {name=CS2 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1450 -480 0 0 {name=l115 sig_type=std_logic lab=TP2}
C {lab_pin.sym} 1450 -420 0 0 {name=l116 sig_type=std_logic lab=BP2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -680 0 0 {name=SA1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -710 0 1 {name=l117 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1680 -680 0 0 {name=l118 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1720 -650 0 1 {name=l119 sig_type=std_logic lab=TP1}
C {lab_pin.sym} 1720 -680 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -680 0 0 {name=SA1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -650 0 1 {name=l121 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1840 -680 0 0 {name=l122 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1880 -710 0 1 {name=l123 sig_type=std_logic lab=TP1}
C {lab_pin.sym} 1880 -680 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {SA1N to SD2P: mid-rail nodes, so transmission gates;} 2320 -700 0 0 0.2 0.2 {}
T {minimum L, N 0.5u and P 1u: each refreshes 62.5 fF over a whole phase} 2320 -680 0 0 0.2 0.2 {}
T {(about 47 ns fast), and small gates put little charge on CMC} 2320 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 -680 0 0 {name=SA2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 -710 0 1 {name=l125 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2030 -680 0 0 {name=l126 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 2070 -650 0 1 {name=l127 sig_type=std_logic lab=TP2}
C {lab_pin.sym} 2070 -680 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2210 -680 0 0 {name=SA2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 -650 0 1 {name=l129 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2190 -680 0 0 {name=l130 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 2230 -710 0 1 {name=l131 sig_type=std_logic lab=TP2}
C {lab_pin.sym} 2230 -680 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -530 0 0 {name=SB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -560 0 1 {name=l133 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1680 -530 0 0 {name=l134 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1720 -500 0 1 {name=l135 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 1720 -530 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -530 0 0 {name=SB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -500 0 1 {name=l137 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1840 -530 0 0 {name=l138 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1880 -560 0 1 {name=l139 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 1880 -530 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 -530 0 0 {name=SB2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 -560 0 1 {name=l141 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 2030 -530 0 0 {name=l142 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 2070 -500 0 1 {name=l143 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 2070 -530 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2210 -530 0 0 {name=SB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 -500 0 1 {name=l145 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 2190 -530 0 0 {name=l146 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 2230 -560 0 1 {name=l147 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 2230 -530 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -380 0 0 {name=SC1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -410 0 1 {name=l149 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1680 -380 0 0 {name=l150 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1720 -350 0 1 {name=l151 sig_type=std_logic lab=TP1}
C {lab_pin.sym} 1720 -380 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -380 0 0 {name=SC1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -350 0 1 {name=l153 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1840 -380 0 0 {name=l154 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1880 -410 0 1 {name=l155 sig_type=std_logic lab=TP1}
C {lab_pin.sym} 1880 -380 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 -380 0 0 {name=SC2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 -410 0 1 {name=l157 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2030 -380 0 0 {name=l158 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 2070 -350 0 1 {name=l159 sig_type=std_logic lab=TP2}
C {lab_pin.sym} 2070 -380 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2210 -380 0 0 {name=SC2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 -350 0 1 {name=l161 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2190 -380 0 0 {name=l162 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 2230 -410 0 1 {name=l163 sig_type=std_logic lab=TP2}
C {lab_pin.sym} 2230 -380 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -230 0 0 {name=SD1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -260 0 1 {name=l165 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1680 -230 0 0 {name=l166 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1720 -200 0 1 {name=l167 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 1720 -230 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -230 0 0 {name=SD1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -200 0 1 {name=l169 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1840 -230 0 0 {name=l170 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1880 -260 0 1 {name=l171 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 1880 -230 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 -230 0 0 {name=SD2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 -260 0 1 {name=l173 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2030 -230 0 0 {name=l174 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 2070 -200 0 1 {name=l175 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 2070 -230 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2210 -230 0 0 {name=SD2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 -200 0 1 {name=l177 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2190 -230 0 0 {name=l178 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 2230 -260 0 1 {name=l179 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 2230 -230 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -80 0 0 {name=MR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -110 0 1 {name=l181 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1680 -80 0 0 {name=l182 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1720 -50 0 1 {name=l183 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1720 -80 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {MR: reset presets CMC to VBN, so CC starts at VCM - VBN;} 1640 -35 0 0 0.2 0.2 {}
T {an NMOS alone passes VBN, and 1u charges the sink gates (about 3.5 pF) during reset} 1640 -15 0 0 0.2 0.2 {}
