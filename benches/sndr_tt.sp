HOMAD SNDR on transistors

.include homad_fixture.spice
.param tramp=40n trelease={2*tclk}

* -6 dBFS sine, 3 cycles in the 1024 recorded clocks (17 to 1040)
.param fin={3 / (1024 * tclk)}
vinp inpsrc 0 sin({vcm} 0.2 {fin})
rinp inpsrc inp 1k
vinn innsrc 0 sin({vcm} -0.2 {fin})
rinn innsrc inn 1k

.save v(clk) v(dout0) v(dout1) v(dout2) v(inp) v(inn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.save v(xdut.ph1) v(xdut.ph2) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3)
.tran {tstep} {1041.2*tclk} 0 {tmaxstep} uic

.control
* keep the analog time-step control that the XSPICE bridges would otherwise tighten sevenfold
set xtrtol=7
run
* print the solver's own counters for the CPU cost of a clock
rusage all
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let dout0 = v(dout0)
let dout1 = v(dout1)
let dout2 = v(dout2)
let u = v(inp) - v(inn)
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
let sel0 = v(xdut.sel0)
let sel1 = v(xdut.sel1)
let sel2 = v(xdut.sel2)
let sel3 = v(xdut.sel3)
wrdata sndr_tt.txt clk dout0 dout1 dout2 u x1 x2 ph1 ph2 sel0 sel1 sel2 sel3
.endc
