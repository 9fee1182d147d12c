* HOMAD first integrator

.include integrator_caps.spice

.subckt integrator1 INP INN SEL0 SEL1 SEL2 SEL3 X1P X1N VREFP VREFN VCM VCMI
+ PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB RST RSTB VBP VBPC VBN VBNC VDD VSS

* sampling units, each sharing its capacitor with one DAC element
xdac0 SEL0 PH1 PH1B PH2 PH2B INP INN VREFP VREFN BOTP0 BOTN0 VDD VSS dac_unit
xdac1 SEL1 PH1 PH1B PH2 PH2B INP INN VREFP VREFN BOTP1 BOTN1 VDD VSS dac_unit
xdac2 SEL2 PH1 PH1B PH2 PH2B INP INN VREFP VREFN BOTP2 BOTN2 VDD VSS dac_unit
xdac3 SEL3 PH1 PH1B PH2 PH2B INP INN VREFP VREFN BOTP3 BOTN3 VDD VSS dac_unit

* Cs1, one unit for each DAC element; each unit its own instance for its own mismatch draw
xcsp0 TOPP BOTP0 cap_cmim w={cap_unit_side} l={cap_unit_side}
xcsp1 TOPP BOTP1 cap_cmim w={cap_unit_side} l={cap_unit_side}
xcsp2 TOPP BOTP2 cap_cmim w={cap_unit_side} l={cap_unit_side}
xcsp3 TOPP BOTP3 cap_cmim w={cap_unit_side} l={cap_unit_side}
xcsn0 TOPN BOTN0 cap_cmim w={cap_unit_side} l={cap_unit_side}
xcsn1 TOPN BOTN1 cap_cmim w={cap_unit_side} l={cap_unit_side}
xcsn2 TOPN BOTN2 cap_cmim w={cap_unit_side} l={cap_unit_side}
xcsn3 TOPN BOTN3 cap_cmim w={cap_unit_side} l={cap_unit_side}

* top plates to VCMI in PH1E; a single NMOS passes 0.3 V, about 1.2 kOhm at ss_cold (scaled from the 4u switch)
xstp TOPP PH1E VCMI VSS sg13_lv_nmos w=2u l=0.13u
xstn TOPN PH1E VCMI VSS sg13_lv_nmos w=2u l=0.13u

* top plates to the virtual ground in PH2E
* 4u/0.13u is about 0.6 kOhm at 0.3 V at ss_cold 1.08 V, so with 0.25 pF it adds 0.15 ns
xsvp TOPP PH2E SUMP VSS sg13_lv_nmos w=4u l=0.13u
xsvn TOPN PH2E SUMN VSS sg13_lv_nmos w=4u l=0.13u

* Ci1
xcip SUMP X1P cap_cmim w={cap_unit_side} l={cap_unit_side} m={int1_ci_units}
xcin SUMN X1N cap_cmim w={cap_unit_side} l={cap_unit_side} m={int1_ci_units}

xota SUMP SUMN X1P X1N VCM PH1 PH1B PH2 PH2B RST VBP VBPC VBN VBNC VDD VSS ota

* explicit output load; b1 = 1/3 doubles OTA1's input-referred noise, which this load brings back down
xclp X1P VSS cap_cmim w={int1_load_side} l={int1_load_side}
xcln X1N VSS cap_cmim w={int1_load_side} l={int1_load_side}

* reset: OTA inputs to VCMI, outputs to VCM, so each Ci holds VCM - VCMI
* The output gates pass 0.6 V, so their NMOS is 0.5u long to conduct at ss_cold 1.08 V; reset needs no speed.
xrip SUMP RST VCMI VSS sg13_lv_nmos w=1u l=0.13u
xrin SUMN RST VCMI VSS sg13_lv_nmos w=1u l=0.13u
xronp X1P RST VCM VSS sg13_lv_nmos w=2u l=0.5u
xropp X1P RSTB VCM VDD sg13_lv_pmos w=2u l=0.3u
xronn X1N RST VCM VSS sg13_lv_nmos w=2u l=0.5u
xropn X1N RSTB VCM VDD sg13_lv_pmos w=2u l=0.3u

* estimated wiring
xwsp SUMP VSS cparasitic C=20f
xwsn SUMN VSS cparasitic C=20f
xwtp TOPP VSS cparasitic C=10f
xwtn TOPN VSS cparasitic C=10f
xwxp X1P VSS cparasitic C=20f
xwxn X1N VSS cparasitic C=20f
xwb0 BOTP0 VSS cparasitic C=5f
xwb1 BOTP1 VSS cparasitic C=5f
xwb2 BOTP2 VSS cparasitic C=5f
xwb3 BOTP3 VSS cparasitic C=5f
xwb4 BOTN0 VSS cparasitic C=5f
xwb5 BOTN1 VSS cparasitic C=5f
xwb6 BOTN2 VSS cparasitic C=5f
xwb7 BOTN3 VSS cparasitic C=5f
.ends integrator1
