DWA pointer through d_cosim

.include netlist/dwa.spice

* supply, clocks and reset
vdd VDD 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
rclk clk_src CLK 50
vph1 ph1_src 0 pulse(0 {vdd} 3n 0.2n 0.2n 46.8n 100n)
rph1 ph1_src PH1 50
vph2 ph2_src 0 pulse(0 {vdd} 55n 0.2n 0.2n 42.8n 100n)
rph2 ph2_src PH2 50
vrst rst_src 0 pwl(0 0 250n 0 250.2n {vdd})
rrst rst_src RST_N 1k

* thermometer codes, one a clock, changing after PH1 falls
* every comparator flips 7 ns into PH2 of clocks 3 and 12 and stays flipped until the next decision
vtherm0 therm0_src 0 pwl(0 0 52n 0 52.2n {vdd} 352n {vdd} 352.2n 0 452n 0 452.2n {vdd} 1252n {vdd} 1252.2n 0 1352n 0 1352.2n {vdd} 1952n {vdd} 1952.2n 0 2052n 0 2052.2n {vdd})
vkick0 therm0_kick therm0_src pwl(0 0 362n 0 362.2n {vdd} 451.8n {vdd} 452n 0 1262n 0 1262.2n {vdd} 1351.8n {vdd} 1352n 0)
rtherm0 therm0_kick THERM0 1k
vtherm1 therm1_src 0 pwl(0 0 52n 0 52.2n {vdd} 252n {vdd} 252.2n 0 552n 0 552.2n {vdd} 952n {vdd} 952.2n 0 1152n 0 1152.2n {vdd} 1252n {vdd} 1252.2n 0 1352n 0 1352.2n {vdd} 1752n {vdd} 1752.2n 0 1852n 0 1852.2n {vdd} 1952n {vdd} 1952.2n 0 2152n 0 2152.2n {vdd})
vkick1 therm1_kick therm1_src pwl(0 0 362n 0 362.2n {vdd} 451.8n {vdd} 452n 0 1262n 0 1262.2n {vdd} 1351.8n {vdd} 1352n 0)
rtherm1 therm1_kick THERM1 1k
vtherm2 therm2_src 0 pwl(0 0 152n 0 152.2n {vdd} 252n {vdd} 252.2n 0 652n 0 652.2n {vdd} 952n {vdd} 952.2n 0 1352n 0 1352.2n {vdd} 1452n {vdd} 1452.2n 0 1552n 0 1552.2n {vdd} 1752n {vdd} 1752.2n 0 2152n 0 2152.2n {vdd} 2252n {vdd} 2252.2n 0 2352n 0 2352.2n {vdd})
vkick2 therm2_kick therm2_src pwl(0 0 362n 0 362.2n {vdd} 451.8n {vdd} 452n 0 1262n 0 1262.2n {vdd} 1351.8n {vdd} 1352n 0)
rtherm2 therm2_kick THERM2 1k
vtherm3 therm3_src 0 pwl(0 0 752n 0 752.2n {vdd} 852n {vdd} 852.2n 0 1352n 0 1352.2n {vdd} 1452n {vdd} 1452.2n 0 2152n 0 2152.2n {vdd} 2252n {vdd} 2252.2n 0)
vkick3 therm3_kick therm3_src pwl(0 0 362n 0 362.2n {vdd} 451.8n {vdd} 452n 0 1262n 0 1262.2n {vdd} 1351.8n {vdd} 1352n 0)
rtherm3 therm3_kick THERM3 1k

xdwa THERM0 THERM1 THERM2 THERM3 PH1 PH2 CLK RST_N SEL0 SEL1 SEL2 SEL3 DOUT0 DOUT1 DOUT2 VDD 0 dwa

* next-stage loads, about 5 fF each
xcsel0 SEL0 0 cap_cmim w=1.8e-6 l=1.8e-6 m=1
xcsel1 SEL1 0 cap_cmim w=1.8e-6 l=1.8e-6 m=1
xcsel2 SEL2 0 cap_cmim w=1.8e-6 l=1.8e-6 m=1
xcsel3 SEL3 0 cap_cmim w=1.8e-6 l=1.8e-6 m=1
xcdout0 DOUT0 0 cap_cmim w=1.8e-6 l=1.8e-6 m=1
xcdout1 DOUT1 0 cap_cmim w=1.8e-6 l=1.8e-6 m=1
xcdout2 DOUT2 0 cap_cmim w=1.8e-6 l=1.8e-6 m=1

.control
save v(VDD) v(SEL0) v(SEL1) v(SEL2) v(SEL3) v(DOUT0) v(DOUT1) v(DOUT2)
tran 0.1n 2400n

* resample on a 0.1 ns grid so that a clock time maps to an index
linearize v(VDD) v(SEL0) v(SEL1) v(SEL2) v(SEL3) v(DOUT0) v(DOUT1) v(DOUT2)

* replay the expected rotation
compose codes values 2 3 1 0 1 2 3 4 3 1 1 2 0 4 2 3 3 1 2 0 1 4 2 3
let half = v(VDD)[0] / 2
let errors = 0
let checked = 0
let ptr = 0
let k = 2
while k lt 24
  let count = codes[k]
  let isel = k * 1000 + 800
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
  if k lt 23
    let idout = (k + 1) * 1000 + 300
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
echo "dwa_errors = $&errors"
echo "dwa_codes_checked = $&checked"
.endc

.end
