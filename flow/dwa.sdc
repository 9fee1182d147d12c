# Pointer logic constraints

# clocks at the fast speed, CLK falling at 0
# All three come from one clock generator, so they stay related and every crossing is timed.
set period 100.0
set ph2_rise 3.2
create_clock -name clk -period $period -waveform [list [expr {$period / 2}] $period] [get_ports clk]
create_clock -name ph2 -period $period -waveform [list $ph2_rise 49.5] [get_ports ph2]
create_clock -name ph1 -period $period -waveform [list [expr {$period / 2 + 1.5}] 99.5] [get_ports ph1]

# SEL latch, open while PH2 is low
# Data from the comparators and the pointer arrive while the latch is already open, so its setup edge is the opening
# that came before them, with borrowing up to PH2's rise. Without this the default pairing would look one period
# late for setup and put the hold check at the wanted PH2 rise.
set_multicycle_path -setup 0 -from [get_clocks {clk ph1}] -fall_to [get_clocks ph2]

# asynchronous reset
# RST_N is released by the start-up sequence and not in step with any phase.
set_false_path -from [get_ports rst_n]

# comparator decisions 0.5 to 1.5 ns after CLK falls
set therm_max 1.5
set therm_min 0.5
set_input_delay -clock clk -clock_fall -max $therm_max [get_ports {therm[*]}]
set_input_delay -clock clk -clock_fall -min $therm_min [get_ports {therm[*]}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {therm[*] rst_n}]
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports {clk ph1 ph2}]

# outputs into the buffer pairs of netlist/dwa.spice
# The whole-circuit runs give the logic 1 ns (the d_cosim delay) from the latest decision to SEL, and the DAC takes
# SEL at PH2's rise. Both are held by one output delay, the gap that is left after the decision and the 1 ns.
# OpenSTA ends a set_max_delay from THERM at the latch's D pin and never carries it on to SEL, so the budget is
# given here, where the latch's borrowed path is checked. DOUT gets the same 1 ns after CLK's rise.
set cosim_delay 1.0
set sel_out [expr {$ph2_rise - $therm_max - $cosim_delay}]
set_output_delay -clock ph2 $sel_out [get_ports {sel[*]}]
set_output_delay -clock clk [expr {$period - $cosim_delay}] [get_ports {dout[*]}]
set_load 0.005 [all_outputs]

# borrowing limit for the resizer
# OpenSTA counts a latch that borrows as met and the resizer repairs nothing past its D pin, so THERM to SEL would
# go unrepaired. The limit ends the borrowing where the budget above leaves the latch 0.45 ns for D to Q (its slow
# corner delay with the derate), less the 0.25 ns latency of the PH2 tree, so the path is repaired at the D pin.
set latch_d_to_q 0.45
set ph2_latency 0.25
set_max_time_borrow [expr {$period - 49.5 + $therm_max + $cosim_delay - $latch_d_to_q - $ph2_latency}] [get_clocks ph2]
