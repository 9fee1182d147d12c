quantizer effective thresholds
.include netlist/quantizer.spice

* clock and ramp settings
.param per={speed > 0.5 ? 100n : 400n}
.param half={per/2}
.param nwin=40
.param span=0.12
.param c0=-0.6 c1=-0.2 c2=0.2 c3=0.6
.param tw={(nwin+2)*per}
.param tstop={2*per + 4*tw}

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
vspeed speedsrc 0 {speed*vdd}
rspeed speedsrc speed 1k
xbias ibias speed vbp vbpc vbn vbnc vdd vss bias

* integrator outputs held at common mode
rx1p vcm x1p 3k
rx1n vcm x1n 3k
rx2p vcm x2p 3k
rx2n vcm x2n 3k

* input ramp through each threshold window
vup up_s 0 PWL(0 {vcm+(c0-span)/2}
+ {2*per} {vcm+(c0-span)/2} {2*per+nwin*per} {vcm+(c0+span)/2}
+ {2*per+tw} {vcm+(c1-span)/2} {2*per+tw+nwin*per} {vcm+(c1+span)/2}
+ {2*per+2*tw} {vcm+(c2-span)/2} {2*per+2*tw+nwin*per} {vcm+(c2+span)/2}
+ {2*per+3*tw} {vcm+(c3-span)/2} {2*per+3*tw+nwin*per} {vcm+(c3+span)/2})
vun un_s 0 PWL(0 {vcm-(c0-span)/2}
+ {2*per} {vcm-(c0-span)/2} {2*per+nwin*per} {vcm-(c0+span)/2}
+ {2*per+tw} {vcm-(c1-span)/2} {2*per+tw+nwin*per} {vcm-(c1+span)/2}
+ {2*per+2*tw} {vcm-(c2-span)/2} {2*per+2*tw+nwin*per} {vcm-(c2+span)/2}
+ {2*per+3*tw} {vcm-(c3-span)/2} {2*per+3*tw+nwin*per} {vcm-(c3+span)/2})
rup up_s inp 1k
run un_s inn 1k

* phases from 50 Ohm drivers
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

* LATCH falls 3 ns into PH2, as from the clock generator
xlat latch phase rise={half+0.5n} fall={half+7n} per={per} vdd={vdd}

* summer and quantizer, loaded by logic inputs and the integrators' VCMI taps
xsum inp inn x1p x1n x2p x2n vcm ph1 ph1b ph2 ph2b ph2e ph2eb sump sumn vdd vss summer
xq sump sumn latch ph2 ph2b ph2eb vbn vrefp vrefn vcmi th0 th1 th2 th3 vdd vss quantizer
xl0 y0 th0 vdd vss sg13g2_inv_1
xl1 y1 th1 vdd vss sg13g2_inv_1
xl2 y2 th2 vdd vss sg13g2_inv_1
xl3 y3 th3 vdd vss sg13g2_inv_1
xcvcmi vcmi vss cap_cmim w=10u l=10u m=1

* start as if the summer had just been reset, with the output latches low
.ic v(sump)={vcm} v(sumn)={vcm}
.nodeset v(th0)=0 v(th1)=0 v(th2)=0 v(th3)=0
.nodeset v(xq.xcomp0.qb)={vdd} v(xq.xcomp1.qb)={vdd} v(xq.xcomp2.qb)={vdd} v(xq.xcomp3.qb)={vdd}

* constants for the analysis
vperiod perv 0 {per}
vwindow nwinv 0 {nwin}

.tran 1n {tstop} 0 {per/20}

.control
save perv nwinv inp inn sump sumn th0 th1 th2 th3
run
let per = v(perv)[0]
let nwin = v(nwinv)[0]
let tw = (nwin + 2)*per

* find each comparator's first rise inside its own window
let thr0 = 0
let thr1 = 0
let thr2 = 0
let thr3 = 0
let found0 = 0
let found1 = 0
let found2 = 0
let found3 = 0
let w = 0
while w < 4
  let n = 0
  let prevu = 0
  let hit = 0
  while n <= nwin
    let ts = 2*per + w*tw + n*per + per/2 - 0.2n
    let td = ts + per/2 - 8n
    meas tran upin find v(inp) at=$&ts
    meas tran unin find v(inn) at=$&ts
    if w = 0
      meas tran dec find v(th0) at=$&td
    end
    if w = 1
      meas tran dec find v(th1) at=$&td
    end
    if w = 2
      meas tran dec find v(th2) at=$&td
    end
    if w = 3
      meas tran dec find v(th3) at=$&td
    end
    let uu = upin - unin
    let dd = dec gt 0.6
    if n = 0
      if dd = 1
        echo "window $&w: comparator already high at the window start"
        let hit = 1
      end
    end
    if hit = 0
      if dd = 1
        let tx = (uu + prevu)/2
        if w = 0
          let thr0 = tx
          let found0 = 1
        end
        if w = 1
          let thr1 = tx
          let found1 = 1
        end
        if w = 2
          let thr2 = tx
          let found2 = 1
        end
        if w = 3
          let thr3 = tx
          let found3 = 1
        end
        let hit = 1
      end
    end
    let prevu = uu
    let n = n + 1
  end
  let w = w + 1
end

* attenuation from the summing node at the ends of the ramp
let ta = 2*per + per/2 - 0.2n
let tb = 2*per + 3*tw + nwin*per + per/2 - 0.2n
meas tran ua_p find v(inp) at=$&ta
meas tran ua_n find v(inn) at=$&ta
meas tran sa_p find v(sump) at=$&ta
meas tran sa_n find v(sumn) at=$&ta
meas tran ub_p find v(inp) at=$&tb
meas tran ub_n find v(inn) at=$&tb
meas tran sb_p find v(sump) at=$&tb
meas tran sb_n find v(sumn) at=$&tb
let k_summer = ((sb_p - sb_n) - (sa_p - sa_n))/((ub_p - ub_n) - (ua_p - ua_n))

* report thresholds on the loop scale
if found0 = 1
  print thr0
end
if found1 = 1
  print thr1
end
if found2 = 1
  print thr2
end
if found3 = 1
  print thr3
end
if found0 + found1 + found2 + found3 lt 4
  echo "error: a threshold lies outside its window"
end
print k_summer
.endc
.end
