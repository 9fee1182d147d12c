comparator offset and decision time
* Fast speed only: the row has no speed, and the decision gap is the same at both speeds.
.param per=100n
.param half={per/2}
.param uin=0

* supplies, references and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
vrp vrefp_s 0 {vrefp}
rrp vrefp_s vrefp 10
vrn vrefn_s 0 {vrefn}
rrn vrefn_s vrefn 10
vcm vcm_s 0 {vcm}
rcm vcm_s vcm 50
ibias 0 ibias {ibias}
ribias ibias 0 10meg
vspeed speedsrc 0 {vdd}
rspeed speedsrc speed 1k
xbias ibias speed vbp vbpc vbn vbnc vdd vss bias

* integrator outputs held at common mode
rx1p vcm x1p 3k
rx1n vcm x1n 3k
rx2p vcm x2p 3k
rx2n vcm x2n 3k

* input: a low decision in the first clock, the test level in the second
vup up_s 0 PWL(0 {vcm} 5n {vcm} 10n {vcm-0.15} {half+10n} {vcm-0.15} {half+11n} {vcm+uin/2})
vun un_s 0 PWL(0 {vcm} 5n {vcm} 10n {vcm+0.15} {half+10n} {vcm+0.15} {half+11n} {vcm-uin/2})
rup up_s inp 1k
run un_s inn 1k

* phases from 50 Ohm drivers; LATCH falls 3 ns into PH2, as from the clock generator
.subckt phase out rise=1n fall=2n per=4n vdd=1 inv=0
vp drive 0 PULSE({inv*vdd} {(1-inv)*vdd} {rise-0.1n} 0.2n 0.2n {fall-rise-0.2n} {per})
rp drive out 50
.ends
xph1 ph1 phase rise=1n fall={half} per={per} vdd={vdd}
xph1b ph1b phase rise=1n fall={half} per={per} vdd={vdd} inv=1
xph2 ph2 phase rise={half+4n} fall={per-2n} per={per} vdd={vdd}
xph2b ph2b phase rise={half+4n} fall={per-2n} per={per} vdd={vdd} inv=1
xph2e ph2e phase rise={half+4n} fall={per-2.75n} per={per} vdd={vdd}
xph2eb ph2eb phase rise={half+4n} fall={per-2.75n} per={per} vdd={vdd} inv=1
xlat latch phase rise={half+0.5n} fall={half+7n} per={per} vdd={vdd}

* summer, ladder and the comparator with both references on one tap
xsum inp inn x1p x1n x2p x2n vcm ph1 ph1b ph2 ph2b ph2e ph2eb sump sumn vdd vss summer
xlad vrefp vrefn t1 t2 t3 t4 vcmi vss ladder
xdut sump sumn t2 t2 latch ph2 ph2b ph2eb vbn out vdd vss comparator
xload y out vdd vss sg13g2_inv_1

* summing node load of the three other comparators' input gates and the quantizer wiring
xcgp sump vss cap_cmim w=2u l=2u m=1
xcgn sumn vss cap_cmim w=2u l=2u m=1
xwsp sump vss cparasitic C=8f
xwsn sumn vss cparasitic C=8f

* start as if the summer had just been reset, with the output latch low
.ic v(sump)={vcm} v(sumn)={vcm}
.nodeset v(out)=0 v(xdut.qb)={vdd}

.tran 0.2n {2*per - 7n}

.control
save inp inn sump sumn out latch vdd
let lo = -0.25
let hi = 0.25
let iter = 0

* bisect the input for the trip point of the second decision
echo "bisecting the trip point"
while iter < 12
  let mid = (lo + hi)/2
  alterparam uin = $&mid
  reset
  run
  meas tran dec find v(out) at=190n
  if dec gt 0.6
    let hi = mid
  else
    let lo = mid
  end
  let iter = iter + 1
end

* offset at the comparator input, from the summing nodes at the trip point
let mid = (lo + hi)/2
alterparam uin = $&mid
reset
run
meas tran sp0 find v(sump) at=149.8n
meas tran sn0 find v(sumn) at=149.8n
let offset_mv = 1000*(sp0 - sn0)
print offset_mv
set trip = "$&mid"
set sum0 = "$&offset_mv"

* summer gain from the input to the comparator input
echo "measuring the decision time at 0.1 mV"
let uhi = $trip + 0.05
alterparam uin = $&uhi
reset
run
meas tran sp1 find v(sump) at=149.8n
meas tran sn1 find v(sumn) at=149.8n
let gain = (1000*(sp1 - sn1) - $sum0)/0.05

* decision time at 0.1 mV overdrive; OUT must still be high 33 ns after LATCH fell
let uod = $trip + 0.1/gain
alterparam uin = $&uod
reset
run
let vhalf = v(vdd)[0]/2
meas tran before find v(out) at=149n
meas tran after find v(out) at=190n
meas tran tlatch when v(latch)=$&vhalf rise=2
meas tran tout when v(out)=$&vhalf rise=1 td=149n
let decision_ns = (tout - tlatch)*1e9
if before lt vhalf
  if after gt vhalf
    print decision_ns
  else
    echo "error: the output latch did not hold the decision after LATCH fell"
  end
else
  echo "error: output was not low before the decision"
end
.endc
.end
