* Clock generator timing

.param fast = {speed}
.param period = {100n + 300n * (1 - fast)}

* supply and clock
vdd VDD 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 5n 0.2n 0.2n {period / 2 - 0.2n} {period})
rclk clk_src CLK 50

* start from the CLK-low state
* Without these hints the operating point fails at ss_cold.
.nodeset v(PH1)=0 v(PH1B)={vdd} v(PH2)={vdd} v(PH2B)=0 v(LATCH)={vdd}

xclkgen CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB LATCH VDD 0 clkgen

* switch, summer and comparator loads as kit capacitors
* Squares of 12.8, 8.1 and 6.25 um give about 250, 100 and 60 fF.
xcph1 PH1 0 cap_cmim w=12.8e-6 l=12.8e-6 m=1
xcph1b PH1B 0 cap_cmim w=12.8e-6 l=12.8e-6 m=1
xcph2 PH2 0 cap_cmim w=12.8e-6 l=12.8e-6 m=1
xcph2b PH2B 0 cap_cmim w=12.8e-6 l=12.8e-6 m=1
xcph1e PH1E 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcph1eb PH1EB 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcph2e PH2E 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
xcph2eb PH2EB 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
xclatch LATCH 0 cap_cmim w=6.25e-6 l=6.25e-6 m=1

* one DAC unit on the phases, selected on odd clocks
vrefp VREFP 0 {vrefp}
vrefn VREFN 0 {vrefn}
vcmi VCMI 0 0.3
vinp inp_src 0 {vcm - 0.2}
vinn inn_src 0 {vcm + 0.2}
rinp inp_src INP 1k
rinn inn_src INN 1k
vsel SEL 0 pulse(0 {vdd} {period + 10n} 0.2n 0.2n {period - 0.2n} {2 * period})
xdac SEL PH1 PH1B PH2 PH2B INP INN VREFP VREFN BOTP BOTN VDD 0 dac_unit
xcsp BOTP VCMI cap_cmim w=6.4e-6 l=6.4e-6 m=1
xcsn BOTN VCMI cap_cmim w=6.4e-6 l=6.4e-6 m=1

.tran 10p {5n + 3.2 * period}

.control
save v(VDD) v(PH1) v(PH1B) v(PH1E) v(PH2) v(PH2B) v(PH2E) v(LATCH) v(BOTP) v(BOTN) v(VREFP) v(VREFN)
run
let half = v(VDD)[0] / 2

* time the second clock, after start-up
meas tran gap12 trig v(PH1) val=$&half fall=2 targ v(PH2) val=$&half rise=2
meas tran gap21 trig v(PH2) val=$&half fall=3 targ v(PH1) val=$&half rise=3
meas tran ph1e_lead trig v(PH1E) val=$&half fall=2 targ v(PH1) val=$&half fall=2
meas tran ph2e_lead trig v(PH2E) val=$&half fall=3 targ v(PH2) val=$&half fall=3
meas tran latch_delay trig v(PH1) val=$&half fall=2 targ v(LATCH) val=$&half rise=2
meas tran latch_margin trig v(LATCH) val=$&half fall=2 targ v(PH2E) val=$&half fall=3
meas tran ph1_width trig v(PH1) val=$&half rise=2 targ v(PH1) val=$&half fall=2
meas tran ph2_width trig v(PH2) val=$&half rise=2 targ v(PH2) val=$&half fall=3
meas tran ph1b_skew trig v(PH1) val=$&half fall=2 targ v(PH1B) val=$&half rise=2

* DAC settling on the second PH2, SEL high
* The time from 63 % to 86 % of the step is one time constant of an exponential.
meas tran t0 when v(PH2)=$&half rise=2
meas tran t1 when v(PH1)=$&half rise=3
meas tran botp0 find v(BOTP) at=$&t0
meas tran botn0 find v(BOTN) at=$&t0
let refp = v(VREFP)[0]
let refn = v(VREFN)[0]
let p63 = botp0 + 0.632 * (refp - botp0)
let p86 = botp0 + 0.865 * (refp - botp0)
let n63 = botn0 + 0.632 * (refn - botn0)
let n86 = botn0 + 0.865 * (refn - botn0)
meas tran tau_p trig v(BOTP) val=$&p63 rise=1 td=$&t0 targ v(BOTP) val=$&p86 rise=1 td=$&t0
meas tran tau_n trig v(BOTN) val=$&n63 fall=1 td=$&t0 targ v(BOTN) val=$&n86 fall=1 td=$&t0

* input gate settling on the next PH1, back from the references
meas tran botp1 find v(BOTP) at=$&t1
let t2 = t1 + 40n
meas tran inp1 find v(BOTP) at=$&t2
let s63 = botp1 + 0.632 * (inp1 - botp1)
let s86 = botp1 + 0.865 * (inp1 - botp1)
meas tran tau_s trig v(BOTP) val=$&s63 fall=1 td=$&t1 targ v(BOTP) val=$&s86 fall=1 td=$&t1

* report in nanoseconds
let gap12_ns = gap12 * 1e9
let gap21_ns = gap21 * 1e9
let ph1e_lead_ns = ph1e_lead * 1e9
let ph2e_lead_ns = ph2e_lead * 1e9
let latch_delay_ns = latch_delay * 1e9
let latch_margin_ns = latch_margin * 1e9
let ph1_ns = ph1_width * 1e9
let ph2_ns = ph2_width * 1e9
let ph1b_skew_ns = ph1b_skew * 1e9
let dac_tau_p_ns = tau_p * 1e9
let dac_tau_n_ns = tau_n * 1e9
let dac_tg_tau_ns = tau_s * 1e9
print gap12_ns gap21_ns ph1e_lead_ns ph2e_lead_ns latch_delay_ns latch_margin_ns ph1_ns ph2_ns ph1b_skew_ns dac_tau_p_ns dac_tau_n_ns dac_tg_tau_ns
.endc

.end
