* HOMAD second integrator

.include integrator_caps.spice

.subckt integrator2 X1P X1N X2P X2N VCM VCMI
+ PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB RST RSTB VBP VBPC VBN VBNC VDD VSS

* Cs2, bottom plate to x1 in PH1 and to VCM in PH2
xcsp TOPP BOTP cap_cmim w={cap_unit_side} l={cap_unit_side} m={int2_cs_units}
xcsn TOPN BOTN cap_cmim w={cap_unit_side} l={cap_unit_side} m={int2_cs_units}

* bottom-plate transmission gates; L = 0.5u NMOS still conducts at 0.6 V at ss_cold 1.08 V, and 4u NMOS with
* 4u PMOS give about 5 kOhm there, 1.2 ns with Cs2
xs1np X1P PH1 BOTP VSS sg13_lv_nmos w=4u l=0.5u
xs1pp X1P PH1B BOTP VDD sg13_lv_pmos w=4u l=0.3u
xs1nn X1N PH1 BOTN VSS sg13_lv_nmos w=4u l=0.5u
xs1pn X1N PH1B BOTN VDD sg13_lv_pmos w=4u l=0.3u
xs2np VCM PH2 BOTP VSS sg13_lv_nmos w=4u l=0.5u
xs2pp VCM PH2B BOTP VDD sg13_lv_pmos w=4u l=0.3u
xs2nn VCM PH2 BOTN VSS sg13_lv_nmos w=4u l=0.5u
xs2pn VCM PH2B BOTN VDD sg13_lv_pmos w=4u l=0.3u

* top plates: VCMI in PH1E, virtual ground in PH2E
xstp TOPP PH1E VCMI VSS sg13_lv_nmos w=2u l=0.13u
xstn TOPN PH1E VCMI VSS sg13_lv_nmos w=2u l=0.13u
xsvp TOPP PH2E SUMP VSS sg13_lv_nmos w=2u l=0.13u
xsvn TOPN PH2E SUMN VSS sg13_lv_nmos w=2u l=0.13u

* Ci2
xcip SUMP X2P cap_cmim w={cap_unit_side} l={cap_unit_side} m={int2_ci_units}
xcin SUMN X2N cap_cmim w={cap_unit_side} l={cap_unit_side} m={int2_ci_units}

xota SUMP SUMN X2P X2N VCM PH1 PH1B PH2 PH2B RST VBP VBPC VBN VBNC VDD VSS ota

* explicit output load; keeps the hold-phase margin where Cs2 leaves the loop
xclp X2P VSS cap_cmim w={int2_load_side} l={int2_load_side}
xcln X2N VSS cap_cmim w={int2_load_side} l={int2_load_side}

* reset: OTA inputs to VCMI, outputs to VCM; output gates 0.5u long, as in the first integrator
xrip SUMP RST VCMI VSS sg13_lv_nmos w=1u l=0.13u
xrin SUMN RST VCMI VSS sg13_lv_nmos w=1u l=0.13u
xronp X2P RST VCM VSS sg13_lv_nmos w=2u l=0.5u
xropp X2P RSTB VCM VDD sg13_lv_pmos w=2u l=0.3u
xronn X2N RST VCM VSS sg13_lv_nmos w=2u l=0.5u
xropn X2N RSTB VCM VDD sg13_lv_pmos w=2u l=0.3u

* estimated wiring
xwsp SUMP VSS cparasitic C=15f
xwsn SUMN VSS cparasitic C=15f
xwtp TOPP VSS cparasitic C=5f
xwtn TOPN VSS cparasitic C=5f
xwbp BOTP VSS cparasitic C=10f
xwbn BOTN VSS cparasitic C=10f
xwxp X2P VSS cparasitic C=20f
xwxn X2N VSS cparasitic C=20f
.ends integrator2
