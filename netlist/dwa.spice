* DWA pointer through d_cosim

.subckt dwa THERM0 THERM1 THERM2 THERM3 PH1 PH2 CLK RST_N SEL0 SEL1 SEL2 SEL3 DOUT0 DOUT1 DOUT2 VDD VSS

* sense inputs like a logic gate
* The input bridge reads 0 below 30 % of the supply and 1 above 70 %. A single threshold at half the supply once
* stopped a run at a comparator decision. In between it reports an unknown level, so the logic sees each edge twice
* (0 to x, x to 1) and its registers are written to load the same value both times.
* The bridge has no delay, so every input change lands on the analog time point that found it. With 20 ps, two
* comparator outputs that switched a few ps apart could land inside one later time step, and d_cosim then posted
* only the last of the SEL changes that they caused: one SEL line kept its old level until its value next changed.
asense [%vd(THERM3 VSS) %vd(THERM2 VSS) %vd(THERM1 VSS) %vd(THERM0 VSS) %vd(PH1 VSS) %vd(PH2 VSS) %vd(CLK VSS) %vd(RST_N VSS)]
+ [dtherm3 dtherm2 dtherm1 dtherm0 dph1 dph2 dclk drst_n] dwa_sense
.model dwa_sense adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=0 fall_delay=0

* pointer logic in Icarus
* Vectors map MSB first. The 1 ns output delay stands for the synthesised logic and is what its therm-to-sel path
* must meet. A shorter delay leaves the analog solver too little room after a logic event and ended runs with a
* time reversal in the Icarus link.
alogic [dtherm3 dtherm2 dtherm1 dtherm0 dph1 dph2 dclk drst_n]
+ [dsel3 dsel2 dsel1 dsel0 ddout2 ddout1 ddout0] dwa_logic
.model dwa_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dwa.vvp"] delay=1n

* drive outputs to the rails
* The output bridge ramps in 100 ps, about a loaded gate's edge.
adrive [dsel3 dsel2 dsel1 dsel0 ddout2 ddout1 ddout0] [asel3 asel2 asel1 asel0 adout2 adout1 adout0] dwa_drive
.model dwa_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* buffer each output with a kit inverter pair
* SEL ends in inv_2 for a sharp edge into its DAC unit's gating inside the decision gap; DOUT only drives a 20 fF pin.
xsel0a nsel0 asel0 VDD VSS sg13g2_inv_1
xsel0b SEL0 nsel0 VDD VSS sg13g2_inv_2
xsel1a nsel1 asel1 VDD VSS sg13g2_inv_1
xsel1b SEL1 nsel1 VDD VSS sg13g2_inv_2
xsel2a nsel2 asel2 VDD VSS sg13g2_inv_1
xsel2b SEL2 nsel2 VDD VSS sg13g2_inv_2
xsel3a nsel3 asel3 VDD VSS sg13g2_inv_1
xsel3b SEL3 nsel3 VDD VSS sg13g2_inv_2
xdout0a ndout0 adout0 VDD VSS sg13g2_inv_1
xdout0b DOUT0 ndout0 VDD VSS sg13g2_inv_1
xdout1a ndout1 adout1 VDD VSS sg13g2_inv_1
xdout1b DOUT1 ndout1 VDD VSS sg13g2_inv_1
xdout2a ndout2 adout2 VDD VSS sg13g2_inv_1
xdout2b DOUT2 ndout2 VDD VSS sg13g2_inv_1

.ends dwa
