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

## Solver stops in the whole-circuit runs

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

## Revised loop, b1 = 1/3

With b1 = 0.5 the ideal bound on the held x1 is 25 % FS, and the first cut read 29.3 % to 39.1 % against the 30 % row.
Ci1 is now 12 units of 62.5 fF (0.75 pF), so b1 = 1/3 and the bound is 16.7 %, and the summer weights u, x1 and x2 as
1 : 6 : 1.5 (C0, C1 and C2 of 2, 12 and 3 units of 25 fF a side). A smaller b1 doubles OTA1's input-referred noise for
the same load, so OTA1 drives 2 pF of explicit load a side in place of 1 pF. To keep the settling time, both OTAs carry
1.5 times the first cut's current at the same current density (411 uA an OTA at tt fast, bench ota, schematic). OTA2
takes the same current, because a leaner OTA2 would need bias lines of its own and would save about 0.17 mW. The
capacitor values live in netlist/integrator_caps.spice, which the integrators and the ota, loops and int1_step
benches all include.

The first sizing with the wider main devices settled in 39.2 ns at ss_cold fast. The boosters of the NMOS cascodes
recovered slowly after slewing, because the cascode gates had grown, and doubling their devices (10u, 5 uA load)
brought ss_cold fast to 29.4 ns. At ss_hot fast the 0.4 V step still takes 39.2 ns (limit 45 ns, design target
35 ns). During the step the input tail current (240 uA) exceeds the sink current (180 uA), so one folding node loses
its cascode current, the output overshoots by 9 to 13 %, and a tail of about -0.15 % decays with OTA1's slow
common-mode loop. Larger common-mode sense capacitors (three units, common-mode loop 2.3 to 11.9 MHz) made ss_cold
fast worse (38.5 ns), and a stronger booster clamp changed nothing, because VBNC is within a threshold of the clamp's
source at ss_cold. Sink current at or above the tail current is the likely cure and costs power.

## Comparator with output offset storage

The first cut's 8.2 mV offset at an effective k of 0.093 was 88 mV on the loop scale. Each comparator now has a
preamplifier ahead of the StrongARM. Its signal pair (1u/0.3u) sees the summer and its reference pair the ladder taps,
each pair with its own 10 uA tail from VBN (2.5 uA at slow speed), and the diode loads with a cross-coupled pair at
0.87 of their width give a gain of about 5. In PH2, while the summer's top plates sit at VCM, the reference gates are
shorted to the same tap and the StrongARM's inputs are held at VDD, so the preamplifier's offset is stored on the 55 fF
coupling capacitors. The StrongARM carries 10 fF on DA and DB and 4 fF on XA and XB, and the output latch is written
only while LATCH is high, so the StrongARM's reset cannot reach OUT. Each comparator has 37 transistors.

The comparator bench now includes the auto-zero phase, and its operating point converges without the transient
fallback. Schematic figures:

| run | figure |
|---|---|
| comparator, tt, 30 samples | offset sigma 1.79 mV, 16.7 mV on the loop scale at k = 0.107 |
| comparator, 30 samples, StrongARM inputs 1u/0.3u | offset sigma 2.48 mV, so the StrongARM inputs grew to 2u/0.5u |
| comparator, nominal, tt / ff_cold / ss_cold / ss_hot | decision at 0.1 mV in 0.83 / 0.53 / 1.28 / 1.35 ns after LATCH rises |
| thresholds, tt fast, nominal | -0.606, -0.200, 0.200, 0.606 V on the loop scale, each within 0.64 mV of its tap target at the comparator |

The effective k is 0.107, close to the static 0.1069, where the plan expected about 0.07. The preamplifier keeps the
StrongARM's kickback off the summing node, which took a quarter of the first cut's k. The taps are set for that k:
21.5 mV between T2 and T3 and 64.5 mV between T1 and T4.

## Where the time points of a clock go

A 30-clock modulator_dc run at tt fast (the circuit before the loop and comparator revision, committed settings)
took 204 accepted time points a clock, and 116 with reltol 1e-3. Counted by position in the clock (CLK falls at 0 and
rises at 50 ns):

| part of the clock | reltol 3e-4 | reltol 1e-3 |
|---|---|---|
| decision, 0 to 3 ns after CLK falls | 47.5 | 27.5 |
| start of PH2 (DAC, integration, comparator reset), 3 to 10 ns | 52.1 | 21.2 |
| rest of PH2 | 16.3 | 13.9 |
| CLK rise to the start of PH1 (phases, DOUT, sampling, pointer), 50 to 56 ns | 75.9 | 40.6 |
| rest of PH1 | 12.5 | 12.6 |

Nine tenths of the points fall in the few nanoseconds after the two clock edges, where about twenty edges of phases,
logic and switches follow one another, and the tighter tolerance nearly doubles them. The flat parts of the phases
take one point for every step cap (T/20). With the revised loop and comparator the same 30-clock run took 1,254 Newton
iterations a clock at reltol 3e-4 and 806 at 1e-3, the same as before the revision.

## Default tolerance tried on the revised comparator (failed)

The revised comparator's regenerating nodes carry real capacitance, and short runs at reltol 1e-3 completed, so the
whole-circuit settings were tried at 1e-3 in a full `signoff run`. Twelve of the first thirteen startup and
modulator_dc runs stopped with "timestep too small" between 0.7 and 8.0 us, several a few nanoseconds into PH2, where
the comparators auto-zero and reset. The fixture went back to reltol 3e-4. A clock therefore still costs about 9 CPU-s
with the machine loaded as in CI.

## First integrator drawn (first cut)

