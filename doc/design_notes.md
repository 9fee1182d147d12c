# Design notes

Each entry is a failure met while designing HOMAD, with its cause and the fix. Figures are from schematic
simulations at tt unless a corner is named.

## OTA gain only 52 dB

A plain folded cascode reached 52 dB at tt. The NMOS devices give an intrinsic gain of only 20 to 30 at lengths up
to 2 um with about 0.3 V across them, and the PMOS top sources sat in triode. Each NMOS cascode gate is now driven by
a one-transistor booster (regulated cascode), the sinks are longer and wider, and the PMOS cascode bias has more
headroom. The gain is 70.9 dB at tt and 65.3 dB at ss_hot, fast speed (bench ota).

## OTA output polarity

In the first netlist the folding node of INP drove OUTN, so the integrators had positive feedback. The cascode drains
were swapped, and the bench ota now checks the sign.

## Integrator common mode at the supply after reset

In the first int1_step run both outputs of the first integrator went to 1.2 V as soon as reset was released. The
switched-capacitor CMFB drove the gates of the folding sinks, about 2.3 pF, through 62.5 fF sense capacitors, so each
refresh moved the control node by only about 8 mV, and the node started from zero charge. Reset now presets the control
node to VBN while the outputs are held at VCM, so the sense capacitors start at VCM - VBN, and the refresh capacitor
equals the sense capacitor.

A first fix also split the sinks so that the loop drove only a quarter of them. The start-up bench then showed both
output common modes settling 33 mV above VCM: the switched-capacitor CMFB passes any shift of its control node straight
to the output common mode, and a quarter of the sink needs four times the shift to correct the same current. The whole
sink is back on the loop.

## Comparator kickback and the summer's floating nodes

The first summer opened its bottom-plate switches at PH1's fall, so the summing nodes floated during the decision and
dropped by 290 mV at LATCH, against 75 mV on the reference gates, and the thresholds moved far from their targets.
The bottom-plate switches now close whenever PH2 is low, through the decision gap, so the summing nodes are driven while
the comparators fire. The reference capacitor on each comparator's reference gate is 35 fF, because four comparators
kick each summing node while only one kicks each reference gate; the thresholds were more symmetric with 35 fF than
with 97 fF (bench thresholds).

## Threshold hysteresis from the SR latch

With a NAND SR latch the load on the StrongARM outputs depended on the held state, which gave about +-0.065 V of
hysteresis on the loop scale. Skewed inverters now buffer the StrongARM outputs into a NOR latch, and the thresholds are
the same for rising and falling inputs at 20 mV resolution.

## Decisions pulled toward zero by the comparator reset

