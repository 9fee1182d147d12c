Integrator and common-mode loop margins

.include ../netlist/integrator_caps.spice

.param vcmi = {vrefn + (vrefp - vrefn) / 8}
.param kv = 0 ki = 0 kc = 0 kh = 0

* supplies, references and bias current
VDD vdd 0 {vdd}
VSS vss 0 0
VCM vcm 0 {vcm}
VCMI vcmi 0 {vcmi}
VRP vrefp 0 {vrefp}
VRN vrefn 0 {vrefn}
IBIAS 0 ibias {ibias}
RBIAS ibias 0 10meg
VSPEED speed0 0 {speed * vdd}
RSPEED speed0 speed 50

* phases: OTA1 and OTA2 held in PH2, OTA3 and OTA4 held in PH1
VHI hi0 0 {vdd}
VLO lo0 0 0
RHI hi0 hi 50
RLO lo0 lo 50

* first integrator side in PH2: four Cs units on held DAC and top-plate switches, Ci, load
.subckt int1_ph2 sum out vrefp vrefn hi lo vdd vss
XTOP sum hi top vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XCS1 top b1 cap_cmim w={cap_unit_side} l={cap_unit_side} m=1
XCS2 top b2 cap_cmim w={cap_unit_side} l={cap_unit_side} m=1
XCS3 top b3 cap_cmim w={cap_unit_side} l={cap_unit_side} m=1
XCS4 top b4 cap_cmim w={cap_unit_side} l={cap_unit_side} m=1
XDP1 b1 lo vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XDP2 b2 lo vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XDN3 b3 hi vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XDN4 b4 hi vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XCI sum out cap_cmim w={cap_unit_side} l={cap_unit_side} m={int1_ci_units}
XCL out vss cap_cmim w={int1_load_side} l={int1_load_side} m=1
XWS sum vss cparasitic C=20f
XWO out vss cparasitic C=20f
.ends

* first integrator side in PH1: Cs1 off the summing node, output on Cs2 and the summer's C1
.subckt int1_ph1 sum out vcmi vcm hi lo vdd vss
XTOP sum lo top vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XTV top hi vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XCS1 top vcmi cap_cmim w={cap_unit_side} l={cap_unit_side} m={int1_cs_units}
XCI sum out cap_cmim w={cap_unit_side} l={cap_unit_side} m={int1_ci_units}
XCL out vss cap_cmim w={int1_load_side} l={int1_load_side} m=1
XSN out hi b2 vss sg13_lv_nmos w=2u l=0.26u ng=1 m=1
XSP out lo b2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XCS2 b2 t2 cap_cmim w={cap_unit_side} l={cap_unit_side} m={int2_cs_units}
XT2 t2 hi vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
* summer: C1 300 fF, and C0, C2 and the comparator inputs about 200 fF on the far node
XC1 out sumr cap_cmim w=14.1u l=14.1u m=1
XCR sumr vcm cap_cmim w=11.5u l=11.5u m=1
* floating node gets 1 GOhm so that the operating point converges
RSR sumr vcm 1e9
XWS sum vss cparasitic C=20f
XWO out vss cparasitic C=20f
.ends

* second integrator side in PH2: Cs2 bottom plate on VCM, Ci2, load
.subckt int2_ph2 sum out vcm hi lo vdd vss
XTOP sum hi top vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XCS top b cap_cmim w={cap_unit_side} l={cap_unit_side} m={int2_cs_units}
XBN b hi vcm vss sg13_lv_nmos w=2u l=0.26u ng=1 m=1
XBP b lo vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XCI sum out cap_cmim w={cap_unit_side} l={cap_unit_side} m={int2_ci_units}
XCL out vss cap_cmim w={int2_load_side} l={int2_load_side} m=1
XWS sum vss cparasitic C=20f
XWO out vss cparasitic C=20f
.ends

* second integrator side in PH1: Cs2 off the summing node, output on the summer's C2
.subckt int2_ph1 sum out vcm hi lo vdd vss
XTOP sum lo top vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XCS top vcm cap_cmim w={cap_unit_side} l={cap_unit_side} m={int2_cs_units}
XCI sum out cap_cmim w={cap_unit_side} l={cap_unit_side} m={int2_ci_units}
XCL out vss cap_cmim w={int2_load_side} l={int2_load_side} m=1
* summer: C2 75 fF, and C0, C1 and the comparator inputs about 425 fF on the far node
XC2 out sumr cap_cmim w=7u l=7u m=1
XCR sumr vcm cap_cmim w=16.8u l=16.8u m=1
* floating nodes get 1 GOhm so that the operating point converges
RSR sumr vcm 1e9
RTP top vcm 1e9
XWS sum vss cparasitic C=20f
XWO out vss cparasitic C=20f
.ends

