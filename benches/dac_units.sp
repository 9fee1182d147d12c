HOMAD Cs1/DAC unit capacitances in this run's mismatch sample

.include ../netlist/integrator_caps.spice

* eight units of the integrator's size, each its own instance for its own mismatch draw, each driven by its
* own 0 V DC, AC 1 V source, so that C = imag(I) / (2 pi f)
vp0 p0 0 dc 0 ac 1
vp1 p1 0 dc 0 ac 1
vp2 p2 0 dc 0 ac 1
vp3 p3 0 dc 0 ac 1
vn0 n0 0 dc 0 ac 1
vn1 n1 0 dc 0 ac 1
vn2 n2 0 dc 0 ac 1
vn3 n3 0 dc 0 ac 1
xcp0 p0 0 cap_cmim w={cap_unit_side} l={cap_unit_side}
xcp1 p1 0 cap_cmim w={cap_unit_side} l={cap_unit_side}
xcp2 p2 0 cap_cmim w={cap_unit_side} l={cap_unit_side}
xcp3 p3 0 cap_cmim w={cap_unit_side} l={cap_unit_side}
xcn0 n0 0 cap_cmim w={cap_unit_side} l={cap_unit_side}
xcn1 n1 0 cap_cmim w={cap_unit_side} l={cap_unit_side}
xcn2 n2 0 cap_cmim w={cap_unit_side} l={cap_unit_side}
xcn3 n3 0 cap_cmim w={cap_unit_side} l={cap_unit_side}

.control
set num_threads=1
ac lin 1 1meg 1meg
* a source's current flows into its + node, so the capacitor's current is -i
let k = -1e15 / (2 * pi * 1e6)
let unit_p0_ff = k * imag(i(vp0))
let unit_p1_ff = k * imag(i(vp1))
let unit_p2_ff = k * imag(i(vp2))
let unit_p3_ff = k * imag(i(vp3))
let unit_n0_ff = k * imag(i(vn0))
let unit_n1_ff = k * imag(i(vn1))
let unit_n2_ff = k * imag(i(vn2))
let unit_n3_ff = k * imag(i(vn3))
print unit_p0_ff unit_p1_ff unit_p2_ff unit_p3_ff
print unit_n0_ff unit_n1_ff unit_n2_ff unit_n3_ff
.endc
.end
