v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with reference pair} -700 -940 0 0 0.6 0.6 {}
C {ipin.sym} -700 -800 0 0 {name=p1 lab=INP}
C {ipin.sym} -700 -760 0 0 {name=p2 lab=INN}
C {ipin.sym} -700 -720 0 0 {name=p3 lab=REFP}
C {ipin.sym} -700 -680 0 0 {name=p4 lab=REFN}
C {ipin.sym} -700 -640 0 0 {name=p5 lab=LATCH}
C {ipin.sym} -700 -600 0 0 {name=p6 lab=PH1}
C {ipin.sym} -700 -560 0 0 {name=p7 lab=PH1B}
C {opin.sym} -700 -520 0 0 {name=p8 lab=OUT}
C {iopin.sym} -700 -480 0 0 {name=p9 lab=VDD}
C {iopin.sym} -700 -440 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -300 0 0 {name=MNRP l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -330 0 1 {name=l11 sig_type=std_logic lab=REFP}
C {lab_pin.sym} -520 -300 0 0 {name=l12 sig_type=std_logic lab=PH1}
C {lab_pin.sym} -480 -270 0 1 {name=l13 sig_type=std_logic lab=RGP}
C {lab_pin.sym} -480 -300 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -300 0 0 {name=MPRP l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -270 0 1 {name=l15 sig_type=std_logic lab=RGP}
C {lab_pin.sym} -360 -300 0 0 {name=l16 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} -320 -330 0 1 {name=l17 sig_type=std_logic lab=REFP}
C {lab_pin.sym} -320 -300 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -100 0 0 {name=MNRN l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -130 0 1 {name=l19 sig_type=std_logic lab=REFN}
C {lab_pin.sym} -520 -100 0 0 {name=l20 sig_type=std_logic lab=PH1}
C {lab_pin.sym} -480 -70 0 1 {name=l21 sig_type=std_logic lab=RGN}
C {lab_pin.sym} -480 -100 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -100 0 0 {name=MPRN l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -70 0 1 {name=l23 sig_type=std_logic lab=RGN}
C {lab_pin.sym} -360 -100 0 0 {name=l24 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} -320 -130 0 1 {name=l25 sig_type=std_logic lab=REFN}
C {lab_pin.sym} -320 -100 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {MNRP to MPRN: the taps sit near 0.6 V, so transmission gates with the summer's lengths (N 0.5u, P 0.3u);} -560 -50 0 0 0.2 0.2 {}
T {2u gives about 10 kOhm, 0.4 ns with CRP or CRN} -560 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -250 -300 0 0 {name=CRP model=cap_cmim w=4.8u l=4.8u m=1 spiceprefix=X}
C {lab_pin.sym} -250 -330 0 0 {name=l27 sig_type=std_logic lab=RGP}
C {lab_pin.sym} -250 -270 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -250 -100 0 0 {name=CRN model=cap_cmim w=4.8u l=4.8u m=1 spiceprefix=X}
C {lab_pin.sym} -250 -130 0 0 {name=l29 sig_type=std_logic lab=RGN}
C {lab_pin.sym} -250 -70 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {CRP, CRN: reference held on a floating 35 fF MIM, sized in the thresholds testbench so both pairs see similar kickback} -520 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l31 sig_type=std_logic lab=DA}
C {lab_pin.sym} -20 0 0 0 {name=l32 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l33 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -30 0 1 {name=l35 sig_type=std_logic lab=DA}
C {lab_pin.sym} 100 0 0 0 {name=l36 sig_type=std_logic lab=RGN}
C {lab_pin.sym} 140 30 0 1 {name=l37 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 140 0 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l39 sig_type=std_logic lab=DB}
C {lab_pin.sym} 340 0 0 0 {name=l40 sig_type=std_logic lab=RGP}
C {lab_pin.sym} 380 30 0 1 {name=l41 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 0 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M2 l=0.45u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l43 sig_type=std_logic lab=DB}
C {lab_pin.sym} 460 0 0 0 {name=l44 sig_type=std_logic lab=INN}
C {lab_pin.sym} 500 30 0 1 {name=l45 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 500 0 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {M1 to M4: W*L = 1.80 um2 each for offset; one instance per device} 0 50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 120 0 0 {name=MT l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 90 0 1 {name=l47 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 120 0 0 {name=l48 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 260 150 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 120 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {MT: tail switch at minimum L; 4u sets the integration current, traded against kickback} 180 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -150 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -180 0 1 {name=l51 sig_type=std_logic lab=XA}
C {lab_pin.sym} 80 -150 0 0 {name=l52 sig_type=std_logic lab=XB}
C {lab_pin.sym} 120 -120 0 1 {name=l53 sig_type=std_logic lab=DA}
C {lab_pin.sym} 120 -150 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -150 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -180 0 1 {name=l55 sig_type=std_logic lab=XB}
C {lab_pin.sym} 360 -150 0 0 {name=l56 sig_type=std_logic lab=XA}
C {lab_pin.sym} 400 -120 0 1 {name=l57 sig_type=std_logic lab=DB}
C {lab_pin.sym} 400 -150 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -270 0 1 {name=l59 sig_type=std_logic lab=XA}
C {lab_pin.sym} 80 -300 0 0 {name=l60 sig_type=std_logic lab=XB}
C {lab_pin.sym} 120 -330 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -300 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -300 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -270 0 1 {name=l63 sig_type=std_logic lab=XB}
C {lab_pin.sym} 360 -300 0 0 {name=l64 sig_type=std_logic lab=XA}
C {lab_pin.sym} 400 -330 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -300 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {M5 to M8: latch pairs at minimum L for fast regeneration;} 40 -240 0 0 0.2 0.2 {}
T {2u, half the input width, keeps XA and XB light} 40 -220 0 0 0.2 0.2 {}
T {MR1 to MR4: reset to VDD while LATCH is low, over 90 % of the clock, so 1u at minimum L is ample and loads the nodes little} -80 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -450 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -420 0 1 {name=l67 sig_type=std_logic lab=XA}
C {lab_pin.sym} -40 -450 0 0 {name=l68 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 0 -480 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -450 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -450 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -420 0 1 {name=l71 sig_type=std_logic lab=DA}
C {lab_pin.sym} 140 -450 0 0 {name=l72 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 180 -480 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -450 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -450 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -420 0 1 {name=l75 sig_type=std_logic lab=DB}
C {lab_pin.sym} 320 -450 0 0 {name=l76 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 360 -480 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 -450 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -450 0 0 {name=MR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -420 0 1 {name=l79 sig_type=std_logic lab=XB}
C {lab_pin.sym} 500 -450 0 0 {name=l80 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 540 -480 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 -450 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {CW0 to CWSB: estimated wire loads, 2 fF on the internal nodes, 3 fF on LATCH and OUT, which leave the cell, 1 fF on SA and SB} 680 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 -300 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 -330 0 0 {name=l83 sig_type=std_logic lab=XA}
C {lab_pin.sym} 700 -270 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 -300 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 780 -330 0 0 {name=l85 sig_type=std_logic lab=XB}
C {lab_pin.sym} 780 -270 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 860 -300 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 860 -330 0 0 {name=l87 sig_type=std_logic lab=DA}
C {lab_pin.sym} 860 -270 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 940 -300 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 940 -330 0 0 {name=l89 sig_type=std_logic lab=DB}
C {lab_pin.sym} 940 -270 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1020 -300 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l91 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1020 -270 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 -300 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 0 {name=l93 sig_type=std_logic lab=RGP}
C {lab_pin.sym} 1100 -270 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1180 -300 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1180 -330 0 0 {name=l95 sig_type=std_logic lab=RGN}
C {lab_pin.sym} 1180 -270 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1260 -300 0 0 {name=CWL model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1260 -330 0 0 {name=l97 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 1260 -270 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1340 -300 0 0 {name=CWO model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1340 -330 0 0 {name=l99 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1340 -270 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -120 0 0 {name=MBPA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -90 0 1 {name=l101 sig_type=std_logic lab=SA}
C {lab_pin.sym} 680 -120 0 0 {name=l102 sig_type=std_logic lab=XA}
C {lab_pin.sym} 720 -150 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -120 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -20 0 0 {name=MBNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -50 0 1 {name=l105 sig_type=std_logic lab=SA}
C {lab_pin.sym} 680 -20 0 0 {name=l106 sig_type=std_logic lab=XA}
C {lab_pin.sym} 720 10 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -20 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 120 0 0 {name=MBPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 150 0 1 {name=l109 sig_type=std_logic lab=SB}
C {lab_pin.sym} 680 120 0 0 {name=l110 sig_type=std_logic lab=XB}
C {lab_pin.sym} 720 90 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 120 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 0 {name=MBNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l113 sig_type=std_logic lab=SB}
C {lab_pin.sym} 680 220 0 0 {name=l114 sig_type=std_logic lab=XB}
C {lab_pin.sym} 720 250 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 220 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {MBPA to MBNB: skewed inverters (NMOS 1u, PMOS 0.3u) load XA and XB alike in either latch state} 560 -200 0 0 0.3 0.3 {}
T {and ignore the common-mode dip before regeneration} 560 -170 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1000 -60 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 940 -80 0 0 {name=l117 sig_type=std_logic lab=SB}
C {lab_pin.sym} 940 -40 0 0 {name=l118 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1060 -60 0 1 {name=l119 sig_type=std_logic lab=OUT}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1000 160 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 940 140 0 0 {name=l120 sig_type=std_logic lab=SA}
C {lab_pin.sym} 940 180 0 0 {name=l121 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1060 160 0 1 {name=l122 sig_type=std_logic lab=QB}
T {x1, x2: NOR latch of the smallest kit gates; it holds OUT while the StrongARM resets} 940 205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1180 -120 0 0 {name=CWSA model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1180 -150 0 0 {name=l123 sig_type=std_logic lab=SA}
C {lab_pin.sym} 1180 -90 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1260 -120 0 0 {name=CWSB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1260 -150 0 0 {name=l125 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1260 -90 0 0 {name=l126 sig_type=std_logic lab=VSS}