* bias and the four OTAs
XBIAS ibias speed vbp vbpc vbn vbnc vdd vss bias
XOTA1 s1p s1n o1p o1n vcm lo hi hi lo 0 vbp vbpc vbn vbnc vdd vss ota
XOTA2 s2p s2n o2p o2n vcm lo hi hi lo 0 vbp vbpc vbn vbnc vdd vss ota
XOTA3 s3p s3n o3p o3n vcm hi lo lo hi 0 vbp vbpc vbn vbnc vdd vss ota
XOTA4 s4p s4n o4p o4n vcm hi lo lo hi 0 vbp vbpc vbn vbnc vdd vss ota
XN1P s1p x1p vrefp vrefn hi lo vdd vss int1_ph2
XN1N s1n x1n vrefp vrefn hi lo vdd vss int1_ph2
XN2P s2p x2p vcm hi lo vdd vss int2_ph2
XN2N s2n x2n vcm hi lo vdd vss int2_ph2
XN3P s3p x3p vcmi vcm hi lo vdd vss int1_ph1
XN3N s3n x3n vcmi vcm hi lo vdd vss int1_ph1
XN4P s4p x4p vcm hi lo vdd vss int2_ph1
XN4N s4n x4n vcm hi lo vdd vss int2_ph1

* Tian probes between each OTA output and its network, differential injection
VP1 x1p o1p dc 0 ac {kv}
VN1 x1n o1n dc 0 ac {kv} 180
IP1 0 x1p dc 0 ac {ki}
IN1 0 x1n dc 0 ac {ki} 180
VP2 x2p o2p dc 0 ac {kv}
VN2 x2n o2n dc 0 ac {kv} 180
IP2 0 x2p dc 0 ac {ki}
IN2 0 x2n dc 0 ac {ki} 180
VP3 x3p o3p dc 0 ac {kv}
VN3 x3n o3n dc 0 ac {kv} 180
IP3 0 x3p dc 0 ac {ki}
IN3 0 x3n dc 0 ac {ki} 180
VP4 x4p o4p dc 0 ac {kv}
VN4 x4n o4n dc 0 ac {kv} 180
IP4 0 x4p dc 0 ac {ki}
IN4 0 x4n dc 0 ac {ki} 180

* common-mode current injection at both outputs
ICP1 0 x1p dc 0 ac {kc}
ICN1 0 x1n dc 0 ac {kc}
ICP2 0 x2p dc 0 ac {kc}
ICN2 0 x2n dc 0 ac {kc}

* The CMFB control node is held for the reference impedance of Blackman's formula.
CH1 xota1.cmc 0 {1e-21 + kh * 1e-9}
CH2 xota2.cmc 0 {1e-21 + kh * 1e-9}


* Hold each summing node at VCMI with a very slow level-shifted feedback. A controlled
* source senses the output so that the output is not loaded, and 1 MOhm carries the gate leakage.
BF1P f1p 0 V = v(x1p) - ({vcm - vcmi})
RF1P f1p s1p 1meg
BF1N f1n 0 V = v(x1n) - ({vcm - vcmi})
RF1N f1n s1n 1meg
BF2P f2p 0 V = v(x2p) - ({vcm - vcmi})
RF2P f2p s2p 1meg
BF2N f2n 0 V = v(x2n) - ({vcm - vcmi})
RF2N f2n s2n 1meg
BF3P f3p 0 V = v(x3p) - ({vcm - vcmi})
RF3P f3p s3p 1meg
BF3N f3n 0 V = v(x3n) - ({vcm - vcmi})
RF3N f3n s3n 1meg
BF4P f4p 0 V = v(x4p) - ({vcm - vcmi})
RF4P f4p s4p 1meg
BF4N f4n 0 V = v(x4n) - ({vcm - vcmi})
RF4N f4n s4n 1meg

* The switched-capacitor CMFB leaves its control node without a DC path, so a very slow servo
* sets its operating point. It is open above a few kilohertz.
BCM1 c1 0 V = v(vbn) + 10 * ((v(o1p) + v(o1n)) / 2 - v(vcm))
RCM1 c1 xota1.cmc 1e8
BCM2 c2 0 V = v(vbn) + 10 * ((v(o2p) + v(o2n)) / 2 - v(vcm))
RCM2 c2 xota2.cmc 1e8
BCM3 c3 0 V = v(vbn) + 10 * ((v(o3p) + v(o3n)) / 2 - v(vcm))
RCM3 c3 xota3.cmc 1e8
BCM4 c4 0 V = v(vbn) + 10 * ((v(o4p) + v(o4n)) / 2 - v(vcm))
RCM4 c4 xota4.cmc 1e8

