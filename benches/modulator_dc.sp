HOMAD quarter-scale DC input

.include homad_fixture.spice
.param tramp=40n trelease={2*tclk}

* +0.1 V and -0.1 V per side through 1 kOhm
vinp inpsrc 0 {vcm + 0.1}
rinp inpsrc inp 1k
vinn innsrc 0 {vcm - 0.1}
rinn innsrc inn 1k

.save v(clk) v(dout0) v(dout1) v(dout2) v(vdd) v(vrefp) v(vrefn) i(vvdd) i(vvrefp) i(vvrefn)
.tran {tclk/100} {145.2*tclk} 0 {tclk/50} uic

.control
* keep the analog time-step control that the XSPICE bridges would otherwise tighten sevenfold
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
let ivdd = -i(vvdd)
let irefp = -i(vvrefp)
let irefn = -i(vvrefn)
let clk = v(clk)
let dout0 = v(dout0)
let dout1 = v(dout1)
let dout2 = v(dout2)
let vdd = v(vdd)
let vrefp = v(vrefp)
let vrefn = v(vrefn)
wrdata modulator_dc.txt clk dout0 dout1 dout2 vdd vrefp vrefn ivdd irefp irefn
.endc
