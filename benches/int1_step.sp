HOMAD first integrator largest step

.include ../netlist/integrator1.spice
.include ../netlist/integrator2.spice
.include ../netlist/quantizer.spice

.param tclk={speed > 0.5 ? 100n : 400n}
.param half={tclk/2}

* supply ramps from zero and the run starts without an operating point, because floating switched nodes have none
vvdd vddsrc 0 pwl(0 0 40n {vdd})
rvdd vddsrc vdd 0.1
cvdd vdd 0 10n
vvrefp refpsrc 0 {vrefp}
rrefp refpsrc vrefp 10
vvrefn refnsrc 0 {vrefn}
rrefn refnsrc vrefn 10
vvcm vcmsrc 0 {vcm}
rvcm vcmsrc vcm 10
ibias 0 ibias {ibias}
ribias ibias 0 10meg
vspeed speedsrc 0 {speed > 0.5 ? vdd : 0}
rspeed speedsrc speed 1k

* nine normal clocks, then the measured PH2 of clock 10 stretched to five half periods with the bias unchanged
vclk clksrc 0 pwl(0 0
+ {1*half} 0 {1*half+200p} {vdd} {2*half} {vdd} {2*half+200p} 0
+ {3*half} 0 {3*half+200p} {vdd} {4*half} {vdd} {4*half+200p} 0
+ {5*half} 0 {5*half+200p} {vdd} {6*half} {vdd} {6*half+200p} 0
+ {7*half} 0 {7*half+200p} {vdd} {8*half} {vdd} {8*half+200p} 0
+ {9*half} 0 {9*half+200p} {vdd} {10*half} {vdd} {10*half+200p} 0
+ {11*half} 0 {11*half+200p} {vdd} {12*half} {vdd} {12*half+200p} 0
+ {13*half} 0 {13*half+200p} {vdd} {14*half} {vdd} {14*half+200p} 0
+ {15*half} 0 {15*half+200p} {vdd} {16*half} {vdd} {16*half+200p} 0
+ {17*half} 0 {17*half+200p} {vdd} {18*half} {vdd} {18*half+200p} 0
+ {19*half} 0 {19*half+200p} {vdd} {20*half} {vdd} {20*half+200p} 0
+ {25*half} 0 {25*half+200p} {vdd} {26*half} {vdd})
rclk clksrc clk 50

* reset through eight clocks while the bias settles, released in PH1 of clock 9
vrst rstsrc 0 pwl(0 {vdd} {17.5*half} {vdd} {17.5*half+1n} 0)
rrst rstsrc rst 1k
xrstb rstb rst vdd 0 sg13g2_inv_2

* u = +0.4 V; v = 0 during reset, clock 9 takes v = +0.8 (x1 to -b1 0.4), clock 10 v = -0.8 (x1 up by b1 1.2 V,
* the measured step of 0.4 V)
vinp inpsrc 0 {vcm + 0.2}
rinp inpsrc inp 1k
vinn innsrc 0 {vcm - 0.2}
rinn innsrc inn 1k
vsel01 sel01src 0 pwl(0 {vdd} {19.5*half} {vdd} {19.5*half+1n} 0)
rsel01 sel01src sel01in 1k
vsel23 sel23src 0 pwl(0 0 {17.5*half} 0 {17.5*half+1n} {vdd} {19.5*half} {vdd} {19.5*half+1n} 0)
rsel23 sel23src sel23in 1k
xselb01 sel01b sel01in vdd 0 sg13g2_inv_1
xselb23 sel23b sel23in vdd 0 sg13g2_inv_1
xsel0 sel0 sel01b vdd 0 sg13g2_inv_1
xsel1 sel1 sel01b vdd 0 sg13g2_inv_1
xsel2 sel2 sel23b vdd 0 sg13g2_inv_1
xsel3 sel3 sel23b vdd 0 sg13g2_inv_1

xclk clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb latch vdd 0 clkgen
xbias ibias speed vbp vbpc vbn vbnc vdd 0 bias
xint1 inp inn sel0 sel1 sel2 sel3 x1p x1n vrefp vrefn vcm vcmi
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst rstb vbp vbpc vbn vbnc vdd 0 integrator1

* next stages: second integrator, summer and the comparators' reference sampling load
xint2 x1p x1n x2p x2n vcm vcmi
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst rstb vbp vbpc vbn vbnc vdd 0 integrator2
xsum inp inn x1p x1n x2p x2n vcm ph1 ph1b ph2 ph2b ph2e ph2eb sump sumn vdd 0 summer
xquant sump sumn latch ph2 ph2b ph2eb vbn vrefp vrefn vcmi therm0 therm1 therm2 therm3 vdd 0 quantizer

.save v(clk) v(x1p) v(x1n) v(ph2) v(ph2e)
.tran {tclk/200} {26*half} uic

.control
run
set wr_singlescale
set wr_vecnames
let x1 = v(x1p) - v(x1n)
let ph2 = v(ph2)
let ph2e = v(ph2e)
let clk = v(clk)
wrdata int1_step.txt clk ph2 ph2e x1
.endc