layout/integrator1.tcl draws the first integrator in Magic: the OTA as its own cell in rows (CMFB sinks mirrored,
cascodes and mirrors interleaved ABBA with dummies at the row ends, the input pair in its own well tied to the tail),
the switch and DAC rows, and Cs1 with Ci1 as a 4 x 8 array of 62.5 fF units with a dummy ring, both sides' centroids at
its centre. The 2 pF loads sit beside the OTA. The cell is 105.45 um by 207.46 um (0.0219 mm^2, about 9 % over the
plan's 0.02 mm^2). The script reads the capacitor values from netlist/integrator_caps.spice and stops if they no longer
match the drawn array.

`signoff run layout/integrator1.toml` finds no DRC error. LVS matches the devices and nets of the netlist exactly
apart from the estimated wire loads (cparasitic) that the schematics carry: 14 in netlist/integrator1.spice, 12 in
cells/ota.sch and 6 in each DAC unit. Those estimates must move out of the leaf cells that are drawn, to the level
above, before LVS can pass; integrator2 uses the same OTA and then needs its own estimates. The configuration stays
outside signoff/ until then, so CI does not run it.

Two slips of the first drawing are worth keeping in mind. The fingers must follow the schematic's w/ng exactly: a
108 um device drawn as eight 13.5 um fingers in place of eighteen 6 um ones carried 223 uA instead of 176 uA in the
kit's model, and the first cut settled in 174 ns. And uneven coupling between the two sides turns the output
common-mode drift into a slow differential error: flipping the straps in rows 2 and 4 of the array and keeping the
virtual-ground and top-plate wires clear of neighbours took tt fast settling from 62.7 ns to 41.7 ns.

On the extracted integrator (every other block on its schematic, bench int1_step, run of that configuration) the
0.4 V step settles in 41.7 ns (tt), 34.1 ns (ss_hot), 45.7 ns (ss_cold, over the 45 ns limit) and 30.5 ns (ff_cold) at
fast speed, and 61.3 ns to 102.0 ns at slow speed. The schematic reads 25.8 ns at tt fast. The step is about 6 % larger
than on the schematic, so the extracted b1 is near 0.35: about 17 fF a side couples the Cs bottom-plate wiring onto
the top plate and the virtual ground. Shielding those wires is the next step, with the two output pins (OTA output
and the Ci plate) that the loops bench needs to probe between them.

## First integrator's LVS and extraction

LVS of the drawn first integrator failed only on the estimated wire loads (cparasitic) of its netlists. The
estimates stay in the schematics, because every schematic simulation needs them, and the layout is matched against
copies without them: `make drawn` writes build/drawn/ota.spice, dac_unit.spice and integrator1.spice with the
cparasitic lines removed, and signoff/integrator1.toml takes those. LVS then matches, DRC stays clean, and the
planted array-map slip (tests/faults/array_map_unit.patch) is caught by LVS.

The extraction cannot yet replace the schematic in the whole-circuit runs. Magic writes every finger and every dummy
as its own transistor, so the integrator's 76 instances become 299, and each PSP instance is evaluated at every Newton
iteration. A 30-clock modulator_dc run at tt fast (ngspice counters, about eight runs sharing the machine) took 37,669
iterations with the extracted first integrator and second integrator's OTA, and 38,249 on schematics, but 377 s of
device load time against 198 s and 46.7 s of matrix factoring against 14.4 s, so a clock cost 15.2 CPU-s against 7.4.
signoff/homad.toml therefore keeps every block on its schematic, and the extracted rows are held in
signoff/integrator1.toml.

With the OTA cell's extraction in the loops bench (a diagnostic run), the bench printed phase margins 360 deg too
high: the continuous phase gains a whole turn where the loop gain passes close to the origin at low frequency. Each
phase is now taken into (-360, 0] deg before the margin is read. The schematic figures do not change.

The extracted integrator settled far slower than the schematic: 41.8 ns against 24.8 ns at tt fast (`signoff sim` of
int1_step, first booster). Its step left a tail of about 0.3 % at 30 ns that decayed with a time constant of about 15 ns. Runs of the
same deck with groups of the extracted wiring capacitances taken out (a diagnostic on copies of the netlist) showed
that no single coupling causes it. With every wiring capacitance removed the extraction settles like the schematic,
and removing only the OTA's internal wiring, only the wiring on X1P and X1N, or only that on the summing nodes and top
plates each took away part of the tail, which points at the cascode boosters: every load on the folding
and output nodes slows their local loops. With the faster booster of the crossing fix (below: twice the load current
and width) the extracted integrator settles in 32.1 ns at tt, 30.3 ns at ss_hot, 34.5 ns at ss_cold and 23.9 ns at
ff_cold at fast speed, and in 73.9 ns to 90.9 ns at slow speed (`signoff run signoff/integrator1.toml` in the
`bash .ci/run` of commit 7e82eb3, bench int1_step, every other block on its schematic). The fast row also fails on
the extraction for the steps made once conversion has run.

## Solver stops at the comparators' reset

With the revised comparator the whole-circuit runs at reltol 3e-4 and xmu 0.45 stopped at a new place: when LATCH
falls in PH2 and the four StrongARMs reset. A run saved at every node up to such a stop (modulator_dc at tt slow,
stop at 2.009 us, clock 5, 9 ns after CLK fell) shows LATCH halfway down (0.78 V to 0.50 V in the last step, a slow edge at this
corner), the tails turning off and DA, DB and the tail node of every StrongARM rising from 0 V to 0.14 V together,
while the held inputs LP and LN are kicked 26 mV above VDD through the input devices' gates. The solver had taken steps
of 0.2 to 0.46 ns into that edge, and then failed to converge at every smaller step down to its floor, with 1,212
iterations spent on the last point. Nothing in the saved waveforms is discontinuous, and the comparators' outputs and
the pointer logic's inputs sit at the rails, so the logic does not take part. Six startup and modulator_dc runs of a
`signoff run` stopped this way before that run was ended, each 9 to 14 ns after CLK fell, where LATCH falls.

The same deck passed the stop with xmu at its default of 0.5, with gear, and with reltol 1e-4. With xmu at its default
the startup runs at ss_cold fast, ss_hot fast and ss_cold slow and modulator_dc at ss_hot slow, which had stopped at
1.31 us, 1.11 us, 11.21 us and 7.21 us, also ran past their stops at the same CPU cost, so the fixture leaves xmu at its
default. Because a stop moves with any change, that only moved the stops. In the `bash .ci/run` of commit ffb8f3d six
of the 24 whole-circuit runs stopped: two during a decision (startup at ss_cold slow, clock 69, and modulator_dc at
ss_hot slow, clock 105, 2.5 ns and 1.4 ns after CLK fell) and four band-edge sine runs at the reset, 8.8 to 12.2 ns
after CLK fell (tt fast at clock 123, ss_cold fast at clock 45, ss_cold slow at clock 169, ss_hot slow at clock 24).
The first cut had lost two of its 24 runs, both during a decision. The reset itself is the thing to mend: a reset that starts
before the tail opens, or gentler reset devices on the regenerating nodes, checked on long runs at every corner before
it is taken.

## Solver stops at the comparators' reset, second round

On the circuit of commit f5126c9 (its OTA and DAC wire loads left out for a while, which moved every stop of the
CI run) modulator_sine at ss_hot slow stopped at 2.0139 us (clock 5), 13.9 ns after CLK fell. LATCH was at 0.65 V, halfway
through a fall of more than 1 ns, where the reset PMOS MR1 to MR4 of all four StrongARMs start to conduct while MT
is still on. The solver had stepped 0.95, 0.71 and 0.47 ns into that edge, then failed at every cut down to
2.5e-20 s, with 1,266 iterations on the last point. ngspice named no node ("cause unrecorded"), so the failing
test was a device's, not a node voltage's. startup at ss_cold slow and modulator_dc at ss_hot slow, which had
stopped at a decision in CI, ran to their end on the same circuit.

A single stop says almost nothing about a fix. This one disappeared with 2 fF more on the DOUT0 load, which has no
part in the reset, and with two diagnostics on the clock generator's LATCH NAND (its NMOS stack reordered, or 2 fF
on its stack nodes). Only whole runs to their end count, and a change is judged by how often runs stop.

