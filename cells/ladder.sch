v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference ladder} -400 -1040 0 0 0.6 0.6 {}
C {ipin.sym} -400 -800 0 0 {name=p1 lab=VREFP}
C {ipin.sym} -400 -760 0 0 {name=p2 lab=VREFN}
C {opin.sym} -400 -720 0 0 {name=p3 lab=T1}
C {opin.sym} -400 -680 0 0 {name=p4 lab=T2}
C {opin.sym} -400 -640 0 0 {name=p5 lab=T3}
C {opin.sym} -400 -600 0 0 {name=p6 lab=T4}
C {opin.sym} -400 -560 0 0 {name=p7 lab=VCMI}
C {iopin.sym} -400 -520 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=R11 w=1u l=18.746u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -830 0 0 {name=l9 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 0 -770 0 0 {name=l10 sig_type=std_logic lab=VREFP_1}
C {sg13g2_pr/rppd.sym} 0 -700 0 0 {name=R12 w=1u l=18.746u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -730 0 0 {name=l11 sig_type=std_logic lab=VREFP_1}
C {lab_pin.sym} 0 -670 0 0 {name=l12 sig_type=std_logic lab=VREFP_2}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=R13 w=1u l=18.746u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -630 0 0 {name=l13 sig_type=std_logic lab=VREFP_2}
C {lab_pin.sym} 0 -570 0 0 {name=l14 sig_type=std_logic lab=T1}
C {sg13g2_pr/cap_cmim.sym} 200 -550 0 0 {name=CDT1 model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -580 0 0 {name=l15 sig_type=std_logic lab=T1}
C {lab_pin.sym} 200 -520 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -500 0 0 {name=R21 w=1u l=3.063u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -530 0 0 {name=l17 sig_type=std_logic lab=T1}
C {lab_pin.sym} 0 -470 0 0 {name=l18 sig_type=std_logic lab=T2}
C {sg13g2_pr/cap_cmim.sym} 200 -450 0 0 {name=CDT2 model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -480 0 0 {name=l19 sig_type=std_logic lab=T2}
C {lab_pin.sym} 200 -420 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R31 w=1u l=3.063u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l21 sig_type=std_logic lab=T2}
C {lab_pin.sym} 0 -370 0 0 {name=l22 sig_type=std_logic lab=T3}
C {sg13g2_pr/cap_cmim.sym} 200 -350 0 0 {name=CDT3 model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -380 0 0 {name=l23 sig_type=std_logic lab=T3}
C {lab_pin.sym} 200 -320 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R41 w=1u l=3.063u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l25 sig_type=std_logic lab=T3}
C {lab_pin.sym} 0 -270 0 0 {name=l26 sig_type=std_logic lab=T4}
C {sg13g2_pr/cap_cmim.sym} 200 -250 0 0 {name=CDT4 model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -280 0 0 {name=l27 sig_type=std_logic lab=T4}
C {lab_pin.sym} 200 -220 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R51 w=1u l=20.50u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l29 sig_type=std_logic lab=T4}
C {lab_pin.sym} 0 -170 0 0 {name=l30 sig_type=std_logic lab=T4_1}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R52 w=1u l=20.50u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l31 sig_type=std_logic lab=T4_1}
C {lab_pin.sym} 0 -70 0 0 {name=l32 sig_type=std_logic lab=VCMI}
C {sg13g2_pr/cap_cmim.sym} 200 -50 0 0 {name=CDVCMI model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -80 0 0 {name=l33 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 200 -20 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R61 w=1u l=15.206u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l35 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 0 30 0 0 {name=l36 sig_type=std_logic lab=VREFN}
T {rppd W=1u, lengths set the taps from the measured thresholds; body to VSS} 60 -900 0 0 0.3 0.3 {}
T {Tap decoupling >= 0.5 pF MIM} 60 -870 0 0 0.3 0.3 {}
T {R11 to R61: 122 um in all, about 32 kOhm, so 25 uA flows across the 0.8 V reference} 740 -810 0 0 0.2 0.2 {}
T {R11 to R13 (above T1) and R51, R52 (below T4) center the four taps on 0.6 V,} 740 -650 0 0 0.2 0.2 {}
T {the comparators' input common mode} 740 -630 0 0 0.2 0.2 {}
T {R21, R31, R41: equal, T2 - T3 about 21.5 mV and T1 - T4 about 64.5 mV at kit nominal} 740 -410 0 0 0.2 0.2 {}
T {CDT1 to CDT4: 0.5 pF; each PH2 edge moves a reference gate of about 2 fF between two taps, a step under 0.2 mV;} 740 -260 0 0 0.2 0.2 {}
T {about 8 kOhm of ladder behind each tap gives a 4.6 ns time constant, ten of them in PH1} 740 -240 0 0 0.2 0.2 {}
T {CDVCMI: 1 pF, twice a tap's, because both integrators switch their top plates onto VCMI in PH1E} 740 -60 0 0 0.2 0.2 {}
T {R61: 4 kOhm of the 32, so VCMI sits 0.1 V above VREFN, at 0.3 V} 740 -10 0 0 0.2 0.2 {}