* Start the operating point at the levels the holds set. From zero it diverged, and at
* ss_cold ngspice fell back to a 10 us transient that leaves the holds far from settled.
.nodeset v(o1p)={vcm} v(o1n)={vcm} v(o2p)={vcm} v(o2n)={vcm}
+ v(o3p)={vcm} v(o3n)={vcm} v(o4p)={vcm} v(o4n)={vcm}
+ v(s1p)={vcmi} v(s1n)={vcmi} v(s2p)={vcmi} v(s2n)={vcmi}
+ v(s3p)={vcmi} v(s3n)={vcmi} v(s4p)={vcmi} v(s4n)={vcmi}

.control
set num_threads=1

* inject voltage, then current, then common-mode current free and held
alterparam kv=1
reset
ac dec 40 10k 10g
alterparam kv=0
alterparam ki=1
reset
ac dec 40 10k 10g
alterparam ki=0
alterparam kc=1
reset
ac dec 40 10k 10g
alterparam kh=1
reset
ac dec 40 10k 10g

* combine the runs with Tian's formula, then Blackman's for the common mode
let t1 = -1 / (1 - 1 / (2 * (ac1.vp1#branch * ac2.v(x1p) - ac1.v(x1p) * ac2.vp1#branch) + ac1.v(x1p) + ac2.vp1#branch))
let t2 = -1 / (1 - 1 / (2 * (ac1.vp2#branch * ac2.v(x2p) - ac1.v(x2p) * ac2.vp2#branch) + ac1.v(x2p) + ac2.vp2#branch))
let t3 = -1 / (1 - 1 / (2 * (ac1.vp3#branch * ac2.v(x3p) - ac1.v(x3p) * ac2.vp3#branch) + ac1.v(x3p) + ac2.vp3#branch))
let t4 = -1 / (1 - 1 / (2 * (ac1.vp4#branch * ac2.v(x4p) - ac1.v(x4p) * ac2.vp4#branch) + ac1.v(x4p) + ac2.vp4#branch))
let tc1 = ac4.v(x1p) / ac3.v(x1p) - 1
let tc2 = ac4.v(x2p) / ac3.v(x2p) - 1

let m1 = abs(t1)
let m2 = abs(t2)
let m3 = abs(t3)
let m4 = abs(t4)
let mc1 = abs(tc1)
let mc2 = abs(tc2)
* The continuous phase can gain a whole turn where the loop gain passes close to the origin at low frequency (it did
* with an extracted OTA), so each phase is taken into (-360, 0] deg before the margin is read.
let a1 = cph(t1) * 180 / pi
let a2 = cph(t2) * 180 / pi
let a3 = cph(t3) * 180 / pi
let a4 = cph(t4) * 180 / pi
let ac1 = cph(tc1) * 180 / pi
let ac2 = cph(tc2) * 180 / pi
let p1 = 180 + a1 - 360 * ceil(a1 / 360)
let p2 = 180 + a2 - 360 * ceil(a2 / 360)
let p3 = 180 + a3 - 360 * ceil(a3 / 360)
let p4 = 180 + a4 - 360 * ceil(a4 / 360)
let pc1 = 180 + ac1 - 360 * ceil(ac1 / 360)
let pc2 = 180 + ac2 - 360 * ceil(ac2 / 360)

* report crossover and margin of each loop
meas ac f1 when m1=1 fall=1
meas ac f2 when m2=1 fall=1
meas ac f3 when m3=1 fall=1
meas ac f4 when m4=1 fall=1
meas ac fc1 when mc1=1 fall=1
meas ac fc2 when mc2=1 fall=1
meas ac int1_pm_deg find p1 at=$&f1
meas ac int2_pm_deg find p2 at=$&f2
meas ac int1_pm_ph1_deg find p3 at=$&f3
meas ac int2_pm_ph1_deg find p4 at=$&f4
meas ac cm_pm_deg find pc1 at=$&fc1
meas ac cm_pm_deg find pc2 at=$&fc2
let t1db = db(t1)
meas ac int1_loop_10k_db find t1db at=1e4
let int1_ugf_mhz = f1 / 1e6
let int2_ugf_mhz = f2 / 1e6
let int1_tau_ns = 1e9 / (2 * pi * f1)
let int1_ph1_ugf_mhz = f3 / 1e6
let int2_ph1_ugf_mhz = f4 / 1e6
let cm1_ugf_mhz = fc1 / 1e6
let cm2_ugf_mhz = fc2 / 1e6
print int1_ugf_mhz int2_ugf_mhz int1_tau_ns int1_ph1_ugf_mhz int2_ph1_ugf_mhz cm1_ugf_mhz cm2_ugf_mhz
.endc
.end