`itl4` does not help. With `itl4=40` the run stopped at the same point with identical counters. The 1,266
iterations of the last point are about 100 for each of its 12 or 13 step cuts, because ngspice raises its
per-point limit to 100 when itl4 is smaller, so the default of 10 never limited Newton here.

A sharper LATCH made the stops more frequent. With LATCH buffered in the quantizer (inv_2 then inv_4, an edge of
about 0.1 ns at the comparators) three runs of three stopped at a reset, 11 to 13 ns after CLK fell:

| bench | corner | speed | stop |
|---|---|---|---|
| modulator_sine | ss_cold | fast | 0.411 us, clock 4 |
| startup | ss_cold | slow | 7.211 us, clock 18 |
| modulator_sine | ss_hot | slow | 11.613 us, clock 29 |

The abrupt reset therefore looks like the weak point. With 1u devices the DA, DB, XA and XB nodes of all four comparators charge
to VDD at once, DA rising 10 % to 90 % in 0.45 to 0.65 ns at ss_hot slow, while the floating tails follow them up,
LP and LN are kicked above VDD and the output latch's K node below ground. MR1 to MR4 are now 0.3u/0.13u, and DA
rises in 0.8 to 1.0 ns there, still far inside the 80 ns or more that LATCH stays low. Every
run of the check completed (schematic, trapezoidal integration, reltol 3e-4, fixture unchanged):

| bench | corner | speed | clocks | result | iterations a clock | CPU-s a clock |
|---|---|---|---|---|---|---|
| modulator_sine | ss_hot | slow | 257 | completed, int1_peak 15.6 % FS, sel_mismatch 0 | 1177 | 6.7 |
| modulator_sine | ss_cold | fast | 257 | completed, int1_peak 16.2 % FS, sel_mismatch 0 | 1139 | 7.0 |
| modulator_sine | tt | fast | 257 | completed, int1_peak 16.0 % FS, sel_mismatch 0 | 1217 | 7.2 |
| modulator_sine | ss_cold | slow | 257 | completed, int1_peak 14.1 % FS, sel_mismatch 0 | 1200 | 7.2 |
| startup | ss_cold | slow | 80 | completed, settles in 15 clocks | 1115 (1137 before) | 6.7 |
| modulator_dc | ss_hot | slow | 145 | completed, code error 0, sel_mismatch 0 | 1147 (1176 before) | 6.5 |
| modulator_sine | ff_cold | fast | 257 | completed, int1_peak 15.6 % FS, sel_mismatch 0 | 1242 | 7.3 |
| modulator_sine | ff_cold | slow | 257 | completed, int1_peak 14.7 % FS, sel_mismatch 0 | 1273 | 7.7 |
| modulator_sine | tt | slow | 257 | completed, int1_peak 16.5 % FS, sel_mismatch 0 | 1262 | 7.7 |

The comparator keeps its rows: offset sigma 2.46 mV at ss_hot and 1.75 mV at ss_cold over 30 samples, decision
at 0.1 mV in 1.359 ns at ss_hot and 1.271 ns at ss_cold, the output latch holding through the reset. The
thresholds bench at tt fast reads -0.606, -0.200, 0.200 and 0.606 V on the loop scale, as before.

These nine runs had the OTA and bias cells of a parallel revision in the working tree. Two control runs on the
committed OTA and bias with the narrowed reset devices gave one more completion (modulator_sine at ss_hot slow,
1180 iterations a clock) and one stop: modulator_sine at ss_cold fast stopped at 23.912 us (clock 239), 12.4 ns
after CLK fell, again at the reset. So the narrower devices lowered the rate of stops (1 in about 2,500 clocks
against 3 in about 50 with the sharp LATCH and 1 in about 230 with 1u on this circuit), but stops remain, and
the numbers are too small to say by how much. The two decision stops of the CI run were not seen on the present
circuit either before or after the change, so nothing is claimed for decisions.

## Pointer logic too slow from the decision to SEL

The whole-circuit runs give the pointer logic 1 ns (the d_cosim delay) from the latest decision to SEL, and the
stock OpenROAD flow (flow/run.sh, bench dwa_flow) times that path through the SEL latch at the kit's slow and fast
Liberty corners with a 5 % derate. The first logic counted the comparators that fired, decoded the count into a run
of ones and shifted it by a binary pointer. After routing, the path from THERM through the count, the decode, two
levels of shift and the latch took about 1.3 ns at the slow corner (setup slack -0.34 ns), and the resizer could not
repair it.

Rotating the thermometer code itself by the pointer removed the count and the decode from the path (-0.035 ns, two
mux2 cells ahead of the latch). The pointer is now one-hot, so each SEL bit is one AND-OR of the code and the
pointer, and the count only feeds the registers loaded at PH2's rise. The routed logic then meets the budget with
0.154 ns to spare at the slow corner, with no route violation and 47.2 ns of hold slack (bench dwa_flow, run from the
project root). A code with a bubble still selects as many elements as it has ones, which the testbench checks by
count; the five thermometer codes are checked element by element from every pointer state.

The reset testbench first read every output as unknown while reset was held: with RST_N low from time zero and no
edge, Icarus never ran the asynchronous reset. Both testbenches now assert reset from an unknown level, as the
supply ramp does in the whole-circuit runs, and no output is unknown in reset, through held clocks or after release.

## CPU per clock, third round

ngspice's counters (`rusage all`) in modulator_dc, 145 clocks, whole modulator on schematics with the revised loop and
comparator, trapezoidal integration at reltol 3e-4, eight runs sharing the 8 cores in `bash .ci/run`:

