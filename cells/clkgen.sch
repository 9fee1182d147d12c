v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Non-overlapping phase generator} -200 -1060 0 0 0.5 0.5 {}
C {ipin.sym} -180 -980 0 0 {name=p1 lab=CLK}
C {opin.sym} 2180 -980 0 0 {name=p2 lab=PH1}
C {opin.sym} 2180 -940 0 0 {name=p3 lab=PH1B}
C {opin.sym} 2180 -900 0 0 {name=p4 lab=PH1E}
C {opin.sym} 2180 -860 0 0 {name=p5 lab=PH1EB}
C {opin.sym} 2180 -820 0 0 {name=p6 lab=PH2}
C {opin.sym} 2180 -780 0 0 {name=p7 lab=PH2B}
C {opin.sym} 2180 -740 0 0 {name=p8 lab=PH2E}
C {opin.sym} 2180 -700 0 0 {name=p9 lab=PH2EB}
C {opin.sym} 2180 -660 0 0 {name=p10 lab=LATCH}
C {iopin.sym} -180 -1020 0 0 {name=p11 lab=VDD}
C {iopin.sym} -180 1000 0 0 {name=p12 lab=VSS}
T {input buffer} -140 -640 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -60 -560 0 0 {name=xckb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -100 -560 0 0 {name=l13 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -20 -560 0 1 {name=l14 sig_type=std_logic lab=ckb}
T {unit load on the clock pin} -100 -530 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -60 -440 0 0 {name=xck VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -100 -440 0 0 {name=l15 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 -440 0 1 {name=l16 sig_type=std_logic lab=ck}
T {drives the core and LATCH} -100 -410 0 0 0.3 0.3 {}
T {cross-coupled NOR core} 120 -640 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 220 -500 0 0 {name=xe1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 -520 0 0 {name=l17 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 160 -480 0 0 {name=l18 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 280 -500 0 1 {name=l19 sig_type=std_logic lab=e1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 220 500 0 0 {name=xe2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 480 0 0 {name=l20 sig_type=std_logic lab=ck}
C {lab_pin.sym} 160 520 0 0 {name=l21 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 280 500 0 1 {name=l22 sig_type=std_logic lab=e2}
T {phase 1: late edge through RC} 420 -720 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 480 -640 0 0 {name=xe1n VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 -640 0 0 {name=l23 sig_type=std_logic lab=e1}
C {lab_pin.sym} 520 -640 0 1 {name=l24 sig_type=std_logic lab=e1n}
T {stiff driver, so the RC sets the delay} 440 -610 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 640 -600 0 0 {name=R1 w=0.5e-6 l=13.28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -630 0 0 {name=l25 sig_type=std_logic lab=e1n}
C {lab_pin.sym} 640 -570 0 0 {name=l26 sig_type=std_logic lab=e1rc}
T {lead delay, about 7.0 kOhm} 660 -610 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 740 -560 0 0 {name=C1 model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 740 -590 0 0 {name=l27 sig_type=std_logic lab=e1rc}
C {lab_pin.sym} 740 -530 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {one 62.5 fF unit} 760 -570 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 880 -640 0 0 {name=xe1d VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 820 -660 0 0 {name=l29 sig_type=std_logic lab=e1rc}
C {lab_pin.sym} 820 -620 0 0 {name=l30 sig_type=std_logic lab=e1rc}
C {lab_pin.sym} 940 -640 0 1 {name=l31 sig_type=std_logic lab=e1d}
T {NAND2 as inverter, higher trip point} 840 -610 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1060 -620 0 0 {name=xl1n VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1000 -640 0 0 {name=l32 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1000 -600 0 0 {name=l33 sig_type=std_logic lab=e1d}
C {lab_pin.sym} 1120 -620 0 1 {name=l34 sig_type=std_logic lab=l1n}
T {falls with e, rises after the lead} 1020 -590 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1260 -620 0 0 {name=xl1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1220 -620 0 0 {name=l35 sig_type=std_logic lab=l1n}
C {lab_pin.sym} 1300 -620 0 1 {name=l36 sig_type=std_logic lab=l1}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1440 -660 0 0 {name=xl1b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1400 -660 0 0 {name=l37 sig_type=std_logic lab=l1}
C {lab_pin.sym} 1480 -660 0 1 {name=l38 sig_type=std_logic lab=l1b}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1640 -660 0 0 {name=xph1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1600 -660 0 0 {name=l39 sig_type=std_logic lab=l1b}
C {lab_pin.sym} 1680 -660 0 1 {name=l40 sig_type=std_logic lab=PH1}
T {250 fF load} 1600 -630 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1640 -560 0 0 {name=xph1b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1600 -560 0 0 {name=l41 sig_type=std_logic lab=l1}
C {lab_pin.sym} 1680 -560 0 1 {name=l42 sig_type=std_logic lab=PH1B}
T {250 fF load} 1600 -530 0 0 0.3 0.3 {}
T {phase 1: early copy, same gates as the late path} 420 -460 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1060 -380 0 0 {name=xm1n VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1000 -400 0 0 {name=l43 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1000 -360 0 0 {name=l44 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1120 -380 0 1 {name=l45 sig_type=std_logic lab=m1n}
T {matches the late NOR} 1020 -350 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1260 -380 0 0 {name=xm1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1220 -380 0 0 {name=l46 sig_type=std_logic lab=m1n}
C {lab_pin.sym} 1300 -380 0 1 {name=l47 sig_type=std_logic lab=m1}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1440 -420 0 0 {name=xm1b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1400 -420 0 0 {name=l48 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1480 -420 0 1 {name=l49 sig_type=std_logic lab=m1b}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1640 -420 0 0 {name=xph1e VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1600 -420 0 0 {name=l50 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 1680 -420 0 1 {name=l51 sig_type=std_logic lab=PH1E}
T {100 fF load} 1600 -390 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1640 -320 0 0 {name=xph1eb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1600 -320 0 0 {name=l52 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1680 -320 0 1 {name=l53 sig_type=std_logic lab=PH1EB}
T {100 fF load} 1600 -290 0 0 0.3 0.3 {}
T {phase 2: late edge through RC} 420 280 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 480 360 0 0 {name=xe2n VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 360 0 0 {name=l54 sig_type=std_logic lab=e2}
C {lab_pin.sym} 520 360 0 1 {name=l55 sig_type=std_logic lab=e2n}
T {stiff driver, so the RC sets the delay} 440 390 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 640 400 0 0 {name=R2 w=0.5e-6 l=13.28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 370 0 0 {name=l56 sig_type=std_logic lab=e2n}
C {lab_pin.sym} 640 430 0 0 {name=l57 sig_type=std_logic lab=e2rc}
T {lead delay, about 7.0 kOhm} 660 390 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 740 440 0 0 {name=C2 model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 740 410 0 0 {name=l58 sig_type=std_logic lab=e2rc}
C {lab_pin.sym} 740 470 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {one 62.5 fF unit} 760 430 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 880 360 0 0 {name=xe2d VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 820 340 0 0 {name=l60 sig_type=std_logic lab=e2rc}
C {lab_pin.sym} 820 380 0 0 {name=l61 sig_type=std_logic lab=e2rc}
C {lab_pin.sym} 940 360 0 1 {name=l62 sig_type=std_logic lab=e2d}
T {NAND2 as inverter, higher trip point} 840 390 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1060 380 0 0 {name=xl2n VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1000 360 0 0 {name=l63 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1000 400 0 0 {name=l64 sig_type=std_logic lab=e2d}
C {lab_pin.sym} 1120 380 0 1 {name=l65 sig_type=std_logic lab=l2n}
T {falls with e, rises after the lead} 1020 410 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1260 380 0 0 {name=xl2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1220 380 0 0 {name=l66 sig_type=std_logic lab=l2n}
C {lab_pin.sym} 1300 380 0 1 {name=l67 sig_type=std_logic lab=l2}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1440 340 0 0 {name=xl2b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1400 340 0 0 {name=l68 sig_type=std_logic lab=l2}
C {lab_pin.sym} 1480 340 0 1 {name=l69 sig_type=std_logic lab=l2b}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1640 340 0 0 {name=xph2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1600 340 0 0 {name=l70 sig_type=std_logic lab=l2b}
C {lab_pin.sym} 1680 340 0 1 {name=l71 sig_type=std_logic lab=PH2}
T {250 fF load} 1600 370 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1640 440 0 0 {name=xph2b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1600 440 0 0 {name=l72 sig_type=std_logic lab=l2}
C {lab_pin.sym} 1680 440 0 1 {name=l73 sig_type=std_logic lab=PH2B}
T {250 fF load} 1600 470 0 0 0.3 0.3 {}
T {phase 2: early copy, same gates as the late path} 420 540 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1060 620 0 0 {name=xm2n VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1000 600 0 0 {name=l74 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1000 640 0 0 {name=l75 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1120 620 0 1 {name=l76 sig_type=std_logic lab=m2n}
T {matches the late NOR} 1020 650 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1260 620 0 0 {name=xm2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1220 620 0 0 {name=l77 sig_type=std_logic lab=m2n}
C {lab_pin.sym} 1300 620 0 1 {name=l78 sig_type=std_logic lab=m2}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1440 580 0 0 {name=xm2b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1400 580 0 0 {name=l79 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1480 580 0 1 {name=l80 sig_type=std_logic lab=m2b}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1640 580 0 0 {name=xph2e VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1600 580 0 0 {name=l81 sig_type=std_logic lab=m2b}
C {lab_pin.sym} 1680 580 0 1 {name=l82 sig_type=std_logic lab=PH2E}
T {100 fF load} 1600 610 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1640 680 0 0 {name=xph2eb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1600 680 0 0 {name=l83 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1680 680 0 1 {name=l84 sig_type=std_logic lab=PH2EB}
T {100 fF load} 1600 710 0 0 0.3 0.3 {}
T {gap 1 to 2: PH1 back to the phase 2 NOR} 1840 -40 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1900 40 0 0 {name=xg1a VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1860 40 0 0 {name=l85 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1940 40 0 1 {name=l86 sig_type=std_logic lab=g1a}
C {sg13g2_pr/rppd.sym} 2040 80 0 0 {name=R3 w=0.5e-6 l=61e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 50 0 0 {name=l87 sig_type=std_logic lab=g1a}
C {lab_pin.sym} 2040 110 0 0 {name=l88 sig_type=std_logic lab=g1rc}
T {decision gap, about 31.5 kOhm} 2060 70 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2140 120 0 0 {name=C3 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2140 90 0 0 {name=l89 sig_type=std_logic lab=g1rc}
C {lab_pin.sym} 2140 150 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {about 125 fF} 2160 110 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2260 40 0 0 {name=xfb1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2220 40 0 0 {name=l91 sig_type=std_logic lab=g1rc}
C {lab_pin.sym} 2300 40 0 1 {name=l92 sig_type=std_logic lab=fb1}
T {gap 2 to 1: PH2 back to the phase 1 NOR} 1840 200 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1900 280 0 0 {name=xg2a VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1860 280 0 0 {name=l93 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1940 280 0 1 {name=l94 sig_type=std_logic lab=g2a}
C {sg13g2_pr/rppd.sym} 2040 320 0 0 {name=R4 w=0.5e-6 l=34e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 290 0 0 {name=l95 sig_type=std_logic lab=g2a}
C {lab_pin.sym} 2040 350 0 0 {name=l96 sig_type=std_logic lab=g2rc}
T {non-overlap gap, about 17.6 kOhm} 2060 310 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2140 360 0 0 {name=C4 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2140 330 0 0 {name=l97 sig_type=std_logic lab=g2rc}
C {lab_pin.sym} 2140 390 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {about 125 fF} 2160 350 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2260 280 0 0 {name=xfb2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2220 280 0 0 {name=l99 sig_type=std_logic lab=g2rc}
C {lab_pin.sym} 2300 280 0 1 {name=l100 sig_type=std_logic lab=fb2}
T {comparator clock: high only after PH1 has fallen} 1840 -360 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 1960 -280 0 0 {name=xln VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1900 -320 0 0 {name=l101 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1900 -280 0 0 {name=l102 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1900 -240 0 0 {name=l103 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 2020 -280 0 1 {name=l104 sig_type=std_logic lab=ln}
T {rises as PH1 falls; fb2 ends it a gap into PH2, while PH2E still holds the summer} 1920 -250 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 2160 -280 0 0 {name=xlatch VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2120 -280 0 0 {name=l105 sig_type=std_logic lab=ln}
C {lab_pin.sym} 2200 -280 0 1 {name=l106 sig_type=std_logic lab=LATCH}
T {four comparators, 60 fF} 2120 -250 0 0 0.3 0.3 {}
T {estimated wire loads} -140 760 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -100 860 0 0 {name=CW0 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -100 830 0 0 {name=l107 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -100 890 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 860 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 830 0 0 {name=l109 sig_type=std_logic lab=ck}
C {lab_pin.sym} 0 890 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 860 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 830 0 0 {name=l111 sig_type=std_logic lab=e1}
C {lab_pin.sym} 100 890 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 860 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 830 0 0 {name=l113 sig_type=std_logic lab=e2}
C {lab_pin.sym} 200 890 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 860 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 830 0 0 {name=l115 sig_type=std_logic lab=e1rc}
C {lab_pin.sym} 300 890 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 860 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 830 0 0 {name=l117 sig_type=std_logic lab=e2rc}
C {lab_pin.sym} 400 890 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 860 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 830 0 0 {name=l119 sig_type=std_logic lab=l1n}
C {lab_pin.sym} 500 890 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 860 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 830 0 0 {name=l121 sig_type=std_logic lab=l2n}
C {lab_pin.sym} 600 890 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 860 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 700 830 0 0 {name=l123 sig_type=std_logic lab=l1}
C {lab_pin.sym} 700 890 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 860 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 830 0 0 {name=l125 sig_type=std_logic lab=l2}
C {lab_pin.sym} 800 890 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 860 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 830 0 0 {name=l127 sig_type=std_logic lab=l1b}
C {lab_pin.sym} 900 890 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 860 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 830 0 0 {name=l129 sig_type=std_logic lab=l2b}
C {lab_pin.sym} 1000 890 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 860 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 830 0 0 {name=l131 sig_type=std_logic lab=m1n}
C {lab_pin.sym} 1100 890 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 860 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 830 0 0 {name=l133 sig_type=std_logic lab=m2n}
C {lab_pin.sym} 1200 890 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 860 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 830 0 0 {name=l135 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1300 890 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 860 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 830 0 0 {name=l137 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1400 890 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 860 0 0 {name=CW16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 830 0 0 {name=l139 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 1500 890 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 860 0 0 {name=CW17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 830 0 0 {name=l141 sig_type=std_logic lab=m2b}
C {lab_pin.sym} 1600 890 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 860 0 0 {name=CW18 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1700 830 0 0 {name=l143 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 1700 890 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 860 0 0 {name=CW19 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1800 830 0 0 {name=l145 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 1800 890 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 860 0 0 {name=CW20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1900 830 0 0 {name=l147 sig_type=std_logic lab=g1rc}
C {lab_pin.sym} 1900 890 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 860 0 0 {name=CW21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 830 0 0 {name=l149 sig_type=std_logic lab=g2rc}
C {lab_pin.sym} 2000 890 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 860 0 0 {name=CW22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 830 0 0 {name=l151 sig_type=std_logic lab=ln}
C {lab_pin.sym} 2100 890 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {fb1 and fb2 cross the cell} -140 940 0 0 0.3 0.3 {}
