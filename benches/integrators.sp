HOMAD integrators held in each phase: noise and gain curve

.include ../netlist/integrator1.spice
.include ../netlist/integrator2.spice

.param vcmi = {vrefn + (vrefp - vrefn) / 8}
.csparam vddc = {vdd}

* supplies, references and bias current
vvdd vdd 0 {vdd}
vvss vss 0 0
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
vvcm vcm 0 {vcm}
vvcmi vcmi 0 {vcmi}
ibias 0 ibias {ibias}
ribias ibias 0 10meg
vspeed speedsrc 0 {speed > 0.5 ? vdd : 0}
rspeed speedsrc speed 1k

* phases held static through 50 Ohm, sampling state first (the control block alters them)
vph1 ph1s 0 {vdd}
vph1b ph1bs 0 0
vph1e ph1es 0 {vdd}
vph1eb ph1ebs 0 0
vph2 ph2s 0 0
vph2b ph2bs 0 {vdd}
vph2e ph2es 0 0
vph2eb ph2ebs 0 {vdd}
rph1 ph1s ph1 50
rph1b ph1bs ph1b 50
rph1e ph1es ph1e 50
rph1eb ph1ebs ph1eb 50
rph2 ph2s ph2 50
rph2b ph2bs ph2b 50
rph2e ph2es ph2e 50
rph2eb ph2ebs ph2eb 50

* reset released; two DAC units high, two low
vrst rsts 0 0
rrst rsts rst 50
vrstb rstbs 0 {vdd}
rrstb rstbs rstb 50
vsel1 sel1s 0 {vdd}
rsel1 sel1s selh 50
vsel0 sel0s 0 0
rsel0 sel0s sell 50

* x1 carries only integrator1's own 2 pF load here, which is its whole load in PH2, when the noise across Cs1 is
* kept: the second integrator's Cs2 and the summer's C1 take x1 only while PH2 is low, when OTA1 holds and Cs1 sits
* on the input, and a capacitive load does not change the DC gain curve.
* first integrator input at VCM through the bench's 1 kOhm, which shares the sampled kT/C with the switches
* The second integrator's input comes from OTA1's output, whose own noise is counted in the first integrator, so
* it is driven through a noiseless resistor.
vinp inps 0 {vcm} ac 1
rinp inps inp 1k
vinn inns 0 {vcm}
rinn inns inn 1k
vx1p x1ps 0 {vcm} ac 1
rx1p x1ps in2p 100 noisy=0
vx1n x1ns 0 {vcm}
rx1n x1ns in2n 100 noisy=0

xbias ibias speed vbp vbpc vbn vbnc vdd vss bias
xint1 inp inn selh selh sell sell x1p x1n vrefp vrefn vcm vcmi
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst rstb vbp vbpc vbn vbnc vdd vss integrator1
xint2 in2p in2n x2p x2n vcm vcmi
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst rstb vbp vbpc vbn vbnc vdd vss integrator2

* Very slow noiseless servos. Each summing node is held by its own output through 1 GOhm (with Ci a pole near
* 200 Hz for INT1 and 1.3 kHz for INT2), and the pair's common mode is pulled to VCMI (gain 1000, common mode only,
* so that the gate leakage through 1 GOhm leaves no offset). Each SC CMFB control node follows the output common
* mode. VSHIFT moves both differential outputs to -V(shift) for the gain curve.
vshift shift 0 0 ac 1
bf1p f1p 0 V = v(shift) / 2 + v(x1p) - ({vcm - vcmi}) - 1000 * ((v(xint1.sump) + v(xint1.sumn)) / 2 - {vcmi})
rf1p f1p xint1.sump 1g noisy=0
bf1n f1n 0 V = -v(shift) / 2 + v(x1n) - ({vcm - vcmi}) - 1000 * ((v(xint1.sump) + v(xint1.sumn)) / 2 - {vcmi})
rf1n f1n xint1.sumn 1g noisy=0
bf2p f2p 0 V = v(shift) / 2 + v(x2p) - ({vcm - vcmi}) - 1000 * ((v(xint2.sump) + v(xint2.sumn)) / 2 - {vcmi})
rf2p f2p xint2.sump 1g noisy=0
bf2n f2n 0 V = -v(shift) / 2 + v(x2n) - ({vcm - vcmi}) - 1000 * ((v(xint2.sump) + v(xint2.sumn)) / 2 - {vcmi})
rf2n f2n xint2.sumn 1g noisy=0
bcm1 c1 0 V = v(vbn) + 100 * ((v(x1p) + v(x1n)) / 2 - v(vcm))
rcm1 c1 xint1.xota.cmc 1g noisy=0
bcm2 c2 0 V = v(vbn) + 100 * ((v(x2p) + v(x2n)) / 2 - v(vcm))
rcm2 c2 xint2.xota.cmc 1g noisy=0