| point | iterations a clock | CPU-s a clock |
|---|---|---|
| tt, fast | 1225 | 9.1 |
| tt, slow | 1247 | 9.2 |
| ss_cold, fast | 1198 | 8.7 |
| ss_cold, slow | 1203 | 8.7 |

The four comparators now hold 148 transistors (116 before), and the cost of a clock is the same as the first
comparator's at the same settings. The budget of 2.5 s a clock is not met, so sndr_tt still cannot run inside CI.

## Crossing corners

At ff, 85 C and 1.08 V (ff_hot_low) the first integrator's 0.4 V step read 185.7 ns. Its output settled inside
0.1 % and then drifted out. OTA1's output common mode came out of reset about 0.15 V above VCM, so the high output
left the PMOS cascode in triode. The in-circuit gain then fell to about 130, and the differential error followed the
slow common-mode drift through the stretched phase. The switched-capacitor CMFB keeps charge on CMC, whose sink
gates are about 28 times the sense capacitors. Any gap between the gate voltage that the sinks need and the preset
VBN therefore reaches the output common mode about 29-fold, and each refresh only halves it. With the bias diode at
VDS = VGS the gap was 13 mV, because the sinks sit at the folding node, one booster VGS above ground. Leakage was ruled
out: 0.18 nA of input-pair gate current a side and 0.86 nA on CMC move the outputs by well under 2 mV over the phase.

The bias diode and the VBP mirror leg now have their drains at a replica of the folding node (cascodes MCR and MCM,
booster replica MBR with load MBLR, start-up clamp MKR). They are 3 % wider than a sink unit, which leaves OTA1's
common mode slightly high after reset, as the cascodes at ss_cold with best-case passives need. The phase margin at
ff_hot_low fast (58.6 deg) came from the booster in weak inversion. Its load is now one bias unit, and MB1 and MB2 are
twice as wide, so the folding node stays where it was.

Runs of ota, loops and int1_step through `signoff sim` at every sign-off corner and at the crossings, both speeds, on
schematics with the OTA's estimated wire loads left out (they were back in the OTA before the CI run below):

| row | corner | before | after |
|---|---|---|---|
| int1_settle_fast | ff_hot_low | 185.4 ns | 32.8 ns |
| int1_settle_fast | ss_hot_bcs | 46.4 ns | 38.6 ns |
| int1_pm | ff_hot_low, fast | 58.6 deg | 65.6 deg |
| int1_pm_hold | ff_hot_low, fast | 57.5 deg | 64.5 deg |

Every other row of those benches stayed met at every corner and speed (ota_gain at least 60.99 dB, at ff_hot_low
fast). The width trim has a window of about 6.15u to 6.3u (ss_cold_bcs 78 ns at 6.1u, ss_hot_bcs 44.4 ns at 6.3u,
diagnostic decks), which is a few mV of the gate-voltage gap, so a mismatch run of int1_step must confirm those
corners. doc/crossings.md was not generated again after the change and still holds the figures before it.

## CI run of commit ffb8f3d

`bash .ci/run` on a clean clone of commit ffb8f3d, with an empty HOME, took 3714 s (62 minutes) on 8 cores and ended
SIGNOFF OPEN. The specification check took 3692 s of it. It is shorter than the last landing's 71 minutes because
four band-edge sine runs stopped early and the sndr_tt runs are stopped at 2 minutes, not because a clock got cheaper.
An earlier run of the same design, stopped once its figures were known, gave the same figures and the same stops
wherever both ran. The held x1 peak reads 14.6 % to 15.7 % FS at the four sine points that ran to their end, the
power at tt is 1.14 mW fast and 0.332 mW slow, and decision_error_v stays under 0.17 V on the loop scale (ff_cold),
against 0.2 to 0.38 V for the first cut.

## CI run of commit 7e82eb3

`bash .ci/run` on a clean clone (taken at 805f37c, the same tree as 7e82eb3 before its message was reworded), with an
empty home folder beside the locked limits, took 3985 s (66 minutes) on 8 cores. The drawn integrator's
configuration, run beside the modulator's, ended SIGNOFF OPEN. The modulator's ended SIGNOFF FAIL only because the
pending list, written before the run in the hope that the narrower reset devices had removed the stops, no longer
held startup, mean_code_error, sel_hold_dc, int1_peak and sel_hold_sine, whose runs stopped at five points. Those
rows went back on the list with the run's figures. Every other row and both planted circuit and logic slips gave
what the list expects. A second `bash .ci/run` on a clean clone of commit c99a1c2, with that list, ended SIGNOFF OPEN
for both configurations in 3491 s (58 minutes, the machine otherwise idle), with the same figures and stops.

Five of the 24 whole-circuit runs stopped with "timestep too small", all at the slow corners:

| bench | corner | speed | stop |
|---|---|---|---|
| startup | ss_cold | fast | clock 78, 2.5 ns after CLK fell (a decision) |
| modulator_dc | ss_cold | fast | clock 40, 12.4 ns after CLK fell (the reset) |
| modulator_sine | ss_cold | fast | clock 170, 1.2 ns after CLK fell (a decision) |
| modulator_sine | ss_hot | slow | clock 99, 0.4 ns after CLK fell |
| modulator_sine | ss_cold | slow | clock 244, at CLK's rise |

The run of commit ffb8f3d had lost six of its 24, four of them at the reset. The band-edge sine at tt fast now runs
to its end (16.0 % FS held x1 peak), so `make demo` is back at fast speed. A clock of modulator_dc cost 1,158 to
1,254 Newton iterations and 7.9 to 8.3 CPU-s, and a clock of modulator_sine 6.0 to 6.6 CPU-s, with the machine
loaded as in CI (ngspice counters), so the 2.5 s budget is still missed by a factor of about three.

## Mismatch runs (incomplete)

`make mismatch` ran beside the CI runs at the lowest priority, so most of its runs reached their time limits before
they had the CPU to finish. What ended, all at tt on schematics:

| run | figure |
|---|---|
| modulator_dc, fast, samples 1 and 3 | mean-code error 0.39 % FS each, SEL steady in every PH2, decision_error_v 0.063 and 0.054 V, power 1.14 mW |
| modulator_dc, fast, sample 2 | stopped with "timestep too small" at clock 117 |

The slow modulator samples wait for a run of their own. The thresholds bench's ten samples were then run alone
(`signoff sim mismatch/homad.toml thresholds --corner tt`, fast speed, schematic). The loop-scale thresholds of each
sample (V):