The first whole-circuit run at tt converged to the right mean code, but a quarter-scale input gave codes swinging from
0 to 4 instead of alternating 2 and 3. A decision at y = 0.46 V came out above the 0.6 V threshold, and one at -0.46 V
below -0.6 V. LATCH fell at CLK's rise, a few gate delays before PH2E opened the summer's top-plate reset, so the
StrongARM reset kick stayed on the floating summing nodes into the next decision. LATCH was then made the NOR of PH1,
CLK and PH2 delayed by the non-overlap RC, so it rises as PH1 falls and falls about 3 ns into PH2, 43 ns before PH2E
falls at tt (bench clkgen). The present clock generator keeps that timing (see the clock generator's redraw below).

## Early-phase lead across corners

PH1E and PH2E must fall before PH1 and PH2. With gate delays alone their lead spread about 2:1 between ff_cold and
ss_hot. In the first clock generator an RC delay sensed by a NAND with tied inputs gave 0.50 ns at ff_cold and 1.00 ns
at ss_cold (bench clkgen). The present one gets its lead time from a weak pull-up ahead of the late drivers.

## Reset of the int1_step bench

At ss_cold the first int1_step read 119 ns. The bench had held the DAC at v = -0.8 through reset and released reset in
the middle of a PH2, so the first integrator entered the measured step at +0.09 V instead of -0.2 V and ended at
+0.49 V, outside the OTA's linear range. The bench now holds v = 0 through reset and releases it in PH1 of clock 9, and
ss_cold then reads 31.3 ns.

## Operating point of the switched-capacitor benches

int1_step stopped with "Transient op failed" because floating switched nodes and latches have no unique operating
point. Every bench that clocks the switches now ramps the supply from zero and starts the transient without an
operating point (uic).

## Phase glitches during the supply ramp

The clock generator gives short PH2 pulses while the supply ramps, and the int1_step post-processing took one of them
for a phase. Phases are now read only after the first CLK rise, and the stretched phase is found by its length.

## Whole-circuit simulation time

The first modulator_dc run took about 26 s of CPU per simulated clock at reltol 1e-4. The XSPICE bridges make ngspice
lower its truncation tolerance (trtol) from 7 to 1 for the whole circuit, so every edge took many more time steps.
The whole-circuit benches now set `xtrtol=7`, which keeps the analog default, and use gear integration at the
default reltol of 1e-3. The block benches keep reltol 1e-4, because int1_step resolves 0.1 % of a 0.4 V step.
Trapezoidal integration was about twice as fast but stopped with "timestep too small" in two of three 145-clock runs.

## Time step too small at a comparator decision

With gear, reltol 1e-3 and xtrtol 7, modulator_dc stopped at clock 65 with "timestep too small", 1.75 ns after CLK fell,
while the comparators were resolving an ordinary decision (27 mV of overdrive). The stop was repeatable, and a gmin of
1e-10 did not move it. The pointer's input bridge switched at exactly half the supply, with no hysteresis. With the
bridge switching at 30 % and 70 % of the supply, as a logic input does, the same run passes the point, and so does a
run with a 100 ps bridge delay. The 30 %/70 % bridge is kept. A run at reltol 1e-4 also passed, at about twice the CPU
time.

## Solver stops in the whole-circuit runs (open)

The bridge hysteresis removed the stop at clock 65 of the tt run, but the CI run of commit 3778bab still lost
whole-circuit runs:

| bench | corner | speed | how it stopped |
|---|---|---|---|
| modulator_dc | ff_cold | fast | "timestep too small" at 24 ns, during the 40 ns supply ramp |
| modulator_dc | ss_cold | slow | "timestep too small" at clock 15, 2.7 ns after CLK fell |
| modulator_dc | ff_cold | slow | "time reversal in Icarus Shim VPI" at the CLK rises of clocks 32 and 62 |
| modulator_sine | ss_cold | fast | "timestep too small" at 10.1 us (clock 101) |
| modulator_sine | ss_cold | slow | "timestep too small" at 62.4 us (clock 156) |
| modulator_sine | ss_hot | fast | "timestep too small" at 24.0 us (clock 240) |
| modulator_sine | ss_hot | slow | "timestep too small" at 99.2 us (clock 248) |
| modulator_sine | ff_cold | slow | "time reversal in Icarus Shim VPI" at 79.4 us (clock 199) |
| sndr_tt (outside CI) | tt | fast | "timestep too small" at clock 415 |

Each stop falls at a comparator decision or in the supply ramp. The time reversal is reported by ngspice's d_cosim
link when the analog solver rejects a step after Icarus has already advanced; Icarus cannot step back. Trapezoidal
integration made both kinds of stop more frequent. Runs at reltol 1e-4 passed the tt stop at clock 65 but cost about
twice the CPU. These rows stay on the pending list until the benches run through at every corner.

## CPU per clock and CI time

The whole modulator has 458 transistors (PSP models), of which the first integrator has 126, the quantizer 116, the
clock generator 88, the pointer's bridges and inverters 28, the second integrator 54 and the summer 28. A
simulated clock costs about 7 s of CPU with gear integration: modulator_dc at tt, fast, ran its 145 clocks in 16 minutes
beside five other runs. The CI run of commit 3778bab took 78 minutes on 8 cores, of which 4665 s were the specification
check, against the specification's aim of 30 minutes. The 1041-clock sndr_tt run would need about 2 hours by itself, so
it is stopped at its bench's 30 minutes in CI and is on the pending list, together with the CI time.

## SEL followed the comparators' reset into PH2

At ff_cold fast the SR latches of all four comparators flipped to 1 when LATCH fell 4.6 ns into PH2, and the first-cut
pointer logic passed the thermometer code straight to SEL, so the DAC switched from -0.8 V to +0.8 V in the middle of an
integration (held x1 86 % FS at that corner). The pointer logic now takes SEL through a latch that is transparent while
PH2 is low and holds from PH2's rise, and it registers the count that the DAC used at PH2's rise, so the pointer and DOUT
read the decision that the DAC used. modulator_dc and modulator_sine count the clocks whose SEL count in PH2 differs from
DOUT (rows sel_hold_dc and sel_hold_sine, at most 0). The comparator's own latch is not yet immune to the reset; that
comes with the comparator's revision.

## Pointer advanced twice a clock through the bridge

The input bridge reports an unknown level while an input crosses the band between 30 % and 70 % of the supply, so
Icarus sees each phase edge as 0 to x and x to 1 and runs an always_ff on posedge twice. The first-cut pointer
(`ptr <= ptr + count` at PH1's rise) advanced twice a clock. Its own dwa_cosim bench printed dwa_errors = 28 when run at
tt on the first-cut commit, but no row held that figure. The pointer logic now loads, at each phase's rise, only values
that no edge of the same phase changes (count and pointer at PH2's rise, the new pointer at PH1's rise), so a doubled
edge loads the same value twice. dwa_cosim reads 0 errors at tt with a comparator flip held through PH2 of two clocks,
and the project row dwa_cosim_errors now holds it.

## Clock generator redrawn without resistors

The first clock generator took its delays from four rppd resistors into MIM capacitors and used 34 kit cells
(88 transistors). Runs that stopped with "timestep too small" at ss_cold slow stopped while its rppd delay nodes
switched: a run saved at every node up to the stop (modulator_dc, trapezoidal integration, 1.00 us) showed the rppd
delay node and its sensing NAND moving fastest. It was also a fifth of the devices that the solver evaluates at every
iteration. The redrawn cell starts each phase from a ramp node charged through a long PMOS into a capacitor (a MIM
for gap21, an NMOS gate for gap12, whose threshold narrows the spread over the corners) and discharged by the clock in
one gate delay, and makes LATCH with a transistor NAND of PH1B, the inverted clock and PH2B into a 38 fF node. It has
43 transistors and no resistor. Schematic figures (bench clkgen, fast speed; the slow speed reads the same gaps):

| corner | gap12 (ns) | gap21 (ns) | PH1E lead (ns) | PH2E lead (ns) | LATCH after PH1 (ns) | LATCH fall to PH2E fall (ns) |
|---|---|---|---|---|---|---|
| tt | 4.84 | 2.78 | 0.73 | 0.72 | 0.39 | 41.9 |
| ff_cold | 3.24 | 1.71 | 0.51 | 0.51 | 0.24 | 44.7 |
| ss_cold | 6.54 | 4.15 | 0.91 | 0.89 | 0.72 | 39.0 |
| ss_hot | 7.60 | 4.67 | 1.07 | 1.04 | 0.68 | 37.1 |

The decision gap at ss_hot (7.6 ns) is longer than the first cell's 5.7 ns and shortens PH2 there to 42.8 ns, still
well above the worst settling time that int1_step measured on the first cut (30.9 ns at ss_cold). The DAC switch time constants of the same bench are
within 1 % of the first cell's.

## Solver stops at the comparators' decision

With the clock generator redrawn, the stops that remain fall at a decision. A run saved at every node up to a stop
(the -6 dBFS in-band sine of sndr_tt at tt slow, gear, stop at 2.0019 us, clock 5) shows the cause. LATCH rises, and within 0.25 ns
the DA and DB nodes of all four StrongARMs fall from 1.2 V to 0.33 V while XA and XB start to regenerate. The solver
reaches that point with steps of 70 to 90 ps, fails to converge, and cuts the step down to its floor. The tail device
(4u/0.13u on the full LATCH swing) makes the integration phase far faster than the decision gap needs, and the
regenerating nodes carry only a few femtofarads.

Settings tried on the present circuit, each from the same decks (modulator_dc with its quarter-scale input, and a
-6 dBFS in-band sine), tt unless named:

| integration | reltol | other | run | result |
|---|---|---|---|---|
| trapezoidal | 1e-3 | | dc, slow, 145 clocks | stop at 402 ns, the first decision |
| trapezoidal | 1e-3 | | dc, fast, 145 clocks | stop at clock 115, 2.2 ns after CLK fell |
| trapezoidal | 1e-3 | | sine, slow, 1041 clocks | stop at clock 146, 2 ns after CLK fell |
| trapezoidal | 1e-3 | xmu 0.45 | dc, slow, 145 clocks | stop at clock 63 |
| trapezoidal | 1e-3 | xmu 0.45 | dc, fast, 125 clocks | completed |
| trapezoidal | 1e-3 | xmu 0.45 | sine, slow, 150 clocks | completed |
| gear | 1e-3 | xtrtol 7 | dc, fast, 125 clocks | stop at clock 35 |
| gear | 1e-3 | xtrtol 7 | sine, slow, 150 clocks | stop at clock 5 |
| gear | 1e-3 | xtrtol 12 | dc, slow, 145 clocks | stop at clock 30 |
| gear | 1e-3 | xtrtol 12 | dc, fast, 125 clocks | stop at clock 44 |
| trapezoidal | 3e-4 | | sine, slow, 8 clocks | passed the clock-5 stop of gear |

A stop moves with any change to the circuit or the settings, because the loop is chaotic: the same stop at clock 5
disappeared with a 2 ns logic delay, with bridges at half the supply, or with ideal 10 fF capacitors on the
comparator's nodes (a diagnostic). So a
short run that completes says little. The whole-circuit benches now use trapezoidal integration with xmu 0.45, which
damps the ringing of stiff nodes, at reltol 3e-4. Runs still stop at single decisions (see the CI run below) until the comparator is redrawn with
a tail sized for the gap and real capacitance on its regenerating nodes, which is part of its revision with the
preamplifier.

A tail of 1u in place of 4u (a diagnostic on the committed settings, modulator_dc at tt fast, 30 clocks) left the
iterations unchanged at about 1250 a clock, and with reltol 1e-3 they were 800 a clock, so a gentler comparator only
pays if it lets the runs go back to the looser tolerance without stopping.

Each kit MIM capacitor carries a 55 mOhm series resistor, so its inner node has a time constant of femtoseconds.
With that resistor left out of every cap_cmim (a diagnostic only, never the design) trapezoidal runs took 13 % fewer
iterations at tt fast and passed the stop at 402 ns at tt slow.

## CPU per clock, second round

All figures are ngspice's own counters (`rusage all`, now printed by every whole-circuit bench), on this machine's
8 cores, whole modulator on schematics. The CPU time of one Newton iteration grows with the load: 5.0 ms with about
four runs sharing the cores, 7.4 ms with ten. So the same run costs up to half as much again in CI as alone.

| circuit and settings | run | iterations a clock | accepted and rejected points a clock | CPU-s a clock |
|---|---|---|---|---|
| first cut: gear, reltol 1e-3, step cap T/50 | modulator_dc, tt fast, 30 clocks | 1534 | 242 and 77 | 9.2 (four runs) |
| first cut: trapezoidal, reltol 1e-3, cshunt | modulator_dc, tt fast, 30 clocks | 949 | 157 and 31 | 5.6 (four runs) |
| new clock generator: trapezoidal, reltol 1e-3 | modulator_dc, tt fast, 30 clocks | 778 | 129 and 28 | 5.7 (ten runs) |
| new clock generator: gear, reltol 1e-3 | modulator_dc, tt fast, 30 clocks | 1153 | 178 and 61 | 6.8 (six to ten runs) |
| new clock generator: trapezoidal, xmu 0.45, reltol 1e-3 | modulator_dc, tt fast, 125 clocks | 749 | | 4.1 (nine runs) |
| as committed: trapezoidal, xmu 0.45, reltol 3e-4 | modulator_dc, tt slow, 145 clocks, CI run of commit e05d52d | 1245 | 206 and 72 | 9.2 (ten runs) |
| as committed | modulator_dc, ff_cold fast, 145 clocks, same CI run | 1282 | 212 and 75 | 9.2 (ten runs) |

Half the transistors of the clock generator went with its redraw, which saved about a fifth of the iterations of a
clock and a tenth of the transistors that each iteration evaluates.
The committed settings spend about 60 % more iterations than trapezoidal integration at reltol 1e-3, which stopped
at decisions far more often. A clock therefore costs 8 to 9 CPU-s with the machine loaded as in CI, more than three
times the budget of 2.5 s, and the 1041-clock sndr_tt would need about 2.5 hours. Most of the time goes into the PSP
evaluation of every transistor at every iteration (a profile of a short run puts 70 % of it there), so the next steps
are fewer and gentler events a clock, fewer transistors, and a comparator that the solver can follow with larger
steps.

## Whole-circuit runs of the CI run of commit e05d52d

With the committed settings 22 of the 24 startup, modulator_dc and modulator_sine runs completed, and none reported a
d_cosim time reversal. Two stopped with "timestep too small", each at a comparator decision: startup at ss_hot fast
(clock 62) and modulator_dc at tt fast (clock 140). The sndr_tt runs were stopped by their bench's time limit. Outside CI, sndr_tt at tt with the same settings
(signoff sim, both speeds at once beside other runs) had not finished either speed after 110 minutes, so there is no
transistor SNDR figure for this circuit yet.

The SEL check found one real miss. At ss_cold slow (modulator_sine, clock 95) a near-metastable decision came less
than 1 ns before PH2's rise, so the pointer logic, which answers 1 ns after its input, raised SEL0 0.7 ns into PH2.
The DAC unit then settled to its reference well inside PH2, so the conversion hardly noticed, but the timing budget of
the gap (decision, then 1 ns of logic, then the SEL drivers) does not hold for such a decision. The comparator's
revision must bound its decision time at 0.1 mV of overdrive at ss_cold, as the plan asks.

The same run noted that an operating point of the comparator bench converged only through ngspice's transient
fallback, as the loops bench's had at ss_cold. Its offsets (8.18 mV sigma over the 30 samples) are read from
transients that start from that point, and the bench's operating point is to be mended with the comparator.

## CI time

`bash .ci/run` on a clean clone of commit fccf69b, with an empty HOME, took 4255 s (71 minutes) on 8 cores and ended
SIGNOFF OPEN, with the same figures and the same two solver stops as the run of commit e05d52d. The specification
check took 4241 s of it. The sndr_tt bench is stopped at 10 minutes there, so most of the time goes into the 24 other
whole-circuit runs. The aim of 30 minutes stays on the pending list (ci_time).
