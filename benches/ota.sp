OTA DC gain in the integrating-phase networks

.include ../netlist/integrator_caps.spice

.param vcmi = {vrefn + (vrefp - vrefn) / 8}

* supplies, references and bias current
VDD vdd 0 {vdd}
VDD1 vdd1 0 {vdd}
VDD2 vdd2 0 {vdd}
VDDB vddb 0 {vdd}
VSS vss 0 0
VCM vcm 0 {vcm}
VCMI vcmi 0 {vcmi}
IBIAS 0 ibias {ibias}
RBIAS ibias 0 10meg
VSPEED speed0 0 {speed * vdd}
RSPEED speed0 speed 50

* phases held in PH2
VPH1 ph1_0 0 0
VPH1B ph1b_0 0 {vdd}
VPH2 ph2_0 0 {vdd}
VPH2B ph2b_0 0 0
RPH1 ph1_0 ph1 50
RPH1B ph1b_0 ph1b 50
RPH2 ph2_0 ph2 50
RPH2B ph2b_0 ph2b 50

* references of the DAC switches, one pair a side, excited in antiphase
VRPP vrpp 0 {vrefp} ac 0.5
VRNP vrnp 0 {vrefn} ac 0.5
VRPN vrpn 0 {vrefp} ac 0.5 180
VRNN vrnn 0 {vrefn} ac 0.5 180
VCMP vcmp 0 {vcm} ac 0.5
VCMN vcmn 0 {vcm} ac 0.5 180

* first integrator side in PH2: four Cs units on held DAC and top-plate switches, Ci, load
.subckt int1_side sum out vrefp vrefn ph2 ph2b vdd vss
XTOP sum ph2 top vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XCS1 top b1 cap_cmim w={cap_unit_side} l={cap_unit_side} m=1
XCS2 top b2 cap_cmim w={cap_unit_side} l={cap_unit_side} m=1
XCS3 top b3 cap_cmim w={cap_unit_side} l={cap_unit_side} m=1
XCS4 top b4 cap_cmim w={cap_unit_side} l={cap_unit_side} m=1
XDP1 b1 ph2b vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XDP2 b2 ph2b vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XDN3 b3 ph2 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XDN4 b4 ph2 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XCI sum out cap_cmim w={cap_unit_side} l={cap_unit_side} m={int1_ci_units}
XCL out vss cap_cmim w={int1_load_side} l={int1_load_side} m=1
XWS sum vss cparasitic C=20f
XWO out vss cparasitic C=20f
.ends

* second integrator side in PH2: Cs2 bottom plate on VCM, Ci2, load
.subckt int2_side sum out vcm ph2 ph2b vdd vss
XTOP sum ph2 top vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XCS1 top b cap_cmim w={cap_unit_side} l={cap_unit_side} m={int2_cs_units}
XBN b ph2 vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XBP b ph2b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XCI sum out cap_cmim w={cap_unit_side} l={cap_unit_side} m={int2_ci_units}
XCL out vss cap_cmim w={int2_load_side} l={int2_load_side} m=1
XWS sum vss cparasitic C=20f
XWO out vss cparasitic C=20f
.ends

* second bias copy, started from a supply ramp
VDDR vddr 0 pwl 0 0 1u {vdd}
IBIASR 0 ibiasr {ibias}
RBIASR ibiasr 0 10meg
XBIASR ibiasr speed rvbp rvbpc rvbn rvbnc vddr vss bias

* bias and both OTAs
XBIAS ibias speed vbp vbpc vbn vbnc vddb vss bias
XOTA1 s1p s1n o1p o1n vcm ph1 ph1b ph2 ph2b 0 vbp vbpc vbn vbnc vdd1 vss ota
XOTA2 s2p s2n o2p o2n vcm ph1 ph1b ph2 ph2b 0 vbp vbpc vbn vbnc vdd2 vss ota
XN1P s1p o1p vrpp vrnp ph2 ph2b vdd vss int1_side
XN1N s1n o1n vrpn vrnn ph2 ph2b vdd vss int1_side
XN2P s2p o2p vcmp ph2 ph2b vdd vss int2_side
XN2N s2n o2n vcmn ph2 ph2b vdd vss int2_side

* Hold each summing node at VCMI with a very slow level-shifted feedback. A controlled
* source senses the output so that the output is not loaded, and 1 MOhm carries the gate leakage.
BF1P f1p 0 V = v(o1p) - ({vcm - vcmi})
RF1P f1p s1p 1meg
BF1N f1n 0 V = v(o1n) - ({vcm - vcmi})
RF1N f1n s1n 1meg
BF2P f2p 0 V = v(o2p) - ({vcm - vcmi})
RF2P f2p s2p 1meg
BF2N f2n 0 V = v(o2n) - ({vcm - vcmi})
RF2N f2n s2n 1meg

* The switched-capacitor CMFB leaves its control node without a DC path, so a very slow servo
* sets its operating point. It is open above a few kilohertz.
BCM1 c1 0 V = v(vbn) + 10 * ((v(o1p) + v(o1n)) / 2 - v(vcm))
RCM1 c1 xota1.cmc 1e8
BCM2 c2 0 V = v(vbn) + 10 * ((v(o2p) + v(o2n)) / 2 - v(vcm))
RCM2 c2 xota2.cmc 1e8

.control
set num_threads=1

* report the operating point and the supply currents
op
let ota1_idd_ua = -1e6 * i(vdd1)
let ota2_idd_ua = -1e6 * i(vdd2)
let bias_idd_ua = -1e6 * i(vddb)
print ota1_idd_ua ota2_idd_ua bias_idd_ua
print v(vbp) v(vbpc) v(vbn) v(vbnc) v(o1p) v(o1n) v(s1p) v(o2p) v(s2p)
let vsgp = v(vddb) - v(vbp)
set vbnref = "$&v(vbn)"
set vsgpref = "$&vsgp"

* measure the differential gain well below the dominant pole
ac dec 10 1 1g
let g1 = db((v(o1p) - v(o1n)) / (v(s1p) - v(s1n)))
let g2 = db((v(o2p) - v(o2n)) / (v(s2p) - v(s2n)))
meas ac dc_gain_db find g1 at=10
meas ac dc_gain_db find g2 at=10

* time the second bias copy from the start of its 1 us supply ramp to 2 % of the static values
tran 2n 3u
let errn = abs(v(rvbn) / $vbnref - 1)
let errp = abs((v(vddr) - v(rvbp)) / $vsgpref - 1)
meas tran vbn_settle when errn=0.02 cross=last
meas tran vbp_settle when errp=0.02 cross=last
let bias_start_vbn_ns = 1e9 * vbn_settle
let bias_start_vbp_ns = 1e9 * vbp_settle
print bias_start_vbn_ns bias_start_vbp_ns
.endc
.end