| sample | -0.6 | -0.2 | +0.2 | +0.6 |
|---|---|---|---|---|
| 1 | -0.612 | -0.230 | 0.188 | 0.642 |
| 2 | -0.618 | -0.194 | 0.206 | 0.612 |
| 3 | -0.612 | -0.194 | 0.206 | 0.606 |
| 4 | -0.576 | -0.194 | 0.230 | 0.624 |
| 5 | -0.618 | -0.200 | 0.212 | 0.600 |
| 6 | -0.606 | -0.182 | 0.224 | 0.630 |
| 7 | -0.636 | -0.224 | 0.212 | 0.636 |
| 8 | -0.576 | -0.200 | 0.206 | 0.636 |
| 9 | -0.612 | -0.182 | 0.194 | 0.624 |
| 10 | -0.630 | -0.224 | 0.194 | 0.630 |
| sigma | 19.8 mV | 17.5 mV | 13.2 mV | 13.9 mV |

Every threshold's sigma is inside the 20 mV of rows threshold0_sigma to threshold3_sigma, the -0.6 V one only just.
The figures fall on a 6 mV grid of the bench's input ramp, which is its resolution here. The model takes these
thresholds per sample.


## Loop held at code 0 by a dropped SEL change

The first full-length runs of the revised circuit (sndr_tt at tt, reltol 1e-4) held code 0 for 43 clocks from clock
924 at fast speed and for 37 clocks from clock 592 at slow speed, near negative peaks of the sine. The slow run was
repeated from the same deck with the loop's nodes saved from clock 560 (`.tran` start time, nothing else changed),
and it held code 0 from clock 592 again. At that decision THERM1 fell 2.01 ns after CLK fell and THERM0 about 40 ps
later, so the code went from 2 to 0. SEL2 followed 1.1 ns later, but SEL3 stayed high for the next 37 clocks while
DOUT read 0. The DAC therefore gave -0.4 V in place of -0.8 V. With u near -0.4 V the first integrator got almost no
error and stood at x1 = -0.110 V, the second integrator added that every clock until it saturated at -1.17 V, and y
stayed below -0.6 V, so every decision was 0. The loop came back at clock 629, when the rising sine had pulled x2 up
far enough for a code 1. The pointer then moved on, the logic drove SEL3 high again, which brought its record and the
line back into step, and from clock 630 the DAC followed the codes. The fast run, repeated the same way with nodes saved from clock 900,
showed the same at clock 924: the code went from 2 to 0 and SEL0 stayed high.

The pointer logic was right and the circuit did what SEL told it. The SEL change was lost in the d_cosim link.
Through the input bridge's 20 ps delay, the two THERM changes found at successive analog time points fell inside one
later time step. d_cosim runs the logic once for each input time in such a step and posts the outputs that changed
after each run, and each posting clears the change flags of the one before. So only the SEL line changed last
reached its bridge, while d_cosim's own record held the new level of the other and never sent it again. A deck of a
dozen lines run here (two ramps 1 to 9 ps apart through the same bridges into a module that passes its inputs to its
outputs) lost the first change in 12 of 40 combinations of offset and step cap with a 20 ps input delay, and in none
with no delay. With no delay every input change lands on the time point that found it, so one step carries one
input time and one posting.

The input bridge now has no delay, and the 1 ns of the logic stays in d_cosim's output delay. Bench dwa_edges
drives the pointer logic through its bridges with 18 decisions whose changing comparator outputs switch 2 to 9 ps
apart and checks SEL and DOUT against a replay of the rotation (row dwa_close_edges, every corner and speed). At tt
fast it read 14 errors with the 20 ps bridge and 0 without. The planted slip bridge_delay puts the delay back. The
link does not depend on the corner, so this bench and the SEL count of every whole-circuit bench show it wherever it
could occur. sndr_tt now saves SEL and prints sel_mismatch_clocks, the longest run of one code and the held x1 peak.

## Whole-circuit runs stopped at a quiet CLK rise

modulator_sine at ss_cold slow stopped at 97.8 us, the CLK rise of clock 245, at reltol 1e-4 exactly where it had
stopped at 3e-4. A run of the same deck with every node saved from clock 243.3 showed nothing switching: the steps
had grown to the 20 ns cap, and the solver failed at every step size after the breakpoint of the CLK edge. The
nodes around each comparator's held output latch (SA, SB, QB and THERM, and the set devices' common source K)
alternated from one time point to the next, by up to 3.8 mV on SA and SB. That is the undamped trapezoidal rule
ringing on nodes whose time constants are a few ps, far below the step. K also floated 0.165 V below ground after
LATCH fell.

A weak leaker (MKL, 0.15u/2u, gate on VDD) now holds K at ground while MSK is open, so no node of the latch floats.
It cannot write the latch: SA and SB are low whenever LATCH is, and the latch's own devices are far stronger. The
comparator bench at ss_hot still reads 2.46 mV offset sigma over 30 samples and a decision in 1.364 ns at 0.1 mV
(1.359 ns before). The leaker did not remove the stop. With it and the bridge without delay, the same bench stopped
at 12.2 us, again at a quiet CLK rise, with SA and SB ringing by 5.7 mV. Capping the step at 5 ns left the ringing
(10.7 mV) in place. With xmu 0.45, which blends a little backward-Euler damping into the trapezoidal rule, the
ringing fell to 0.05 mV and that deck passed the point (diagnostic runs of 40 clocks).

The fixture now sets xmu 0.45 for every whole-circuit run. xmu 0.45 had ended six runs at the comparators' reset in
an earlier sign-off run, at reltol 3e-4 and with the 1u reset devices that have since been narrowed to 0.3u. At
reltol 1e-4 on the present circuit it cost 1.2 % to 1.8 % more iterations (modulator_dc at tt and ss_cold, fast,
and startup at ss_cold fast), and the three band-edge sine runs that had stopped ran to their ends (runs by hand,
eight runs sharing the cores, schematic):

| bench | corner | speed | result | iterations a clock |
|---|---|---|---|---|
| modulator_sine | ss_cold | slow | int1_peak 15.6 % FS, SEL steady | 1,713 |
| modulator_sine | ss_cold | fast | int1_peak 16.9 % FS, SEL steady | 1,630 |
| modulator_sine | ss_hot | slow | int1_peak 15.6 % FS, SEL steady | 1,655 |
| modulator_dc | ss_cold | fast | code error 0.39 % FS, SEL steady | 1,646 |
| modulator_dc | tt | fast | code error 0.39 % FS, SEL steady | 1,791 |
| startup | ss_cold | fast | settles in 29 clocks | 1,383 |

