DWA pointer through d_cosim, comparator outputs a few ps apart

.include netlist/dwa.spice
.param tclk={speed > 0.5 ? 100n : 400n}
.param tdec={tclk/2 + 2n}

* supply, clocks and reset
vdd vdd_src 0 {vdd}
rvdd vdd_src VDD 0.1
cvdd VDD 0 10n
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n {tclk/2 - 0.2n} {tclk})
rclk clk_src CLK 50
vph1 ph1_src 0 pulse(0 {vdd} 3n 0.2n 0.2n {tclk/2 - 3.2n} {tclk})
rph1 ph1_src PH1 50
vph2 ph2_src 0 pulse(0 {vdd} {tclk/2 + 5n} 0.2n 0.2n {tclk/2 - 7.2n} {tclk})
rph2 ph2_src PH2 50
vrst rst_src 0 pwl(0 0 {2.5*tclk} 0 {2.5*tclk + 0.2n} {vdd})
rrst rst_src RST_N 1k

* thermometer codes, one a clock, decided 2 ns after PH1 falls
* Where a decision changes several comparators, their outputs switch 2 to 9 ps apart in an order that turns from
* clock to clock, as four comparators resolving together do. The sources' breakpoints set the time points through
* each decision, so the 1 ns step cap bounds only the quiet parts of a clock.
vtherm0 therm0_src 0 pwl(0 0 {0*tclk+tdec+0p} 0 {0*tclk+tdec+5p} {vdd} {2*tclk+tdec+5p} {vdd} {2*tclk+tdec+10p}
+ 0 {3*tclk+tdec+9p} 0 {3*tclk+tdec+14p} {vdd} {7*tclk+tdec+9p} {vdd} {7*tclk+tdec+14p} 0 {8*tclk+tdec+0p} 0
+ {8*tclk+tdec+5p} {vdd} {9*tclk+tdec+2p} {vdd} {9*tclk+tdec+7p} 0 {10*tclk+tdec+5p} 0 {10*tclk+tdec+10p} {vdd}
+ {12*tclk+tdec+0p} {vdd} {12*tclk+tdec+5p} 0 {13*tclk+tdec+2p} 0 {13*tclk+tdec+7p} {vdd} {16*tclk+tdec+0p}
+ {vdd} {16*tclk+tdec+5p} 0 {17*tclk+tdec+2p} 0 {17*tclk+tdec+7p} {vdd} {19*tclk+tdec+9p} {vdd}
+ {19*tclk+tdec+14p} 0)
rtherm0 therm0_src THERM0 1k
vtherm1 therm1_src 0 pwl(0 0 {0*tclk+tdec+2p} 0 {0*tclk+tdec+7p} {vdd} {2*tclk+tdec+9p} {vdd} {2*tclk+tdec+14p}
+ 0 {3*tclk+tdec+0p} 0 {3*tclk+tdec+5p} {vdd} {5*tclk+tdec+5p} {vdd} {5*tclk+tdec+10p} 0 {6*tclk+tdec+9p} 0
+ {6*tclk+tdec+14p} {vdd} {7*tclk+tdec+0p} {vdd} {7*tclk+tdec+5p} 0 {8*tclk+tdec+2p} 0 {8*tclk+tdec+7p} {vdd}
+ {9*tclk+tdec+5p} {vdd} {9*tclk+tdec+10p} 0 {10*tclk+tdec+9p} 0 {10*tclk+tdec+14p} {vdd} {12*tclk+tdec+2p}
+ {vdd} {12*tclk+tdec+7p} 0 {13*tclk+tdec+5p} 0 {13*tclk+tdec+10p} {vdd} {14*tclk+tdec+9p} {vdd}
+ {14*tclk+tdec+14p} 0 {15*tclk+tdec+0p} 0 {15*tclk+tdec+5p} {vdd} {16*tclk+tdec+2p} {vdd} {16*tclk+tdec+7p} 0
+ {17*tclk+tdec+5p} 0 {17*tclk+tdec+10p} {vdd} {19*tclk+tdec+0p} {vdd} {19*tclk+tdec+5p} 0)
rtherm1 therm1_src THERM1 1k
vtherm2 therm2_src 0 pwl(0 0 {1*tclk+tdec+9p} 0 {1*tclk+tdec+14p} {vdd} {2*tclk+tdec+0p} {vdd} {2*tclk+tdec+5p}
+ 0 {4*tclk+tdec+5p} 0 {4*tclk+tdec+10p} {vdd} {5*tclk+tdec+9p} {vdd} {5*tclk+tdec+14p} 0 {6*tclk+tdec+0p} 0
+ {6*tclk+tdec+5p} {vdd} {7*tclk+tdec+2p} {vdd} {7*tclk+tdec+7p} 0 {8*tclk+tdec+5p} 0 {8*tclk+tdec+10p} {vdd}
+ {9*tclk+tdec+9p} {vdd} {9*tclk+tdec+14p} 0 {10*tclk+tdec+0p} 0 {10*tclk+tdec+5p} {vdd} {11*tclk+tdec+2p} {vdd}
+ {11*tclk+tdec+7p} 0 {13*tclk+tdec+9p} 0 {13*tclk+tdec+14p} {vdd} {14*tclk+tdec+0p} {vdd} {14*tclk+tdec+5p} 0
+ {15*tclk+tdec+2p} 0 {15*tclk+tdec+7p} {vdd} {16*tclk+tdec+5p} {vdd} {16*tclk+tdec+10p} 0 {18*tclk+tdec+0p} 0
+ {18*tclk+tdec+5p} {vdd} {19*tclk+tdec+2p} {vdd} {19*tclk+tdec+7p} 0)
rtherm2 therm2_src THERM2 1k
vtherm3 therm3_src 0 pwl(0 0 {4*tclk+tdec+9p} 0 {4*tclk+tdec+14p} {vdd} {5*tclk+tdec+0p} {vdd} {5*tclk+tdec+5p}
+ 0 {6*tclk+tdec+2p} 0 {6*tclk+tdec+7p} {vdd} {7*tclk+tdec+5p} {vdd} {7*tclk+tdec+10p} 0 {10*tclk+tdec+2p} 0
+ {10*tclk+tdec+7p} {vdd} {11*tclk+tdec+5p} {vdd} {11*tclk+tdec+10p} 0 {15*tclk+tdec+5p} 0 {15*tclk+tdec+10p}
+ {vdd} {16*tclk+tdec+9p} {vdd} {16*tclk+tdec+14p} 0 {18*tclk+tdec+2p} 0 {18*tclk+tdec+7p} {vdd}
+ {19*tclk+tdec+5p} {vdd} {19*tclk+tdec+10p} 0)
rtherm3 therm3_src THERM3 1k

