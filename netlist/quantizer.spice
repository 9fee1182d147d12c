* Five-level quantizer
.subckt quantizer SUMP SUMN LATCH PH2 PH2B PH2EB VBN VREFP VREFN VCMI THERM0 THERM1 THERM2 THERM3 VDD VSS

* taps
xladder VREFP VREFN T1 T2 T3 T4 VCMI VSS ladder

* comparators, one instance each, thresholds -0.6, -0.2, +0.2, +0.6 on the loop scale
xcomp0 SUMP SUMN T4 T1 LATCH PH2 PH2B PH2EB VBN THERM0 VDD VSS comparator
xcomp1 SUMP SUMN T3 T2 LATCH PH2 PH2B PH2EB VBN THERM1 VDD VSS comparator
xcomp2 SUMP SUMN T2 T3 LATCH PH2 PH2B PH2EB VBN THERM2 VDD VSS comparator
xcomp3 SUMP SUMN T1 T4 LATCH PH2 PH2B PH2EB VBN THERM3 VDD VSS comparator

* summing node, tap and bias wiring to the four comparators
xwsump SUMP VSS cparasitic C=8f
xwsumn SUMN VSS cparasitic C=8f
xwlatch LATCH VSS cparasitic C=8f
xwvbn VBN VSS cparasitic C=8f
.ends