## CPU per clock, fourth round

ngspice's counters (`rusage all`) with eight runs sharing the eight cores, as `make test` now runs them (the drawn
integrator's checks on one core, the modulator's benches on the other seven), whole modulator on schematics. The
lines below were written before the CI run, one for each change of this round:

| change | cost |
|---|---|
| reltol 1e-4 in place of 3e-4 | modulator_dc at tt fast 1,771 iterations a clock against 1,225, 1.45 times |
| xmu 0.45 | 1.2 % to 1.8 % more iterations (table above) |
| runs that reach their ends | about 400 more clocks over the 24 runs than the stopped runs of the last CI, about 1,700 CPU-s |
| bench dwa_edges and its planted slip | 16 runs of the pointer logic alone, about 30 s each at fast speed and 120 s at slow speed (wall time in the CI run of d555bd5; the deck prints no counters) |
| sndr_tt saving SEL and the loop's outputs | none in CI, where the run stops at 2 minutes |
| leaker MKL | 4 transistors beside about 520 |
| the two sign-off runs sharing the cores | 2.2 to 2.5 ms an iteration with eight runs against 6.7 ms with sixteen (CI run of 7e82eb3) |

A clock then costs 3.4 CPU-s (startup) to 4.4 CPU-s (modulator_dc at tt fast), and the whole-circuit benches of a
sign-off run, 3,856 clocks over their corners and speeds, need about 16,000 CPU-s, about 38 minutes on seven cores.
The budget of 2.5 s a clock stays missed after its three recorded attempts (trapezoidal integration with its
settings, the comparator's gentler reset and regeneration, the clock generator without resistors), so sndr_tt runs
outside CI.

## Transistor SNDR over the full record

`make sndr` on the circuit of commit 92418c0 (schematic, the run of sndr/homad.toml in a clone of that circuit, beside
the CI run below), sndr_tt at tt over 1041 clocks, clocks 17 to 1040 with a Hann window and the band to fs/64:

| speed | SNDR | longest run of one code | held x1 peak | SEL count against DOUT | iterations a clock | CPU-s a clock |
|---|---|---|---|---|---|---|
| fast | 69.4 dB | 13 clocks | 16.1 % FS | 0 clocks differ | 1,718 | 4.7 |
| slow | 75.1 dB | 10 clocks | 16.2 % FS | 0 clocks differ | 1,768 | 4.8 |

The ideal loop on the same record, input bin and window reads 66.5 dB, with a longest run of 14 clocks and a held x1
peak of 16.5 % FS (`python3 -m homad.model`). Over 1024 clocks the estimator spreads by about 2 dB on an ideal loop
with the input's phase, so the transistor figures say that the loop converts, not that it beats the ideal one. The
specification's 66 dB is held by the model over 2^16 clocks. main_sndr_tt stays on the pending list because CI cannot
hold the two runs.

## CI run of commit 92418c0

`bash .ci/run` on a clean clone of commit 92418c0, with an empty home folder beside the locked limits, ended exit 0
in 4112 s (69 minutes) on 8 cores, with the two sndr_tt runs above on the same machine for most of it. Both
configurations ended SIGNOFF OPEN. Every whole-circuit run of the modulator's configuration reached its end at every
corner and speed, and startup, mean_code_error, int1_peak and both SEL rows are met everywhere. The only open rows of
the modulator are main_sndr_tt (stopped at 2 minutes) and the two model rows. The three planted slips of the
modulator's configuration were caught, bridge_delay with 14 errors at every point of dwa_edges. A clock of the
whole-circuit benches cost 1,359 to 1,792 Newton iterations and 4.3 to 5.5 CPU-s, with ten runs sharing the eight
cores. A second `bash .ci/run` on a clean clone of commit d555bd5, which changes only documents and the pending list's
reasons, ended exit 0 in 3503 s (58 minutes) with the machine otherwise idle, both configurations SIGNOFF OPEN, with
the same figures and the same iteration counts. A clock then cost 3.6 to 4.6 CPU-s with eight runs sharing the
cores. The last band-edge sine run starts after the others and runs on alone for about ten minutes at the end.

## Error model and its block benches

The model (homad/model.py) runs the loop's difference equations clock by clock. Each integrator settles to the
output that its charge balance gives with the OTA's large-signal gain A = A0 (1 + a1 vo + a2 vo^2) evaluated at that
output, the first integrator's step is scaled by its settling error at the normal PH2 length, the quantizer compares
y = u + 6 x1 + 1.5 x2 with the four measured thresholds, and the DAC adds the four element capacitances that data-weighted
averaging selects. Seeded white noise enters at the first integrator's input and at x2. One record of 2^16 clocks
takes 14 ms of CPU after a JIT compile of about 2 s (numba, this machine).

The model bench (homad/model_bench.py) runs four block decks at the corner and mismatch sample of its run:

| deck | gives the model |
|---|---|
| integrators | both integrators held in PH2: each OTA's small-signal gain at nine outputs from -0.4 V to +0.4 V, whose inverse is integrated to the large-signal gain and fitted over +-0.3 V; the noise across Cs1 and Cs2 at the end of each phase |
| int1_step | b1 from the settled 0.4 V step (u - v = 1.2 V), and the settling error at the normal PH2 length |
| thresholds | the four loop-scale thresholds, with 12 steps a window (10 mV) in place of 40 |
| dac_units | the eight unit capacitances of the sample; a spread of the four elements under 0.1 % is brought to 0.1 % by a fixed-seed draw |

At ss_hot, fast, one sample took 18 s, 54 s, 53 s and 1 s for the four decks and about 5 s for the model, run
alone (`signoff sim` of bench model, circuit of commit dae319e, schematic), so the 24 runs of the sndr row cost about
50 CPU-minutes, and as many again for the planted slip below.

The noise figure is the rms differential voltage across each integrator's sampling capacitor when a phase ends,
because that charge is what the integrator keeps: the error left in x1 is b1 times it, which refers to the input as
the voltage itself. In PH2 the voltage across Cs1 carries the OTA's noise at the summing node (about beta times its
output noise, beta = Ci1 / (Ci1 + Cs1 + Cp)) and the DAC switches' noise. The plan's budget divided OTA1's output noise
by b1 instead, which overstates it by about (1 / (beta b1))^2, some 20 times. At tt, fast, the deck reads 181 uV in
PH1 (2 kT / Cs1 is 182 uV) and 191 uV in PH2, so 263 uV at the input, 2.2e-9 V^2 in the band. Three things in the kit
and the bench shape these figures. The kit's sg13_lv_pmos card has fnto = 1.85, so a PMOS switch with no voltage
across it makes 1.85 times the thermal noise of its channel, and the transmission gates and the DAC's PMOS switches
count that way here. The input is fed through the bench's own 1 kOhm, noisy, because a noiseless 1 kOhm takes a share
of the sampling bandwidth without noise and read 145 uV. The servos that hold the summing nodes are noiseless 1 GOhm
resistors, and below their pole the input pair's gate-current noise integrates on Ci against them (about 40 % of
OTA1's output noise power at tt, fast), which the clocked circuit never does, so the noise is integrated from 10 kHz.