xdwa THERM0 THERM1 THERM2 THERM3 PH1 PH2 CLK RST_N SEL0 SEL1 SEL2 SEL3 DOUT0 DOUT1 DOUT2 VDD 0 dwa

* next-stage loads, about 5 fF each
xcsel0 SEL0 0 cap_cmim w=1.8e-6 l=1.8e-6 m=1
xcsel1 SEL1 0 cap_cmim w=1.8e-6 l=1.8e-6 m=1
xcsel2 SEL2 0 cap_cmim w=1.8e-6 l=1.8e-6 m=1
xcsel3 SEL3 0 cap_cmim w=1.8e-6 l=1.8e-6 m=1
xcdout0 DOUT0 0 cap_cmim w=1.8e-6 l=1.8e-6 m=1
xcdout1 DOUT1 0 cap_cmim w=1.8e-6 l=1.8e-6 m=1
xcdout2 DOUT2 0 cap_cmim w=1.8e-6 l=1.8e-6 m=1

.save v(VDD) v(SEL0) v(SEL1) v(SEL2) v(SEL3) v(DOUT0) v(DOUT1) v(DOUT2)
.tran 10p {20.5*tclk} 0 1n

.control
run

* resample on the step grid so that a clock time maps to an index
linearize v(VDD) v(SEL0) v(SEL1) v(SEL2) v(SEL3) v(DOUT0) v(DOUT1) v(DOUT2)
let grid = length(time) / 20.5

* replay the expected rotation
compose codes values 2 3 0 2 4 1 4 0 3 0 4 2 0 3 1 4 0 2 4 0
let half = v(VDD)[0] / 2
let errors = 0
let checked = 0
let ptr = 0
let k = 2
while k lt 20
  let count = codes[k]
  let isel = floor((k + 0.8) * grid)
  let i = 0
  while i lt 4
    let offset = i - ptr
    if offset lt 0
      let offset = offset + 4
    end
    let expect = offset lt count
    let level = v(SEL$&i)[isel]
    if (level gt half) ne expect
      echo "sel$&i wrong at clock $&k"
      let errors = errors + 1
    end
    let i = i + 1
  end
  if k lt 19
    let idout = floor((k + 1.3) * grid)
    let bit0 = v(DOUT0)[idout]
    let bit1 = v(DOUT1)[idout]
    let bit2 = v(DOUT2)[idout]
    let level = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half)
    if level ne count
      echo "dout wrong at clock $&k"
      let errors = errors + 1
    end
  end
  let checked = checked + 1
  let ptr = ptr + count
  if ptr gt 3
    let ptr = ptr - 4
  end
  let k = k + 1
end
echo "dwa_edge_errors = $&errors"
echo "dwa_edge_codes_checked = $&checked"
.endc

.end
