HOMAD start-up from a supply ramp

.include homad_fixture.spice
.param tramp=1u trelease=1u

* input at mid-scale through 1 kOhm
vinp inpsrc 0 {vcm}
rinp inpsrc inp 1k
vinn innsrc 0 {vcm}
rinn innsrc inn 1k

.save v(clk) v(vcm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.tran {tstep} {80.2*tclk} 0 {tmaxstep} uic

.control
* keep the analog time-step control that the XSPICE bridges would otherwise tighten sevenfold
set xtrtol=7
run
* print the solver's own counters for the CPU cost of a clock
rusage all
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let vcm = v(vcm)
let cm1 = (v(xdut.x1p) + v(xdut.x1n)) / 2
let cm2 = (v(xdut.x2p) + v(xdut.x2n)) / 2
wrdata startup.txt clk vcm cm1 cm2
.endc
