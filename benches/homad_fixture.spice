* HOMAD bench fixture

.include ../netlist/integrator1.spice
.include ../netlist/integrator2.spice
.include ../netlist/quantizer.spice
.include ../netlist/dwa.spice
.include ../netlist/homad.spice

.param tclk={speed > 0.5 ? 100n : 400n}

* simulator settings of every whole-circuit run
* Trapezoidal integration needs about two thirds of the Newton iterations of gear here. At reltol 3e-4 five of the
* 24 runs of a sign-off stopped with "timestep too small" at a decision or the comparators' reset, at the same
* instant in every run of the same tree; the four of those decks that were tried at 1e-4 ran to their ends, at 1.13
* to 1.36 times the iterations a clock. xmu 0.45 damps the trapezoidal rule a little: undamped, the held output
* latches of the comparators rang from one time point to the next through the long steps of a slow-speed clock, and
* runs at ss_cold slow stopped at a quiet CLK rise. It costs under 2 % more iterations. A run that still stops is a
* failed run, never repeated under other settings.
* cshunt and rshunt put 0.01 fF and 1 TOhm on every node, so no node floats. The step is capped at a twentieth of the
* clock.
.options method=trap reltol=1e-4 xmu=0.45 cshunt=1e-17 rshunt=1e12
.param tstep={tclk/100} tmaxstep={tclk/20}

* supply ramps from zero and runs start without an operating point, so no latch or floating node has to be resolved
* The ramp has eight corners, each a breakpoint, because a single straight ramp let the step grow past the point
* where the gates turn on at ss_cold, and the solver stopped there.
vvdd vddsrc 0 pwl(0 0 {tramp/8} {vdd/8} {tramp/4} {vdd/4} {3*tramp/8} {3*vdd/8} {tramp/2} {vdd/2}
+ {5*tramp/8} {5*vdd/8} {3*tramp/4} {3*vdd/4} {7*tramp/8} {7*vdd/8} {tramp} {vdd})
rvdd vddsrc vdd 0.1
cvdd vdd 0 10n

* bench reference and bias
vvrefp refpsrc 0 {vrefp}
rrefp refpsrc vrefp 10
vvrefn refnsrc 0 {vrefn}
rrefn refnsrc vrefn 10
vvcm vcmsrc 0 {vcm}
rvcm vcmsrc vcm 10
ibias 0 ibias {ibias}
ribias ibias 0 10meg

* clock, speed pin and reset
vclk clksrc 0 pulse(0 {vdd} {tclk/2} 200p 200p {tclk/2-200p} {tclk})
rclk clksrc clk 50
vspeed speedsrc 0 {speed > 0.5 ? vdd : 0}
rspeed speedsrc speed 1k
vrstn rstsrc 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})
rrstn rstsrc rst_n 1k

xdut inp inn vrefp vrefn vcm ibias clk speed rst_n dout0 dout1 dout2 vdd 0 homad

* output pins drive the host's input registers
cdout0 dout0 0 20f
cdout1 dout1 0 20f
cdout2 dout2 0 20f
