v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC unit bottom-plate switches} -400 -900 0 0 0.6 0.6 {}
C {ipin.sym} -400 -760 0 0 {name=p1 lab=SEL}
C {ipin.sym} -400 -720 0 0 {name=p2 lab=PH1}
C {ipin.sym} -400 -680 0 0 {name=p3 lab=PH1B}
C {ipin.sym} -400 -640 0 0 {name=p4 lab=PH2}
C {ipin.sym} -400 -600 0 0 {name=p5 lab=PH2B}
C {ipin.sym} -400 -560 0 0 {name=p6 lab=INP}
C {ipin.sym} -400 -520 0 0 {name=p7 lab=INN}
C {ipin.sym} -400 -480 0 0 {name=p8 lab=VREFP}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=VREFN}
C {iopin.sym} -400 -400 0 0 {name=p10 lab=BOTP}
C {iopin.sym} -400 -360 0 0 {name=p11 lab=BOTN}
C {iopin.sym} -400 -320 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p13 lab=VSS}
T {sample: transmission gates to the input} 560 -700 0 0 0.3 0.3 {}
T {Long NMOS for its low threshold at ss_cold, short PMOS;} 560 -670 0 0 0.25 0.25 {}
T {about 5 kOhm worst case at mid-rail, ss_cold 1.08 V} 560 -645 0 0 0.25 0.25 {}
T {MN1 to MP2: 5 kOhm on the 62.5 fF unit is 0.3 ns, far inside PH1; the top plate opens} 580 -355 0 0 0.2 0.2 {}
T {first (PH1E), so their charge injection does not reach Cs1} 580 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -560 0 0 {name=MN1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -590 0 1 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 620 -560 0 0 {name=l15 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 660 -530 0 1 {name=l16 sig_type=std_logic lab=BOTP}
C {lab_pin.sym} 660 -560 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -560 0 0 {name=MP1 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -530 0 1 {name=l18 sig_type=std_logic lab=BOTP}
C {lab_pin.sym} 780 -560 0 0 {name=l19 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 820 -590 0 1 {name=l20 sig_type=std_logic lab=INP}
C {lab_pin.sym} 820 -560 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -400 0 0 {name=MN2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -430 0 1 {name=l22 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 -400 0 0 {name=l23 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 660 -370 0 1 {name=l24 sig_type=std_logic lab=BOTN}
C {lab_pin.sym} 660 -400 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MP2 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -370 0 1 {name=l26 sig_type=std_logic lab=BOTN}
C {lab_pin.sym} 780 -400 0 0 {name=l27 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 820 -430 0 1 {name=l28 sig_type=std_logic lab=INN}
C {lab_pin.sym} 820 -400 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {gate the select with PH2} 0 -300 0 0 0.3 0.3 {}
T {smallest kit gates: each output drives one switch gate of 2u or less and at most one inverter} 0 -270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 100 -200 0 0 {name=xgpp VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 40 -220 0 0 {name=l30 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 40 -180 0 0 {name=l31 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 160 -200 0 1 {name=l32 sig_type=std_logic lab=gpp}
T {low: BOTP to VREFP} 40 -155 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 -200 0 0 {name=xgnn VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 -200 0 0 {name=l33 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 340 -200 0 1 {name=l34 sig_type=std_logic lab=gnn}
T {high: BOTN to VREFN} 240 -155 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 100 0 0 0 {name=xgnp VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 40 -20 0 0 {name=l35 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 40 20 0 0 {name=l36 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 160 0 0 1 {name=l37 sig_type=std_logic lab=gnp}
T {high: BOTP to VREFN} 40 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 0 0 0 {name=xgpn VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 0 0 0 {name=l38 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 340 0 0 1 {name=l39 sig_type=std_logic lab=gpn}
T {low: BOTN to VREFP} 240 45 0 0 0.2 0.2 {}
T {integrate: single devices to the references} 560 -260 0 0 0.3 0.3 {}
T {about 0.15 ns with 62.5 fF at ss_cold 1.08 V} 560 -230 0 0 0.25 0.25 {}
T {MP3 to MN4: minimum L; VREFP (1.0 V) and VREFN (0.2 V) lie near the rails, so one PMOS or one NMOS} 580 125 0 0 0.2 0.2 {}
T {passes each, the PMOS wider for its lower mobility; with the virtual-ground switch's 0.15 ns} 580 145 0 0 0.2 0.2 {}
T {the pair stays well inside the 1 ns allowed at ss_cold 1.08 V} 580 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -120 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -90 0 1 {name=l40 sig_type=std_logic lab=BOTP}
C {lab_pin.sym} 620 -120 0 0 {name=l41 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 660 -150 0 1 {name=l42 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 660 -120 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -120 0 0 {name=MN3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -150 0 1 {name=l44 sig_type=std_logic lab=BOTP}
C {lab_pin.sym} 820 -120 0 0 {name=l45 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 860 -90 0 1 {name=l46 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 860 -120 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 80 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 110 0 1 {name=l48 sig_type=std_logic lab=BOTN}
C {lab_pin.sym} 620 80 0 0 {name=l49 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 660 50 0 1 {name=l50 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 660 80 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 80 0 0 {name=MN4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 50 0 1 {name=l52 sig_type=std_logic lab=BOTN}
C {lab_pin.sym} 820 80 0 0 {name=l53 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 860 110 0 1 {name=l54 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 860 80 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {estimated wire loads} 0 300 0 0 0.3 0.3 {}
T {1 fF on the short gate nets, 2 fF on BOTP and BOTN, which run out to the Cs1 units} 0 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 40 420 0 0 {name=CW0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 40 390 0 0 {name=l56 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 40 450 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 120 420 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 120 390 0 0 {name=l58 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 120 450 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 420 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 390 0 0 {name=l60 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 200 450 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 280 420 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 280 390 0 0 {name=l62 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 280 450 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 360 420 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 360 390 0 0 {name=l64 sig_type=std_logic lab=BOTP}
C {lab_pin.sym} 360 450 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 440 420 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 440 390 0 0 {name=l66 sig_type=std_logic lab=BOTN}
C {lab_pin.sym} 440 450 0 0 {name=l67 sig_type=std_logic lab=VSS}
