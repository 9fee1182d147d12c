v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Non-overlapping phase generator} -400 -1140 0 0 0.6 0.6 {}
C {ipin.sym} -400 -1000 0 0 {name=p1 lab=CLK}
C {opin.sym} -400 -960 0 0 {name=p2 lab=PH1}
C {opin.sym} -400 -920 0 0 {name=p3 lab=PH1B}
C {opin.sym} -400 -880 0 0 {name=p4 lab=PH1E}
C {opin.sym} -400 -840 0 0 {name=p5 lab=PH1EB}
C {opin.sym} -400 -800 0 0 {name=p6 lab=PH2}
C {opin.sym} -400 -760 0 0 {name=p7 lab=PH2B}
C {opin.sym} -400 -720 0 0 {name=p8 lab=PH2E}
C {opin.sym} -400 -680 0 0 {name=p9 lab=PH2EB}
C {opin.sym} -400 -640 0 0 {name=p10 lab=LATCH}
C {iopin.sym} -400 -600 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p12 lab=VSS}
T {clock inversion} -200 -460 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -120 -380 0 0 {name=xckb VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -160 -380 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -80 -380 0 1 {name=l2 sig_type=std_logic lab=ckb}
T {four small gates} -180 -335 0 0 0.2 0.2 {}
T {phase 1 start: NOR of ckb and PH2, slow rise} 60 -860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -760 0 0 {name=MP1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -760 0 0 {name=l3 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 220 -790 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -760 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -730 0 1 {name=l6 sig_type=std_logic lab=ph1_stack}
T {wide, so the long device sets the rise} 240 -775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -660 0 0 {name=MP1B l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -660 0 0 {name=l7 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 220 -690 0 1 {name=l8 sig_type=std_logic lab=ph1_stack}
C {lab_pin.sym} 220 -660 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -630 0 1 {name=l10 sig_type=std_logic lab=ph1_ramp}
T {gap21 (PH2 fall to PH1 rise) with C1;} 240 -675 0 0 0.2 0.2 {}
T {of the lengths tried, 1 um spreads least over the corners} 240 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -540 0 0 {name=MN1A l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -540 0 0 {name=l11 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 220 -570 0 1 {name=l12 sig_type=std_logic lab=ph1_ramp}
C {lab_pin.sym} 220 -540 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -510 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {kit NOR2 size: resets the ramp in one gate delay} 240 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -440 0 0 {name=MN1B l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -440 0 0 {name=l15 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 220 -470 0 1 {name=l16 sig_type=std_logic lab=ph1_ramp}
C {lab_pin.sym} 220 -440 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -410 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {as MN1A} 240 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 -460 0 0 {name=C1 model=cap_cmim w=4.6e-6 l=4.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -490 0 0 {name=l19 sig_type=std_logic lab=ph1_ramp}
C {lab_pin.sym} 480 -430 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {about 32 fF: gap21 about 2.8 ns at tt, 1.7 ns at ff_cold} 420 -415 0 0 0.2 0.2 {}
T {phase 1 early pair} 600 -860 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 680 -780 0 0 {name=xph1eb VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 640 -780 0 0 {name=l21 sig_type=std_logic lab=ph1_ramp}
C {lab_pin.sym} 720 -780 0 1 {name=l22 sig_type=std_logic lab=PH1EB}
T {100 fF load} 620 -735 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 880 -780 0 0 {name=xph1e VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 840 -780 0 0 {name=l23 sig_type=std_logic lab=PH1EB}
C {lab_pin.sym} 920 -780 0 1 {name=l24 sig_type=std_logic lab=PH1E}
T {100 fF load} 820 -735 0 0 0.2 0.2 {}
T {phase 1 late pair: slow rise of ph1_late sets ph1e_lead} 600 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -560 0 0 {name=MR1P l=0.31u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -560 0 0 {name=l25 sig_type=std_logic lab=ph1_ramp}
C {lab_pin.sym} 700 -590 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -560 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -530 0 1 {name=l28 sig_type=std_logic lab=ph1_late}
T {weak: charges the xph1 and xs1 gates} 720 -575 0 0 0.2 0.2 {}
T {in 0.5 to 1 ns} 720 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -460 0 0 {name=MR1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -460 0 0 {name=l29 sig_type=std_logic lab=ph1_ramp}
C {lab_pin.sym} 700 -490 0 1 {name=l30 sig_type=std_logic lab=ph1_late}
C {lab_pin.sym} 700 -460 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -430 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {strong: low trip, so PH1 rises with PH1E} 720 -475 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1080 -560 0 0 {name=xph1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1040 -560 0 0 {name=l33 sig_type=std_logic lab=ph1_late}
C {lab_pin.sym} 1120 -560 0 1 {name=l34 sig_type=std_logic lab=PH1}
T {250 fF load plus DAC switch gates} 1020 -515 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1080 -440 0 0 {name=xs1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1040 -440 0 0 {name=l35 sig_type=std_logic lab=ph1_late}
C {lab_pin.sym} 1120 -440 0 1 {name=l36 sig_type=std_logic lab=ph1_sharp}
T {fast, so PH1B is within 0.1 ns of PH1} 1020 -395 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1280 -440 0 0 {name=xph1b VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1240 -440 0 0 {name=l37 sig_type=std_logic lab=ph1_sharp}
C {lab_pin.sym} 1320 -440 0 1 {name=l38 sig_type=std_logic lab=PH1B}
T {250 fF load} 1220 -395 0 0 0.2 0.2 {}
T {phase 2 start: NOR of CLK and PH1, slow rise} 60 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=MP2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -120 0 0 {name=l39 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 -150 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -120 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -90 0 1 {name=l42 sig_type=std_logic lab=ph2_stack}
T {as MP1A} 240 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -20 0 0 {name=MP2B l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -20 0 0 {name=l43 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 220 -50 0 1 {name=l44 sig_type=std_logic lab=ph2_stack}
C {lab_pin.sym} 220 -20 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 10 0 1 {name=l46 sig_type=std_logic lab=ph2_ramp}
T {decision gap (gap12) with MC2} 240 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN2A l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l47 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 70 0 1 {name=l48 sig_type=std_logic lab=ph2_ramp}
C {lab_pin.sym} 220 100 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 130 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {as MN1A} 240 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN2B l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l51 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 220 170 0 1 {name=l52 sig_type=std_logic lab=ph2_ramp}
C {lab_pin.sym} 220 200 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 230 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {as MN1A} 240 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 180 0 0 {name=MC2 l=3.8u w=3.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 180 0 0 {name=l55 sig_type=std_logic lab=ph2_ramp}
C {lab_pin.sym} 500 150 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 180 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 210 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {MOS capacitor, not MIM: it loads the ramp only} 380 240 0 0 0.2 0.2 {}
T {above its threshold, which is high at ss and low at ff,} 380 260 0 0 0.2 0.2 {}
T {so gap12 spreads 2:1 from ff_cold to ss_cold (2.5:1 with a MIM)} 380 280 0 0 0.2 0.2 {}
T {phase 2 early pair} 600 -220 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 680 -140 0 0 {name=xph2eb VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 640 -140 0 0 {name=l59 sig_type=std_logic lab=ph2_ramp}
C {lab_pin.sym} 720 -140 0 1 {name=l60 sig_type=std_logic lab=PH2EB}
T {100 fF load} 620 -95 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 880 -140 0 0 {name=xph2e VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 840 -140 0 0 {name=l61 sig_type=std_logic lab=PH2EB}
C {lab_pin.sym} 920 -140 0 1 {name=l62 sig_type=std_logic lab=PH2E}
T {100 fF load} 820 -95 0 0 0.2 0.2 {}
T {phase 2 late pair} 600 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 80 0 0 {name=MR2P l=0.31u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 80 0 0 {name=l63 sig_type=std_logic lab=ph2_ramp}
C {lab_pin.sym} 700 50 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 80 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 110 0 1 {name=l66 sig_type=std_logic lab=ph2_late}
T {as MR1P} 720 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 180 0 0 {name=MR2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 180 0 0 {name=l67 sig_type=std_logic lab=ph2_ramp}
C {lab_pin.sym} 700 150 0 1 {name=l68 sig_type=std_logic lab=ph2_late}
C {lab_pin.sym} 700 180 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 210 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {as MR1N} 720 165 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1080 80 0 0 {name=xph2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1040 80 0 0 {name=l71 sig_type=std_logic lab=ph2_late}
C {lab_pin.sym} 1120 80 0 1 {name=l72 sig_type=std_logic lab=PH2}
T {250 fF load plus DAC gates} 1020 125 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1080 200 0 0 {name=xs2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1040 200 0 0 {name=l73 sig_type=std_logic lab=ph2_late}
C {lab_pin.sym} 1120 200 0 1 {name=l74 sig_type=std_logic lab=ph2_sharp}
T {as xs1} 1020 245 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1280 200 0 0 {name=xph2b VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1240 200 0 0 {name=l75 sig_type=std_logic lab=ph2_sharp}
C {lab_pin.sym} 1320 200 0 1 {name=l76 sig_type=std_logic lab=PH2B}
T {250 fF load} 1220 245 0 0 0.2 0.2 {}
T {comparator clock: NAND of PH1B, ckb and PH2B} 60 380 0 0 0.3 0.3 {}
T {LATCH rises as PH1 falls and falls about 3 ns into PH2, while PH2E still holds the summer} 60 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=ML1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l77 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 220 470 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 500 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 530 0 1 {name=l80 sig_type=std_logic lab=latch_ramp}
T {holds LATCH low in PH1} 240 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=ML2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l81 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 420 470 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 500 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 530 0 1 {name=l84 sig_type=std_logic lab=latch_ramp}
T {holds LATCH low in gap21} 440 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=ML3P l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l85 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 620 470 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 500 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 530 0 1 {name=l88 sig_type=std_logic lab=latch_ramp}
T {long, as MP1B: LATCH falls about 3 ns after PH2 rises} 640 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 620 0 0 {name=ML1N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 620 0 0 {name=l89 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 220 590 0 1 {name=l90 sig_type=std_logic lab=latch_ramp}
C {lab_pin.sym} 220 620 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 650 0 1 {name=l92 sig_type=std_logic lab=latch_stack1}
T {LATCH rises 0.25 to 0.7 ns after PH1 falls} 240 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 720 0 0 {name=ML2N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 720 0 0 {name=l93 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 220 690 0 1 {name=l94 sig_type=std_logic lab=latch_stack1}
C {lab_pin.sym} 220 720 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 750 0 1 {name=l96 sig_type=std_logic lab=latch_stack2}
T {as ML1N} 240 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 820 0 0 {name=ML3N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 820 0 0 {name=l97 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 220 790 0 1 {name=l98 sig_type=std_logic lab=latch_stack2}
C {lab_pin.sym} 220 820 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 850 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {as ML1N} 240 805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 640 0 0 {name=C3 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 610 0 0 {name=l101 sig_type=std_logic lab=latch_ramp}
C {lab_pin.sym} 480 670 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {about 38 fF, with ML3P} 420 685 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 880 620 0 0 {name=xlatch VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 840 620 0 0 {name=l103 sig_type=std_logic lab=latch_ramp}
C {lab_pin.sym} 920 620 0 1 {name=l104 sig_type=std_logic lab=LATCH}
T {four comparators, 60 fF} 820 665 0 0 0.2 0.2 {}
T {estimated wire loads} -200 960 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -160 1040 0 0 {name=CW0 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -160 1010 0 0 {name=l105 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -160 1070 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -80 1040 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -80 1010 0 0 {name=l107 sig_type=std_logic lab=ph1_ramp}
C {lab_pin.sym} -80 1070 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l109 sig_type=std_logic lab=ph2_ramp}
C {lab_pin.sym} 0 1070 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 80 1040 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 80 1010 0 0 {name=l111 sig_type=std_logic lab=ph1_late}
C {lab_pin.sym} 80 1070 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 1040 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 160 1010 0 0 {name=l113 sig_type=std_logic lab=ph2_late}
C {lab_pin.sym} 160 1070 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 1040 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 1010 0 0 {name=l115 sig_type=std_logic lab=ph1_sharp}
C {lab_pin.sym} 240 1070 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 1040 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l117 sig_type=std_logic lab=ph2_sharp}
C {lab_pin.sym} 320 1070 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1040 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 1010 0 0 {name=l119 sig_type=std_logic lab=latch_ramp}
C {lab_pin.sym} 400 1070 0 0 {name=l120 sig_type=std_logic lab=VSS}
