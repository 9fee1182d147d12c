v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Capacitive feed-forward summer} -400 -1660 0 0 0.6 0.6 {}
C {ipin.sym} -400 -1400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -1360 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -1320 0 0 {name=p3 lab=X1P}
C {ipin.sym} -400 -1280 0 0 {name=p4 lab=X1N}
C {ipin.sym} -400 -1240 0 0 {name=p5 lab=X2P}
C {ipin.sym} -400 -1200 0 0 {name=p6 lab=X2N}
C {ipin.sym} -400 -1160 0 0 {name=p7 lab=VCM}
C {ipin.sym} -400 -1120 0 0 {name=p8 lab=PH1}
C {ipin.sym} -400 -1080 0 0 {name=p9 lab=PH1B}
C {ipin.sym} -400 -1040 0 0 {name=p10 lab=PH2}
C {ipin.sym} -400 -1000 0 0 {name=p11 lab=PH2B}
C {ipin.sym} -400 -960 0 0 {name=p12 lab=PH2E}
C {ipin.sym} -400 -920 0 0 {name=p13 lab=PH2EB}
C {opin.sym} -400 -880 0 0 {name=p14 lab=SUMP}
C {opin.sym} -400 -840 0 0 {name=p15 lab=SUMN}
C {iopin.sym} -400 -800 0 0 {name=p16 lab=VDD}
C {iopin.sym} -400 -760 0 0 {name=p17 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1400 0 0 {name=MNS0P l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1430 0 1 {name=l18 sig_type=std_logic lab=INP}
C {lab_pin.sym} -20 -1400 0 0 {name=l19 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 20 -1370 0 1 {name=l20 sig_type=std_logic lab=B0P}
C {lab_pin.sym} 20 -1400 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -1400 0 0 {name=MPS0P l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -1370 0 1 {name=l22 sig_type=std_logic lab=B0P}
C {lab_pin.sym} 140 -1400 0 0 {name=l23 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 180 -1430 0 1 {name=l24 sig_type=std_logic lab=INP}
C {lab_pin.sym} 180 -1400 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1400 0 0 {name=MNR0P l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -1430 0 1 {name=l26 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 280 -1400 0 0 {name=l27 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 320 -1370 0 1 {name=l28 sig_type=std_logic lab=B0P}
C {lab_pin.sym} 320 -1400 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -1400 0 0 {name=MPR0P l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -1370 0 1 {name=l30 sig_type=std_logic lab=B0P}
C {lab_pin.sym} 440 -1400 0 0 {name=l31 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 480 -1430 0 1 {name=l32 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 480 -1400 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 600 -1400 0 0 {name=C0P0 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -1430 0 0 {name=l34 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 600 -1370 0 0 {name=l35 sig_type=std_logic lab=B0P}
C {sg13g2_pr/cap_cmim.sym} 670 -1400 0 0 {name=C0P1 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 670 -1430 0 0 {name=l200 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 670 -1370 0 0 {name=l201 sig_type=std_logic lab=B0P}
C {sg13g2_pr/cap_cpara.sym} 1450 -1400 0 0 {name=CW0P model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1450 -1430 0 0 {name=l36 sig_type=std_logic lab=B0P}
C {lab_pin.sym} 1450 -1370 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {MNS0P to MPR0P: 2u, about 10 kOhm, 0.5 ns with C0} 1560 -1420 0 0 0.2 0.2 {}
T {C0P0, C0P1: two 25 fF units, weight 1; small units load the integrators little,} 1560 -1400 0 0 0.2 0.2 {}
T {and their kT/C is shaped with the quantization error} 1560 -1380 0 0 0.2 0.2 {}
T {CW0P: 2 fF of bottom-plate wire} 1560 -1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1150 0 0 {name=MNS1P l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1180 0 1 {name=l38 sig_type=std_logic lab=X1P}
C {lab_pin.sym} -20 -1150 0 0 {name=l39 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 20 -1120 0 1 {name=l40 sig_type=std_logic lab=B1P}
C {lab_pin.sym} 20 -1150 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -1150 0 0 {name=MPS1P l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -1120 0 1 {name=l42 sig_type=std_logic lab=B1P}
C {lab_pin.sym} 140 -1150 0 0 {name=l43 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 180 -1180 0 1 {name=l44 sig_type=std_logic lab=X1P}
C {lab_pin.sym} 180 -1150 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1150 0 0 {name=MNR1P l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -1180 0 1 {name=l46 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 280 -1150 0 0 {name=l47 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 320 -1120 0 1 {name=l48 sig_type=std_logic lab=B1P}
C {lab_pin.sym} 320 -1150 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -1150 0 0 {name=MPR1P l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -1120 0 1 {name=l50 sig_type=std_logic lab=B1P}
C {lab_pin.sym} 440 -1150 0 0 {name=l51 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 480 -1180 0 1 {name=l52 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 480 -1150 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 600 -1150 0 0 {name=C1P0 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -1180 0 0 {name=l54 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 600 -1120 0 0 {name=l55 sig_type=std_logic lab=B1P}
C {sg13g2_pr/cap_cmim.sym} 670 -1150 0 0 {name=C1P1 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 670 -1180 0 0 {name=l56 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 670 -1120 0 0 {name=l57 sig_type=std_logic lab=B1P}
C {sg13g2_pr/cap_cmim.sym} 740 -1150 0 0 {name=C1P2 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 740 -1180 0 0 {name=l58 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 740 -1120 0 0 {name=l59 sig_type=std_logic lab=B1P}
C {sg13g2_pr/cap_cmim.sym} 810 -1150 0 0 {name=C1P3 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 810 -1180 0 0 {name=l60 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 810 -1120 0 0 {name=l61 sig_type=std_logic lab=B1P}
C {sg13g2_pr/cap_cmim.sym} 880 -1150 0 0 {name=C1P4 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 880 -1180 0 0 {name=l202 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 880 -1120 0 0 {name=l203 sig_type=std_logic lab=B1P}
C {sg13g2_pr/cap_cmim.sym} 950 -1150 0 0 {name=C1P5 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 950 -1180 0 0 {name=l204 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 950 -1120 0 0 {name=l205 sig_type=std_logic lab=B1P}
C {sg13g2_pr/cap_cmim.sym} 1020 -1150 0 0 {name=C1P6 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1020 -1180 0 0 {name=l206 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1020 -1120 0 0 {name=l207 sig_type=std_logic lab=B1P}
C {sg13g2_pr/cap_cmim.sym} 1090 -1150 0 0 {name=C1P7 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1090 -1180 0 0 {name=l208 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1090 -1120 0 0 {name=l209 sig_type=std_logic lab=B1P}
C {sg13g2_pr/cap_cmim.sym} 1160 -1150 0 0 {name=C1P8 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 -1180 0 0 {name=l210 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1160 -1120 0 0 {name=l211 sig_type=std_logic lab=B1P}
C {sg13g2_pr/cap_cmim.sym} 1230 -1150 0 0 {name=C1P9 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1230 -1180 0 0 {name=l212 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1230 -1120 0 0 {name=l213 sig_type=std_logic lab=B1P}
C {sg13g2_pr/cap_cmim.sym} 1300 -1150 0 0 {name=C1P10 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -1180 0 0 {name=l214 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1300 -1120 0 0 {name=l215 sig_type=std_logic lab=B1P}
C {sg13g2_pr/cap_cmim.sym} 1370 -1150 0 0 {name=C1P11 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1370 -1180 0 0 {name=l216 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1370 -1120 0 0 {name=l217 sig_type=std_logic lab=B1P}
C {sg13g2_pr/cap_cpara.sym} 1450 -1150 0 0 {name=CW1P model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1450 -1180 0 0 {name=l62 sig_type=std_logic lab=B1P}
C {lab_pin.sym} 1450 -1120 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {MNS1P to MPR1P: 4u for C1's twelve units, about 5 kOhm at 0.6 V (ss_cold), 1.5 ns with 300 fF,} 1560 -1170 0 0 0.2 0.2 {}
T {30 time constants in PH1} 1560 -1150 0 0 0.2 0.2 {}
T {C1P0 to C1P11: weight 2/b1 = 6 with b1 = Cs1/Ci1 = 1/3} 1560 -1130 0 0 0.2 0.2 {}
T {CW1P: 2 fF of bottom-plate wire} 1560 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -900 0 0 {name=MNS2P l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -930 0 1 {name=l64 sig_type=std_logic lab=X2P}
C {lab_pin.sym} -20 -900 0 0 {name=l65 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 20 -870 0 1 {name=l66 sig_type=std_logic lab=B2P}
C {lab_pin.sym} 20 -900 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -900 0 0 {name=MPS2P l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -870 0 1 {name=l68 sig_type=std_logic lab=B2P}
C {lab_pin.sym} 140 -900 0 0 {name=l69 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 180 -930 0 1 {name=l70 sig_type=std_logic lab=X2P}
C {lab_pin.sym} 180 -900 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -900 0 0 {name=MNR2P l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -930 0 1 {name=l72 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 280 -900 0 0 {name=l73 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 320 -870 0 1 {name=l74 sig_type=std_logic lab=B2P}
C {lab_pin.sym} 320 -900 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -900 0 0 {name=MPR2P l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -870 0 1 {name=l76 sig_type=std_logic lab=B2P}
C {lab_pin.sym} 440 -900 0 0 {name=l77 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 480 -930 0 1 {name=l78 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 480 -900 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 600 -900 0 0 {name=C2P0 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -930 0 0 {name=l80 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 600 -870 0 0 {name=l81 sig_type=std_logic lab=B2P}
C {sg13g2_pr/cap_cmim.sym} 670 -900 0 0 {name=C2P1 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 670 -930 0 0 {name=l218 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 670 -870 0 0 {name=l219 sig_type=std_logic lab=B2P}
C {sg13g2_pr/cap_cmim.sym} 740 -900 0 0 {name=C2P2 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 740 -930 0 0 {name=l220 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 740 -870 0 0 {name=l221 sig_type=std_logic lab=B2P}
C {sg13g2_pr/cap_cpara.sym} 1450 -900 0 0 {name=CW2P model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1450 -930 0 0 {name=l82 sig_type=std_logic lab=B2P}
C {lab_pin.sym} 1450 -870 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {MNS2P to MPR2P: 2u, about 10 kOhm, 0.8 ns with C2} 1560 -920 0 0 0.2 0.2 {}
T {C2P0 to C2P2: three units, weight 1/(b1 b2) = 1.5 with b2 = Cs2/Ci2 = 2} 1560 -900 0 0 0.2 0.2 {}
T {CW2P: 2 fF of bottom-plate wire} 1560 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -650 0 0 {name=MNTP l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -680 0 1 {name=l84 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -20 -650 0 0 {name=l85 sig_type=std_logic lab=PH2E}
C {lab_pin.sym} 20 -620 0 1 {name=l86 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 20 -650 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -650 0 0 {name=MPTP l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -620 0 1 {name=l88 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 140 -650 0 0 {name=l89 sig_type=std_logic lab=PH2EB}
C {lab_pin.sym} 180 -680 0 1 {name=l90 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 180 -650 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1450 -650 0 0 {name=CWSP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1450 -680 0 0 {name=l92 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1450 -620 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {MNTP, MPTP: top-plate reset on the early phase, so it opens before the bottom plates move;} 1560 -670 0 0 0.2 0.2 {}
T {2u, about 10 kOhm on 0.43 pF plus the comparator gates: about 5 ns, well inside PH2} 1560 -650 0 0 0.2 0.2 {}
T {CWSP: summing node wire to four comparators} 1560 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=MNS0N l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l94 sig_type=std_logic lab=INN}
C {lab_pin.sym} -20 -500 0 0 {name=l95 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 20 -470 0 1 {name=l96 sig_type=std_logic lab=B0N}
C {lab_pin.sym} 20 -500 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -500 0 0 {name=MPS0N l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -470 0 1 {name=l98 sig_type=std_logic lab=B0N}
C {lab_pin.sym} 140 -500 0 0 {name=l99 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 180 -530 0 1 {name=l100 sig_type=std_logic lab=INN}
C {lab_pin.sym} 180 -500 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -500 0 0 {name=MNR0N l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l102 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 280 -500 0 0 {name=l103 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 320 -470 0 1 {name=l104 sig_type=std_logic lab=B0N}
C {lab_pin.sym} 320 -500 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -500 0 0 {name=MPR0N l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -470 0 1 {name=l106 sig_type=std_logic lab=B0N}
C {lab_pin.sym} 440 -500 0 0 {name=l107 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 480 -530 0 1 {name=l108 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 480 -500 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 600 -500 0 0 {name=C0N0 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -530 0 0 {name=l110 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 600 -470 0 0 {name=l111 sig_type=std_logic lab=B0N}
C {sg13g2_pr/cap_cmim.sym} 670 -500 0 0 {name=C0N1 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 670 -530 0 0 {name=l222 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 670 -470 0 0 {name=l223 sig_type=std_logic lab=B0N}
C {sg13g2_pr/cap_cpara.sym} 1450 -500 0 0 {name=CW0N model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1450 -530 0 0 {name=l112 sig_type=std_logic lab=B0N}
C {lab_pin.sym} 1450 -470 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {MNS0N to MPR0N, C0N0, C0N1, CW0N: as on the P side} 1560 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MNS1N l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l114 sig_type=std_logic lab=X1N}
C {lab_pin.sym} -20 -250 0 0 {name=l115 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 20 -220 0 1 {name=l116 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 20 -250 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -250 0 0 {name=MPS1N l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -220 0 1 {name=l118 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 140 -250 0 0 {name=l119 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 180 -280 0 1 {name=l120 sig_type=std_logic lab=X1N}
C {lab_pin.sym} 180 -250 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -250 0 0 {name=MNR1N l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=l122 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 280 -250 0 0 {name=l123 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 320 -220 0 1 {name=l124 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 320 -250 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -250 0 0 {name=MPR1N l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -220 0 1 {name=l126 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 440 -250 0 0 {name=l127 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 480 -280 0 1 {name=l128 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 480 -250 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 600 -250 0 0 {name=C1N0 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -280 0 0 {name=l130 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 600 -220 0 0 {name=l131 sig_type=std_logic lab=B1N}
C {sg13g2_pr/cap_cmim.sym} 670 -250 0 0 {name=C1N1 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 670 -280 0 0 {name=l132 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 670 -220 0 0 {name=l133 sig_type=std_logic lab=B1N}
C {sg13g2_pr/cap_cmim.sym} 740 -250 0 0 {name=C1N2 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 740 -280 0 0 {name=l134 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 740 -220 0 0 {name=l135 sig_type=std_logic lab=B1N}
C {sg13g2_pr/cap_cmim.sym} 810 -250 0 0 {name=C1N3 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 810 -280 0 0 {name=l136 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 810 -220 0 0 {name=l137 sig_type=std_logic lab=B1N}
C {sg13g2_pr/cap_cmim.sym} 880 -250 0 0 {name=C1N4 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 880 -280 0 0 {name=l224 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 880 -220 0 0 {name=l225 sig_type=std_logic lab=B1N}
C {sg13g2_pr/cap_cmim.sym} 950 -250 0 0 {name=C1N5 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 950 -280 0 0 {name=l226 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 950 -220 0 0 {name=l227 sig_type=std_logic lab=B1N}
C {sg13g2_pr/cap_cmim.sym} 1020 -250 0 0 {name=C1N6 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 0 {name=l228 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1020 -220 0 0 {name=l229 sig_type=std_logic lab=B1N}
C {sg13g2_pr/cap_cmim.sym} 1090 -250 0 0 {name=C1N7 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1090 -280 0 0 {name=l230 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1090 -220 0 0 {name=l231 sig_type=std_logic lab=B1N}
C {sg13g2_pr/cap_cmim.sym} 1160 -250 0 0 {name=C1N8 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 -280 0 0 {name=l232 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1160 -220 0 0 {name=l233 sig_type=std_logic lab=B1N}
C {sg13g2_pr/cap_cmim.sym} 1230 -250 0 0 {name=C1N9 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1230 -280 0 0 {name=l234 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1230 -220 0 0 {name=l235 sig_type=std_logic lab=B1N}
C {sg13g2_pr/cap_cmim.sym} 1300 -250 0 0 {name=C1N10 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -280 0 0 {name=l236 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1300 -220 0 0 {name=l237 sig_type=std_logic lab=B1N}
C {sg13g2_pr/cap_cmim.sym} 1370 -250 0 0 {name=C1N11 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1370 -280 0 0 {name=l238 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1370 -220 0 0 {name=l239 sig_type=std_logic lab=B1N}
C {sg13g2_pr/cap_cpara.sym} 1450 -250 0 0 {name=CW1N model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1450 -280 0 0 {name=l138 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 1450 -220 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {MNS1N to MPR1N, C1N0 to C1N11, CW1N: as on the P side} 1560 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNS2N l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l140 sig_type=std_logic lab=X2N}
C {lab_pin.sym} -20 0 0 0 {name=l141 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 20 30 0 1 {name=l142 sig_type=std_logic lab=B2N}
C {lab_pin.sym} 20 0 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=MPS2N l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 30 0 1 {name=l144 sig_type=std_logic lab=B2N}
C {lab_pin.sym} 140 0 0 0 {name=l145 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 180 -30 0 1 {name=l146 sig_type=std_logic lab=X2N}
C {lab_pin.sym} 180 0 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNR2N l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l148 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 280 0 0 0 {name=l149 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 320 30 0 1 {name=l150 sig_type=std_logic lab=B2N}
C {lab_pin.sym} 320 0 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 0 0 {name=MPR2N l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 30 0 1 {name=l152 sig_type=std_logic lab=B2N}
C {lab_pin.sym} 440 0 0 0 {name=l153 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 480 -30 0 1 {name=l154 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 480 0 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2N0 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l156 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 600 30 0 0 {name=l157 sig_type=std_logic lab=B2N}
C {sg13g2_pr/cap_cmim.sym} 670 0 0 0 {name=C2N1 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 670 -30 0 0 {name=l240 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 670 30 0 0 {name=l241 sig_type=std_logic lab=B2N}
C {sg13g2_pr/cap_cmim.sym} 740 0 0 0 {name=C2N2 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l242 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 740 30 0 0 {name=l243 sig_type=std_logic lab=B2N}
C {sg13g2_pr/cap_cpara.sym} 1450 0 0 0 {name=CW2N model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1450 -30 0 0 {name=l158 sig_type=std_logic lab=B2N}
C {lab_pin.sym} 1450 30 0 0 {name=l159 sig_type=std_logic lab=VSS}
T {MNS2N to MPR2N, C2N0 to C2N2, CW2N: as on the P side} 1560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNTN l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l160 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -20 250 0 0 {name=l161 sig_type=std_logic lab=PH2E}
C {lab_pin.sym} 20 280 0 1 {name=l162 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 20 250 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 250 0 0 {name=MPTN l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 280 0 1 {name=l164 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 140 250 0 0 {name=l165 sig_type=std_logic lab=PH2EB}
C {lab_pin.sym} 180 220 0 1 {name=l166 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 180 250 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1450 250 0 0 {name=CWSN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1450 220 0 0 {name=l168 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1450 280 0 0 {name=l169 sig_type=std_logic lab=VSS}
T {MNTN, MPTN, CWSN: as on the P side} 1560 250 0 0 0.2 0.2 {}
T {Input switches close whenever PH2 is low, not only in PH1: the bottom plates stay driven through} -20 -1610 0 0 0.3 0.3 {}
T {the decision, so comparator kickback goes to the sources instead of a floating node} -20 -1580 0 0 0.3 0.3 {}
T {PH1 and PH1B are not used inside} -20 -1550 0 0 0.3 0.3 {}
T {Input and feedback switches: N L=0.5u, P L=0.3u, lowest on-resistance at 0.6 V at ss_cold 1.08 V} -20 -1520 0 0 0.3 0.3 {}