## Model against the transistors

modulator_sine drives the model's loop filter with its own u and v, starting from the transistors' held x1 and x2 at
clock 17, and compares the RMS of held x1 over clocks 17 to 256. u must be read where Cs1 holds it, at PH1E's fall.
On the band-edge sine record of the CI run of commit d555bd5 at tt, fast, the step x1[k+1] - x1[k] fitted against
u[k] and v[k] left 0.55 mV rms with u read at PH1's fall and 31 uV with u read 1 ns earlier, because the pins are
kicked at PH1's fall. Read that way, with the gain curve of the integrators deck and b1 = 1/3, the RMS figures agreed
within 0.05 % to 0.9 % at tt fast and slow, ss_cold fast, ff_cold fast and ss_hot slow (a check on those records
before the bench saved PH1E).

## Planted slips that the model sees

Ci1 left at the first cut's 8 units a side gives b1 = 1/2, where the summer weights x1 for 1/3. The model takes b1
from the int1_step step (0.499) and reads 64.3 dB at tt, fast, sample 1 (`signoff sim` of bench model on a copy with
tests/faults/int1_ci_first_cut.patch), against 66 dB. An OTA1 bias slip was tried first: its PMOS cascode bias on
the top sources' net, or the two cascode biases swapped, lowered OTA1's A0 to 866 and 753, which costs the loop well
under 0.1 dB. The model's SNDR falls by a few dB only for A0 near 20 (5.2 dB at A0 = 20 on both OTAs), so no bias
slip short of a broken OTA moves the row.

A fault run gets the cores divided by the number of faults, one core here, so the sndr row's 24 model runs of that
slip ran one after another and took about an hour in the first CI run of the model, which was stopped. That slip is
therefore planted only at a release. In CI the model's slip is OTA1's load side doubled to 73u (8 pF a side in place
of 2 pF), caught by int1_settle_fast: int1_step then settles in 55 to 84 ns at the four corners, fast, and its
settling error at the normal PH2 length, which the model takes, grows from under 0.01 % to -0.3 % to -3.2 %
(`signoff sim` of int1_step on a copy with tests/faults/int1_load_doubled.patch). At ss_hot, fast, without mismatch
the model then reads 68.55 dB against 68.82 dB without the slip (`signoff sim` of bench model, `--samples 0`).

## Model runs without a value (first CI run of the model)

In the first CI run of the model bench (`bash .ci/run` on a clean clone of commit d17c48e), 3 of the 24 runs of the
sndr row gave no value, so the row could not be judged and the run failed.

- At ss_cold, slow, sample 1 the fourth comparator was already high at the start of its threshold window, 60 mV
  under +0.6 V on the loop scale. At slow speed the outer thresholds spread further than at fast speed: the same
  run read the fourth threshold at 0.50 V to 0.68 V over the slow samples and 0.54 V to 0.64 V over the fast ones,
  and sample 1 read 0.50 V at ss_hot and ff_cold, slow. The model now runs the thresholds deck with windows of
  +-0.15 V in 20 steps of 15 mV.
- At ff_cold, slow, sample 3 and ss_cold, fast, sample 2 an echoed line of the gain curve was cut in two by
  ngspice's note "Starting dynamic gmin stepping", which ngspice writes to its other output stream. The model's
  decks now keep that stream in a file of its own, and both are searched for errors.

## CI run of commit 5897e74

`bash .ci/run` on a clean clone of commit 5897e74, with an empty home folder beside the locked limits, ended exit 0
in 3500 s (58 minutes) on 8 cores, with the two `make sndr` runs of the same commit beside it at lower priority. The
modulator's spec check took 2904 s and its four planted slips 571 s; the drawn integrator's checks ran beside them.
Both configurations ended SIGNOFF OPEN. The only open row of the modulator is main_sndr_tt (stopped at 2 minutes).

The model rows, three mismatch samples at each corner and speed: sndr 67.5 dB worst (ss_cold, fast, sample 1) and
69.3 dB best; peak_sndr 68.9 to 71.9 dB and dynamic_range 70.1 to 72.7 dB, both stretch rows missed; model_match
0.37 % (ss_hot, slow) to 0.87 % (ff_cold, fast). Every transistor row read as in the CI run of commit 92418c0. A clock
of the whole-circuit benches cost 1,356 to 1,791 Newton iterations and 2.9 to 4.0 CPU-s (ngspice counters of
startup, modulator_dc and modulator_sine over 80, 145 and 257 clocks).

The ideal loop reads 69.8 dB at -6 dBFS, 72.5 dB at -2 dBFS and a dynamic range of 70.8 dB over 2^16 clocks
(`python3 -m homad.model`). The dynamic range stretch figure of 76 dB is therefore out of this loop's reach at OSR
32 with five levels whatever the blocks do; the peak SNDR figure of 72 dB is 0.5 dB under the ideal loop, and the
blocks' noise (about 263 uV rms at the input at tt, fast) and the thresholds' spread take more than that.

`make sndr` on commit 5897e74, beside that CI run at lower priority and then alone, read 69.4 dB at fast speed and
75.1 dB at slow speed with the same iteration counts as on the circuit of commit 92418c0 (1,718 and 1,768 a clock)
and 5.1 and 5.2 CPU-s a clock. `make datasheet` drew the datasheet's plots from that run and the CI run's model and
modulator_sine runs (worst model sample: ss_cold, fast, sample 1). The model over 2^16 clocks at tt, fast reaches a
held x1 of 19.9 % FS, against 16.0 % FS over the transistors' 240 clocks, and overloads at 0 dBFS (22.6 dB).

