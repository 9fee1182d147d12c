* HOMAD modulator

.subckt homad INP INN VREFP VREFN VCM IBIAS CLK SPEED RST_N DOUT0 DOUT1 DOUT2 VDD VSS

xclk CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB LATCH VDD VSS clkgen
xbias IBIAS SPEED VBP VBPC VBN VBNC VDD VSS bias

* reset polarity; inv_2 because RST and RSTB reach the reset switches of both integrators and the CMFB presets
xrst1 RST RST_N VDD VSS sg13g2_inv_2
xrst2 RSTB RST VDD VSS sg13g2_inv_2

xint1 INP INN SEL0 SEL1 SEL2 SEL3 X1P X1N VREFP VREFN VCM VCMI
+ PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB RST RSTB VBP VBPC VBN VBNC VDD VSS integrator1
xint2 X1P X1N X2P X2N VCM VCMI
+ PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB RST RSTB VBP VBPC VBN VBNC VDD VSS integrator2

* feed-forward summer: the input goes straight to the quantizer
xsum INP INN X1P X1N X2P X2N VCM PH1 PH1B PH2 PH2B PH2E PH2EB SUMP SUMN VDD VSS summer
xquant SUMP SUMN LATCH PH2 PH2B PH2EB VBN VREFP VREFN VCMI THERM0 THERM1 THERM2 THERM3 VDD VSS quantizer

xdwa THERM0 THERM1 THERM2 THERM3 PH1 PH2 CLK RST_N SEL0 SEL1 SEL2 SEL3 DOUT0 DOUT1 DOUT2 VDD VSS dwa

* estimated wiring
xwrst RST VSS cparasitic C=10f
xwrstb RSTB VSS cparasitic C=10f
.ends homad
