v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator with offset storage} -700 -1140 0 0 0.6 0.6 {}
C {ipin.sym} -700 -1040 0 0 {name=p1 lab=INP}
C {ipin.sym} -700 -1000 0 0 {name=p2 lab=INN}
C {ipin.sym} -700 -960 0 0 {name=p3 lab=REFP}
C {ipin.sym} -700 -920 0 0 {name=p4 lab=REFN}
C {ipin.sym} -700 -880 0 0 {name=p5 lab=LATCH}
C {ipin.sym} -700 -840 0 0 {name=p6 lab=PH2}
C {ipin.sym} -700 -800 0 0 {name=p7 lab=PH2B}
C {ipin.sym} -700 -760 0 0 {name=p8 lab=PH2EB}
C {ipin.sym} -700 -720 0 0 {name=p9 lab=VBN}
C {opin.sym} -700 -680 0 0 {name=p10 lab=OUT}
C {iopin.sym} -700 -640 0 0 {name=p11 lab=VDD}
C {iopin.sym} -700 -600 0 0 {name=p12 lab=VSS}
T {Reference gates} -560 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -400 0 0 {name=MRS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -370 0 1 {name=l1 sig_type=std_logic lab=RGN}
C {lab_pin.sym} -520 -400 0 0 {name=l2 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} -480 -430 0 1 {name=l3 sig_type=std_logic lab=REFP}
C {lab_pin.sym} -480 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -260 0 0 {name=MRT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -230 0 1 {name=l5 sig_type=std_logic lab=RGN}
C {lab_pin.sym} -520 -260 0 0 {name=l6 sig_type=std_logic lab=PH2}
C {lab_pin.sym} -480 -290 0 1 {name=l7 sig_type=std_logic lab=REFN}
C {lab_pin.sym} -480 -260 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -120 0 0 {name=MRD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -90 0 1 {name=l9 sig_type=std_logic lab=RGP}
C {lab_pin.sym} -520 -120 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 -150 0 1 {name=l11 sig_type=std_logic lab=REFP}
C {lab_pin.sym} -480 -120 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {MRS, MRT: RGN sits on REFP in PH2, so both reference gates are shorted, and on REFN from PH2's fall} -560 -40 0 0 0.2 0.2 {}
T {through the decision. PMOS alone: a 2 fF gate settles through it in well under 1 ns even at ss_cold.} -560 -20 0 0 0.2 0.2 {}
T {MRD: always on, so RGP sees the same source impedance as RGN. Without it the kick of the preamplifier} -560 0 0 0 0.2 0.2 {}
T {outputs at LATCH's rise moved RGN alone and shifted the threshold by several mV.} -560 20 0 0 0.2 0.2 {}
T {Preamplifier} 0 -1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=MSP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l13 sig_type=std_logic lab=AN}
C {lab_pin.sym} -20 -700 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -670 0 1 {name=l15 sig_type=std_logic lab=TS}
C {lab_pin.sym} 20 -700 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -700 0 0 {name=MSN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -730 0 1 {name=l17 sig_type=std_logic lab=AP}
C {lab_pin.sym} 120 -700 0 0 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} 160 -670 0 1 {name=l19 sig_type=std_logic lab=TS}
C {lab_pin.sym} 160 -700 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -700 0 0 {name=MRP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -730 0 1 {name=l21 sig_type=std_logic lab=AP}
C {lab_pin.sym} 260 -700 0 0 {name=l22 sig_type=std_logic lab=RGP}
C {lab_pin.sym} 300 -670 0 1 {name=l23 sig_type=std_logic lab=TR}
C {lab_pin.sym} 300 -700 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -700 0 0 {name=MRN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -730 0 1 {name=l25 sig_type=std_logic lab=AN}
C {lab_pin.sym} 400 -700 0 0 {name=l26 sig_type=std_logic lab=RGN}
C {lab_pin.sym} 440 -670 0 1 {name=l27 sig_type=std_logic lab=TR}
C {lab_pin.sym} 440 -700 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {MSP to MRN: small on purpose, since the offset is stored and every fF on INP and INN lowers the summer's k;} -20 -640 0 0 0.2 0.2 {}
T {0.3 um keeps the threshold low enough for the tails at ss_cold} -20 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -540 0 0 {name=MTS l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -570 0 1 {name=l29 sig_type=std_logic lab=TS}
C {lab_pin.sym} 60 -540 0 0 {name=l30 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 100 -510 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -540 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -540 0 0 {name=MTR l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -570 0 1 {name=l33 sig_type=std_logic lab=TR}
C {lab_pin.sym} 340 -540 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 380 -510 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -540 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {MTS, MTR: copies of the bias cell's 6u/2u sink unit, 10 uA each at fast speed and 2.5 uA at slow.} -20 -480 0 0 0.2 0.2 {}
T {Two tails, so a common-mode kick on the reference gates does not move current between the pairs} -20 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -900 0 0 {name=MLDA l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -870 0 1 {name=l37 sig_type=std_logic lab=AN}
C {lab_pin.sym} -20 -900 0 0 {name=l38 sig_type=std_logic lab=AN}
C {lab_pin.sym} 20 -930 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -900 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -900 0 0 {name=MLXA l=0.5u w=0.87u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -870 0 1 {name=l41 sig_type=std_logic lab=AN}
C {lab_pin.sym} 120 -900 0 0 {name=l42 sig_type=std_logic lab=AP}
C {lab_pin.sym} 160 -930 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -900 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -900 0 0 {name=MLXB l=0.5u w=0.87u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -870 0 1 {name=l45 sig_type=std_logic lab=AP}
C {lab_pin.sym} 260 -900 0 0 {name=l46 sig_type=std_logic lab=AN}
C {lab_pin.sym} 300 -930 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -900 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -900 0 0 {name=MLDB l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -870 0 1 {name=l49 sig_type=std_logic lab=AP}
C {lab_pin.sym} 400 -900 0 0 {name=l50 sig_type=std_logic lab=AP}
C {lab_pin.sym} 440 -930 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -900 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {MLDA to MLDB: diode loads with a cross-coupled pair at 0.87 of their width, which cancels} -20 -1000 0 0 0.2 0.2 {}
T {most of the diodes' conductance: gain about 5, and it tracks the 4:1 bias step} -20 -980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 -800 0 0 {name=CAP model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 560 -830 0 0 {name=l53 sig_type=std_logic lab=AP}
C {lab_pin.sym} 560 -770 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 -800 0 0 {name=CAN model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 640 -830 0 0 {name=l55 sig_type=std_logic lab=AN}
C {lab_pin.sym} 640 -770 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {CAP, CAN: 38 fF each absorb the StrongARM's kick at LATCH's rise, so the preamplifier outputs} 540 -720 0 0 0.2 0.2 {}
T {hardly move during the decision; their time constant of a few ns at fast speed is still short against PH1} 540 -700 0 0 0.2 0.2 {}
T {Offset storage} 820 -1040 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 840 -900 0 0 {name=CCP model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 840 -930 0 0 {name=l57 sig_type=std_logic lab=AP}
C {lab_pin.sym} 840 -870 0 0 {name=l58 sig_type=std_logic lab=LP}
C {sg13g2_pr/cap_cmim.sym} 920 -900 0 0 {name=CCN model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 920 -930 0 0 {name=l59 sig_type=std_logic lab=AN}
C {lab_pin.sym} 920 -870 0 0 {name=l60 sig_type=std_logic lab=LN}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -740 0 0 {name=MHP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -710 0 1 {name=l61 sig_type=std_logic lab=LP}
C {lab_pin.sym} 820 -740 0 0 {name=l62 sig_type=std_logic lab=PH2EB}
C {lab_pin.sym} 860 -770 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -740 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -740 0 0 {name=MHN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -710 0 1 {name=l65 sig_type=std_logic lab=LN}
C {lab_pin.sym} 960 -740 0 0 {name=l66 sig_type=std_logic lab=PH2EB}
C {lab_pin.sym} 1000 -770 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 -740 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {CCP, CCN: 55 fF, about four times the StrongARM gate behind them, so the stored signal loses about a fifth} 800 -1000 0 0 0.2 0.2 {}
T {MHP, MHN: hold LP and LN at VDD while PH2E is high and open first, at PH2E's fall, while the summer} 800 -660 0 0 0.2 0.2 {}
T {and the reference gates still sit at their auto-zero levels; minimum size for the least injection} 800 -640 0 0 0.2 0.2 {}
T {StrongARM} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l69 sig_type=std_logic lab=DA}
C {lab_pin.sym} -20 0 0 0 {name=l70 sig_type=std_logic lab=LP}
C {lab_pin.sym} 20 30 0 1 {name=l71 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l73 sig_type=std_logic lab=DB}
C {lab_pin.sym} 260 0 0 0 {name=l74 sig_type=std_logic lab=LN}
C {lab_pin.sym} 300 30 0 1 {name=l75 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 300 0 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {M1, M2: 2u/0.5u; their offset, divided by the preamplifier's gain, was the largest residue at 1u/0.3u,} -20 50 0 0 0.2 0.2 {}
T {and CAP and CAN take the larger kick of their gates} -20 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 140 0 0 {name=MT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 110 0 1 {name=l77 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 140 0 0 {name=l78 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 160 170 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 140 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {MT: 2u discharges DA and DB with their 10 fF in about 0.3 ns at tt; the decision at 0.1 mV} 80 190 0 0 0.2 0.2 {}
T {takes about 0.55 ns at ff_cold and 1.4 ns at ss_cold and ss_hot, where the gap is about twice as long} 80 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l81 sig_type=std_logic lab=XA}
C {lab_pin.sym} -20 -150 0 0 {name=l82 sig_type=std_logic lab=XB}
C {lab_pin.sym} 20 -120 0 1 {name=l83 sig_type=std_logic lab=DA}
C {lab_pin.sym} 20 -150 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -150 0 0 {name=M6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -180 0 1 {name=l85 sig_type=std_logic lab=XB}
C {lab_pin.sym} 260 -150 0 0 {name=l86 sig_type=std_logic lab=XA}
C {lab_pin.sym} 300 -120 0 1 {name=l87 sig_type=std_logic lab=DB}
C {lab_pin.sym} 300 -150 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=M7 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l89 sig_type=std_logic lab=XA}
C {lab_pin.sym} -20 -240 0 0 {name=l90 sig_type=std_logic lab=XB}
C {lab_pin.sym} 20 -270 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -240 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -240 0 0 {name=M8 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -210 0 1 {name=l93 sig_type=std_logic lab=XB}
C {lab_pin.sym} 260 -240 0 0 {name=l94 sig_type=std_logic lab=XA}
C {lab_pin.sym} 300 -270 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -240 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {M5 to M8: 2u/0.3u; with LP and LN near VDD the input pair gives little gain before regeneration,} 340 -200 0 0 0.2 0.2 {}
T {so these pairs set most of the StrongARM's offset, and 2u/0.3u halves it against minimum devices} 340 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -240 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -210 0 1 {name=l97 sig_type=std_logic lab=XA}
C {lab_pin.sym} 480 -240 0 0 {name=l98 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 520 -270 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -240 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -240 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -210 0 1 {name=l101 sig_type=std_logic lab=DA}
C {lab_pin.sym} 620 -240 0 0 {name=l102 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 660 -270 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -240 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -240 0 0 {name=MR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -210 0 1 {name=l105 sig_type=std_logic lab=DB}
C {lab_pin.sym} 760 -240 0 0 {name=l106 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 800 -270 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -240 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -240 0 0 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -210 0 1 {name=l109 sig_type=std_logic lab=XB}
C {lab_pin.sym} 900 -240 0 0 {name=l110 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 940 -270 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 -240 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {MR1 to MR4: reset to VDD while LATCH is low; DA and DB get their own devices, so neither} 480 -360 0 0 0.2 0.2 {}
T {is charged through M5 or M6 from XA or XB} 480 -340 0 0 0.2 0.2 {}
T {0.3u: DA and DB rise over about 1 ns at ss_hot, against 0.5 ns with 1u, whose abrupt reset of all four} 480 -320 0 0 0.2 0.2 {}
T {comparators at once stopped the whole-circuit runs there (timestep too small)} 480 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -60 0 0 {name=CDA model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -90 0 0 {name=l113 sig_type=std_logic lab=DA}
C {lab_pin.sym} 500 -30 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 580 -60 0 0 {name=CDB model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {lab_pin.sym} 580 -90 0 0 {name=l115 sig_type=std_logic lab=DB}
C {lab_pin.sym} 580 -30 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 660 -60 0 0 {name=CXA model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 660 -90 0 0 {name=l117 sig_type=std_logic lab=XA}
C {lab_pin.sym} 660 -30 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 740 -60 0 0 {name=CXB model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 740 -90 0 0 {name=l119 sig_type=std_logic lab=XB}
C {lab_pin.sym} 740 -30 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {CDA to CXB: 10 fF on DA and DB and 4 fF on XA and XB slow the edges, which the solver} 480 20 0 0 0.2 0.2 {}
T {could not follow with a few fF of device capacitance alone} 480 40 0 0 0.2 0.2 {}
T {Output latch} 1200 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MIAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l121 sig_type=std_logic lab=SA}
C {lab_pin.sym} 1180 -100 0 0 {name=l122 sig_type=std_logic lab=XA}
C {lab_pin.sym} 1220 -70 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -100 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MIAP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 1 {name=l125 sig_type=std_logic lab=SA}
C {lab_pin.sym} 1180 -200 0 0 {name=l126 sig_type=std_logic lab=XA}
C {lab_pin.sym} 1220 -230 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -200 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -100 0 0 {name=MIBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -130 0 1 {name=l129 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1320 -100 0 0 {name=l130 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1360 -70 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 -100 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -200 0 0 {name=MIBP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -170 0 1 {name=l133 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1320 -200 0 0 {name=l134 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1360 -230 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 -200 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {MIAN to MIBP: skewed inverters (NMOS 1u, PMOS 0.3u) trip low, so the common-mode dip} 1180 -20 0 0 0.2 0.2 {}
T {of XA and XB before regeneration does not reach SA or SB} 1180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MQN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l137 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1580 -100 0 0 {name=l138 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1620 -70 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -100 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MQP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 1 {name=l141 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1580 -200 0 0 {name=l142 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1620 -230 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -200 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -100 0 0 {name=MQN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -130 0 1 {name=l145 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1720 -100 0 0 {name=l146 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1760 -70 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 -100 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -200 0 0 {name=MQP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 -170 0 1 {name=l149 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1720 -200 0 0 {name=l150 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1760 -230 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 -200 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {MQN1 to MQP2: the held state, minimum devices, so either set path overrides them} 1580 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MSS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l153 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1580 100 0 0 {name=l154 sig_type=std_logic lab=SA}
C {lab_pin.sym} 1620 130 0 1 {name=l155 sig_type=std_logic lab=K}
C {lab_pin.sym} 1620 100 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 100 0 0 {name=MSR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 70 0 1 {name=l157 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1720 100 0 0 {name=l158 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1760 130 0 1 {name=l159 sig_type=std_logic lab=K}
C {lab_pin.sym} 1760 100 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 220 0 0 {name=MSK l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 190 0 1 {name=l161 sig_type=std_logic lab=K}
C {lab_pin.sym} 1640 220 0 0 {name=l162 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 1680 250 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 220 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {MSS, MSR, MSK: the latch is written only while LATCH is high. When LATCH falls, MSK opens before} 1580 270 0 0 0.2 0.2 {}
T {the reset can drag the losing side of the StrongARM down, so the reset never reaches OUT} 1580 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 220 0 0 {name=MKL l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l169 sig_type=std_logic lab=K}
C {lab_pin.sym} 1780 220 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 250 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 220 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {MKL: a weak leaker, far weaker than the set path, that keeps K at ground while MSK is open. Left floating, K sat 0.16 V below} 1580 310 0 0 0.2 0.2 {}
T {ground after LATCH fell, held there only by junctions until the next decision} 1580 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 -100 0 0 {name=CWL model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1900 -130 0 0 {name=l165 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 1900 -70 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1980 -100 0 0 {name=CWO model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1980 -130 0 0 {name=l167 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1980 -70 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {CWL, CWO: estimated wire loads of the two nets that leave the cell} 1880 -20 0 0 0.2 0.2 {}