* noiseless differential voltage across each Cs: top plate less the mean of the bottom plates, P less N
bs1 s1 0 V = v(xint1.topp) - (v(xint1.botp0) + v(xint1.botp1) + v(xint1.botp2) + v(xint1.botp3)) / 4
+ - v(xint1.topn) + (v(xint1.botn0) + v(xint1.botn1) + v(xint1.botn2) + v(xint1.botn3)) / 4
bs2 s2 0 V = v(xint2.topp) - v(xint2.botp) - v(xint2.topn) + v(xint2.botn)

.control
set num_threads=1

* Noise figures are differential rms microvolts across Cs1 and Cs2, top plate less bottom plates, from 10 kHz to
* 100 GHz: what each phase leaves on the capacitor when it opens is what the integrator keeps. Below 10 kHz the
* input pair's gate-current noise integrates on Ci against the servo's 1 GOhm, which the clocked circuit never does.
* The kit's sg13_lv_pmos card has fnto = 1.85, so its PMOS switches make 1.85 times their thermal noise here.

* sampling state: PH1, PH1E high
op
print v(x1p) v(x1n) v(xint1.sump) v(xint1.sumn) v(xint1.xota.cmc)
print v(x2p) v(x2n) v(xint2.sump) v(xint2.sumn) v(xint2.xota.cmc)
noise v(s1) vinp dec 20 10k 100g
let int1_sample_uv = 1e6 * onoise_total
print int1_sample_uv
noise v(s2) vx1p dec 20 10k 100g
let int2_sample_uv = 1e6 * onoise_total
print int2_sample_uv

* integrating state: PH2, PH2E high
alter vph1 dc = 0
alter vph1b dc = vddc
alter vph1e dc = 0
alter vph1eb dc = vddc
alter vph2 dc = vddc
alter vph2b dc = 0
alter vph2e dc = vddc
alter vph2eb dc = 0
op
print v(x1p) v(x1n) v(xint1.sump) v(xint1.sumn) v(xint1.xota.cmc)
print v(x2p) v(x2n) v(xint2.sump) v(xint2.sumn) v(xint2.xota.cmc)
noise v(s1) vinp dec 20 10k 100g
let int1_integrate_uv = 1e6 * onoise_total
print int1_integrate_uv
noise v(s2) vx1p dec 20 10k 100g
let int2_integrate_uv = 1e6 * onoise_total
print int2_integrate_uv
noise v(x1p, x1n) vinp dec 20 10k 100g
let int1_out_uv = 1e6 * onoise_total
print int1_out_uv

* step both differential outputs over the swing and take each OTA's small-signal gain at 10 Hz
* Each line reads: curve, x1, OTA1 gain, x2, OTA2 gain.
foreach shift -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4
  alter vshift dc = $shift
  op
  let vo1 = v(x1p) - v(x1n)
  let vo2 = v(x2p) - v(x2n)
  set out1 = "$&vo1"
  set out2 = "$&vo2"
  ac lin 1 10 10
  let gain1 = abs((v(x1p) - v(x1n)) / (v(xint1.sump) - v(xint1.sumn)))
  let gain2 = abs((v(x2p) - v(x2n)) / (v(xint2.sump) - v(xint2.sumn)))
  echo "curve $out1 $&gain1 $out2 $&gain2"
end
.endc
.end