A second `bash .ci/run` on a clean clone of commit 302d978 (the datasheet, its plots and the documents of this run
added), with the machine otherwise idle, ended exit 0 in 3917 s (65 minutes), both configurations SIGNOFF OPEN, with
every figure of values.csv equal to the run of 5897e74 and the same iteration counts; the modulator's spec check
took 3280 s and its planted slips 605 s, and a clock cost 3.3 to 4.5 CPU-s against 2.9 to 4.0 CPU-s in the earlier
run. The cost of a CPU-second varies this much between runs on this machine with the same work.

## Drawn first integrator slow after conversion, and no start without a reset

The figures in this section come from runs reported on the circuit, which has not changed since commit e430acf; their
decks are not kept in the project, and they were not run again here.

On the drawn first integrator's extraction (its bench's other blocks on their schematics), steps made after forty
clocks of conversion, timed on one PH2 stretched to five half periods, settle to 0.1 % in 78 to 142 ns at tt, 50 to
81 ns at ss_hot, 38 to 53 ns at ss_cold and 82 to 154 ns at ff_cold, fast, against 45 ns; the schematic settles the
same steps in 21 to 25 ns at ss_hot, and the slow speed holds. Cause: each step lifts OTA1's output common mode 57 to
97 mV above VCM, and x1 follows it back over about 200 ns. int1_step does not see it: its one 0.4 V step comes in the
first clock after reset, with the common mode starting at 0.65 V. Fix: none yet; int1_settle_fast stays on
the pending list.

With RST_N rising with the supply (whole modulator, schematic, ss_cold fast, +0.2 V DC), x1 latched at +1.02 V with
the second integrator's outputs at opposite rails, and DOUT stayed at 4 from clock 5 on; a reset two clocks after
the ramp, a 2 us ramp or a reset in mid-run each convert. Fix: the datasheet and README ask for RST_N held low at
power-up and released at least two clocks after the supply, reference, bias current and clock are up.

## CI run of commit 8ad31e5

`bash .ci/run` on a clean clone of commit 8ad31e5 (documents only changed since e430acf), with an empty home folder
beside the locked limits, ended exit 0 in 8213 s (137 minutes) on 8 cores, both configurations SIGNOFF OPEN, with
every figure of its reports equal to the README's results table (the run of 5897e74) and 4 of 4 planted slips
caught. The modulator's spec check took 6816 s and its planted slips 1308 s; the drawn integrator's checks finished
after 26 minutes. modulator_dc at tt fast took 259,733 Newton iterations and 1,268 CPU-s (ngspice counters): the same
1,779 iterations a clock as in the CI run of e430acf, at 8.7 CPU-s a clock against 4.3. This machine's CPU-second
buys half the iterations of the earlier ones.

The modulator's point runs took 775 minutes added up (first to last file of each point's folder; modulator_sine 310,
modulator_dc 162, model 151, startup 73, comparator 31, dwa_edges 24, int1_step 19), so on 7 cores its spec check
cannot end before 111 minutes and on 8 before 97. Its planted slips then run on two cores each, with bridge_delay's
eight dwa_edges runs the longest, and took 22 minutes here, so no order of the runs brings `bash .ci/run` well under
120 minutes on this machine; only a cheaper clock does. A second run with the modulator on all 8 cores beside the
integrator's checks was stopped after 22 minutes: its startup runs took 683 to 802 s of ngspice analysis time against
499 to 603 s in the run above, more than the ninth simulation's share explains.

## CI time on the slower machine

The CI run of commit 8ad31e5 took 137 minutes on this machine, so three changes were tried here. Each is timed on
this machine (8 cores, where a clock of modulator_dc at tt fast costs 8.7 CPU-s).

A looser charge tolerance of the whole-circuit runs failed. With `chgtol=1e-13` in the fixture, three of the eight
modulator_sine runs stopped with "timestep too small" within their first six clocks: tt slow at 0.804 us (the reset
release), ss_cold fast at 1.407 us and ff_cold slow at 2.401 us. With `chgtol=3e-14` four slow-speed runs stopped:
startup at ss_cold (9.8 us), modulator_dc at ss_cold (33.2 us), and modulator_sine at ss_hot (45.6 us) and ss_cold
(66.4 us). Both trials ran the 24 startup, modulator_dc and modulator_sine points through `signoff sim` with 24 runs
sharing the 8 cores. The first was stopped by hand once its three runs had stopped. In the second the other runs
ran into their benches' time-outs or were stopped by hand, so neither trial gave figures to compare. The fixture
keeps the default charge tolerance.

dwa_edges had capped its time step at 20 ps, so a slow-speed run took 413,152 accepted time points and a fast one
105,654, nearly all in the quiet parts of the clocks. Under a 1 ns cap the same deck takes 12,300 and 6,185 (tt). The
breakpoints of the comparator sources set the time points through each decision. Compared over the 46 ps from the
first comparator edge of each of the 20 decisions, the two caps gave the same time points in 39 of the 40 decisions
at tt (both speeds, with and without the planted bridge delay). The exception is clock 19 at slow speed, where the
20 ps run took a run of steps under 1 fs at 5 ps and the 1 ns run did not. `signoff sim` of dwa_edges with the 1 ns
cap read 0 errors at every corner and speed, and 14 at every point on a copy with the bridge_delay slip, as the
20 ps cap did. The bench now uses the 1 ns cap. This also shortens the planted slips, because signoff gives each
slip's run its share of the cores (one core here, with five slips listed), and bridge_delay's eight dwa_edges runs
were the longest of them.

`make signoff` now runs the modulator's configuration on all 8 cores, with the drawn integrator's checks beside it
on one. The integrator's checks end in under half an hour, and before this change the eighth core stayed idle for
the rest of the run.

## CI run of commit 98fc493

`bash .ci/run` on a clean clone of commit 98fc493 (dwa_edges under a 1 ns cap, the modulator's sign-off on all 8
cores), with an empty home folder beside the locked limits, ended exit 0 in 6559 s (109 minutes) on the same
machine as the run of 8ad31e5. The modulator's spec check took 6040 s and its planted slips 450 s, against 6816 s and
1308 s. Both configurations ended SIGNOFF OPEN with every figure of their tables equal to the README's, 4 of 4 planted
slips of the modulator and the layout slip of the drawn integrator caught (bridge_delay with 14 errors at every
point), and 157 unit tests passed. No run reported "timestep too small" or a d_cosim time reversal. modulator_dc at
tt fast took the same 259,733 Newton iterations and 1,428 s of ngspice analysis time with nine simulations sharing
the eight cores while the integrator's checks ran. The whole run needed 807 CPU-minutes, so on this machine it
cannot end much before 100 minutes whatever the order of its runs. Only a cheaper clock of the whole circuit would
bring it well under that.
