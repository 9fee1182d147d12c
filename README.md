# HOMAD

HOMAD is the analog core of a microcontroller's general-purpose ADC: a second-order, low-distortion switched-capacitor
delta-sigma modulator on IHP SG13G2 at 1.2 V. The loop is feed-forward with unity signal transfer. The input goes
straight to the quantizer through the summer and cancels at the first integrator's input, so the integrators carry
only shaped quantization error and their swing is set by the quantizer step. The quantizer has five levels, and
data-weighted averaging rotates the four elements of the feedback DAC. The oversampling ratio is 32 at both speeds:
a 10 MHz clock gives a 156 kHz band, and a 2.5 MHz clock with a quarter of the bias current gives 39 kHz. Full scale
is +-0.8 V differential, set by the bench reference. The decimator stays with the host.

```
          +---------------------------------------------------(u, C0)--------------+
          |                                                                        v
 INP/INN -+-> [Cs1 = 4 units, shared with DAC] -> INT1 (b1) -x1-> INT2 (b2) -x2-> SUMMER -> 4 x StrongARM
          ^         (u - v)                        |  (x1, C1) ----------------------^       on rppd ladder
          |                                        |                                           |
          +--- 4-element DAC <--- SEL[3:0] <--- DWA pointer (SystemVerilog, d_cosim) <--- THERM[3:0]
                                                                  |
                                                                  +--> DOUT[2:0]
```

The loop filter gives NTF = (1 - z^-1)^2 and STF = 1 with b1 = Cs1/Ci1 = 0.25 pF / 0.75 pF and b2 = Cs2/Ci2 = 0.25 pF /
0.125 pF. The summer weights u : x1 : x2 as 1 : 6 : 1.5 (C0 = 50 fF, C1 = 300 fF, C2 = 75 fF a side), so the quantizer
sees y = u + 6 x1 + 1.5 x2. With b1 = 1/3 the ideal bound on the first integrator's output is 16.7 % of full scale.
DOUT is the level 0 to 4, and the loop-scale level is v = 0.4 (DOUT - 2) V.

## Blocks

| block | source | design |
|---|---|---|
| ota | cells/ota.sch | folded cascode, PMOS input at VCMI = 0.3 V, NMOS cascodes with one-transistor boosters on one bias unit, switched-capacitor CMFB to VCM |
| bias | cells/bias.sch | IBIAS mirror and cascode biases; SPEED switches the mirror legs 4:1; the NMOS diode and mirror legs sit on a replica of the OTA's folding node, so VBN is the gate voltage that the OTA's sinks need |
| dac_unit | cells/dac_unit.sch | one DAC element's bottom-plate switches, input transmission gates in PH1, VREFP or VREFN in PH2 |
| summer | cells/summer.sch | C0, C1, C2 a side (2, 12 and 3 units of 25 fF); bottom plates follow u, x1 and x2 while PH2 is low, top plates reset to VCM in PH2E |
| comparator | cells/comparator.sch | preamplifier (gain about 5) with signal and reference pairs and output offset storage, auto-zeroed in PH2; StrongARM with 10 fF on its regenerating nodes and 0.3u reset devices; output latch written only while LATCH is high, its set devices' common source held at ground by a weak leaker |
| ladder | cells/ladder.sch | rppd string from VREFP to VREFN, four threshold taps and VCMI, each decoupled by MIM |
| clkgen | cells/clkgen.sch | non-overlapping PH1, PH2, their early phases and LATCH from CLK; each phase starts from a ramp node on a capacitor, with kit inverters as drivers and no resistor; 43 transistors |
| integrator1 | netlist/integrator1.spice, layout/integrator1.tcl | OTA, four DAC units sharing Cs1 (4 x 62.5 fF), Ci1 0.75 pF, 2 pF output load, reset switches; capacitor values in netlist/integrator_caps.spice, which the benches and the layout read too; drawn, with DRC, LVS and the extracted settling row in signoff/integrator1.toml |
| integrator2 | netlist/integrator2.spice | OTA, Cs2 0.25 pF, Ci2 0.125 pF, 0.49 pF output load, reset switches |
| quantizer | netlist/quantizer.spice | ladder and four comparators; the ladder is designed for taps 21.5 mV and 64.5 mV apart at kit nominal (design values, not a sign-off figure), set from the thresholds bench for thresholds of +-0.2 V and +-0.6 V on the loop scale |
| dwa | rtl/dwa.sv, netlist/dwa.spice | one-hot pointer; SEL is the thermometer code rotated by the pointer, held from PH2's rise to the next decision; in Icarus through d_cosim in the whole-circuit runs, with its bridges and output inverters; tested in Icarus by tests/logic and taken through the stock OpenROAD flow by flow/run.sh |
| homad | netlist/homad.spice | the modulator |

The bridges of the pointer logic are the only ideal elements: the input bridge switches at 30 % and 70 % of VDD with
no delay, the logic adds 1 ns, and the output bridges ramp in 100 ps into kit inverters. The therm-to-sel path of the
synthesised logic must meet that 1 ns, and SEL must settle inside the decision gap (3.24 ns at ff_cold, `signoff sim`
of bench clkgen at commit 4f7bf84, fast speed, schematic). The input bridge must have no delay: with one, two
comparator outputs that switch a few ps apart can reach ngspice's d_cosim link inside one time step, and the link
then passes on only the last SEL change that they cause. Bench dwa_edges checks this at every corner and speed.

The pointer logic takes the count of the decision at PH2's rise and holds SEL through PH2, so nothing that the
comparators do while they reset in PH2 reaches the DAC. The pointer advances at PH1's rise, and DOUT is registered at
CLK's rise. SEL is one AND-OR of the thermometer code and the one-hot pointer ahead of its latch, so the routed logic
meets the 1 ns from the decision at the kit's slow corner (bench dwa_flow).

## Results

The figures below come from one run of `bash .ci/run` on a clean clone of commit 5897e74 (2026-12-22), at the four
corners and both speeds, with an empty home folder beside the locked limits. It ended exit 0 in 58 minutes (3500 s),
with two `make sndr` runs at lower priority on the same machine, and both configurations ended SIGNOFF OPEN. The
modulator's rows are on schematics with estimated wire loads, and the model's rows on the error model with every
parameter taken from block benches of the schematics at the same corner, speed and mismatch sample. The drawn first
integrator's rows are on its extraction, with every other block of their bench on its schematic. Every
whole-circuit run reached its end. The transistor SNDR comes from `make sndr`, outside CI. A second run on a clean
clone of commit 302d978, which adds the datasheet and documents, gave the same figures in 65 minutes (3917 s) with
the machine otherwise idle. A run on a clean clone of commit 98fc493, which shortens the dwa_edges bench and runs the
modulator's sign-off on every core, gave the same figures in 109 minutes (6559 s) on a machine where a clock of
modulator_dc at tt fast cost twice the CPU-seconds for the same Newton iterations. doc/datasheet.md gives the
figures at every corner and speed.

| row | limit | worst | where | netlist | status |
|---|---|---|---|---|---|
| OTA DC gain | at least 60 dB | 65.3 dB | ss_hot, fast | schematic | met |
| first integrator settling, fast | at most 45 ns | 24.5 ns | ss_hot | schematic | met |
| first integrator settling, fast | at most 45 ns | 34.5 ns | ss_cold | extracted | open: missed for steps once conversion has run; 34.5 ns is the 0.4 V step after reset |
| first integrator settling, slow | at most 180 ns | 68.1 ns | ss_cold | schematic | met |
| first integrator settling, slow | at most 180 ns | 90.8 ns | ff_cold | extracted | open: the bench's other blocks are not drawn |
| first integrator phase margin, PH2 | at least 60 deg | 74.6 deg | ff_cold, fast | schematic | met |
| second integrator phase margin, PH2 | at least 45 deg | 74.5 deg | ff_cold, slow | schematic | met |
| CMFB phase margin | at least 45 deg | 89.1 deg | ss_hot, slow | schematic | met |
| first integrator phase margin, PH1 | at least 60 deg | 73.9 deg | ff_cold, fast | schematic | met |
| second integrator phase margin, PH1 | at least 45 deg | 69.5 deg | ss_hot, fast | schematic | met |
| start-up | at most 64 clocks | 29 clocks | ss_cold, fast | schematic | met |
| mean-code error, quarter scale | at most 1 % FS | 0.39 % FS | tt, fast | schematic | met |
| peak held x1, -6 dBFS at the band edge | at most 30 % FS | 16.9 % FS | ss_cold, fast | schematic | met |
| SNDR on transistors, 1024 clocks | at least 60 dB | 69.4 dB | tt, fast (75.1 dB slow) | schematic | open: make sndr only, CI stops the run |
| comparator offset sigma, 30 samples | at most 12 mV | 2.14 mV | tt | schematic | met |
| comparator decision at 0.1 mV | at most 1.5 ns | 1.36 ns | ss_hot | schematic | met |
| power, fast | at most 1.7 mW | 1.13 mW | tt | schematic | met |
| power, slow | at most 0.5 mW | 0.307 mW | tt | schematic | met |
| SEL steady through PH2, quarter scale | 0 clocks | 0 clocks | every point | schematic | met |
| SEL steady through PH2, band-edge sine | 0 clocks | 0 clocks | every point | schematic | met |
| pointer logic through its bridges | 0 errors | 0 errors | every corner | schematic | met |
| pointer logic, comparator outputs a few ps apart | 0 errors | 0 errors | every point | schematic | met |
| pointer logic testbench | 0 failures | 0 failures | Icarus | RTL | met |
| pointer logic, unknown outputs after reset | 0 bits | 0 bits | Icarus | RTL | met |
| pointer logic, route violations | 0 | 0 | stock flow | routed | met |
| pointer logic, setup slack, slow and fast, 5 % derate | at least 0 ns | 0.154 ns | slow | routed | met |
| pointer logic, hold slack, slow and fast, 5 % derate | at least 0 ns | 47.2 ns | fast | routed | met |
| SNDR at -6 dBFS, 2^16 clocks, DAC mismatch, 3 samples | at least 66 dB | 67.5 dB | ss_cold, fast, sample 1 | model | met |
| model against transistors, held x1 RMS, 256 clocks | at most 10 % | 0.87 % | ff_cold, fast | model and schematic | met |
| peak SNDR at -2 dBFS, 3 samples | at least 72 dB (stretch) | 68.9 dB | tt, slow, sample 1 | model | missed (stretch; 68.9 to 71.9 dB) |
| dynamic range, 3 samples | at least 76 dB (stretch) | 70.1 dB | ss_hot, fast, sample 1 | model | missed (stretch; the ideal loop reads 70.8 dB) |

The drawn first integrator has no DRC error and matches its netlists in LVS. The planted slips are caught in the
same run: both PMOS cascode gates of the OTA on the top sources' bias (ota_gain), the pointer advanced by the live
comparator code (dwa_bench), a delay in the pointer logic's input bridge (dwa_close_edges, 14 errors at every point),
OTA1's load doubled (int1_settle_fast; it also moves the settling error that the model takes) and a Ci unit of the
capacitor array typed as the other side's net (LVS). A fifth slip of the modulator, Ci1 left at the first cut's
value (the model's sndr row, 64.3 dB at tt, fast, sample 1: `signoff sim` of bench model on a copy with the slip,
schematic block parameters), is planted only at a release (`signoff run --release`): its 24
model runs get one core in a fault run and take about an hour. The open rows and their reasons are in
`signoff/pending`, and the cost of a clock is in doc/design_notes.md.

The transistor SNDR over the full record (`make sndr` on commit 5897e74, schematic, 1041 clocks, clocks 17 to 1040)
reads 69.4 dB at fast speed and 75.1 dB at slow speed, with SEL steady in every clock, against 66.5 dB for the ideal loop on the same record. Over 1024
clocks the estimator spreads by about 2 dB with the input's phase, so these say that the loop converts. The
specification's 66 dB is held by the model over 2^16 clocks.

![Output spectrum at tt, fast](doc/spectrum_tt_fast.png)

The plot is the output of the same CI run's modulator_sine bench at tt, fast (schematic, clocks 17 to 256), drawn by
`python3 -m homad.spectrum`. The shaped quantization noise rises from the band edge (dashed) toward half the clock
frequency.

![First integrator, drawn](doc/integrator1_layout.png)

The first integrator as drawn by layout/integrator1.tcl (105.5 um by 207.9 um, 0.0219 mm^2, the area that the CI
run's check of the drawn integrator printed): the Cs1 and Ci1 array
with its dummy ring at the top, the OTA rows below it and the two 2 pF load capacitors on the right. It has no DRC
error, and LVS matches it against its netlists without their estimated wire loads. The picture is drawn by
`$PYTHON_EXE layout/plot_layout.py build/gds/integrator1.gds doc/integrator1_layout.png`.

## Pins

| pin | use |
|---|---|
| VDD, VSS | modulator supply, 1.08 V to 1.32 V |
| INP, INN | input, common mode 0.6 V, full scale +-0.8 V differential |
| VREFP, VREFN, VCM | bench reference: 1.0 V, 0.2 V and 0.6 V |
| IBIAS | 10 uA pushed in by the bench at both speeds |
| CLK | 10 MHz (fast) or 2.5 MHz (slow), 50 % duty |
| SPEED | 1 fast, 0 slow |
| RST_N | low clears the pointer and the output register, ties the OTA inputs to VCMI and the outputs to VCM; hold low at power-up |
| DOUT[2:0] | level 0 to 4, registered at CLK's rise |

## Getting started

HOMAD needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and its Icarus Verilog bridge (d_cosim with
`ivlng`), Icarus Verilog 13, xschem, Magic, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`, Python
3.11 with the packages in `requirements.txt`, and `signoff`, the project's sign-off tool. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list (`signoff/pending`).

Run the modulator at typical, fast speed, with a -6 dBFS sine at the band edge for 257 clocks, compare its first
integrator with the model driven by the same input and output (row model_match), and plot its output spectrum to
`build/demo/spectrum.png`. The transient alone took 909 CPU-s in the CI run of commit 5897e74, eight runs sharing the
cores; the integrators and int1_step decks that give the model its parameters run ahead of it.

    make demo

Run the measurement tests, the drawn first integrator's checks (`signoff run signoff/integrator1.toml`: DRC, LVS, its
settling row and the planted layout slip) and every bench at every corner (`signoff run signoff/homad.toml`):

    make test

Both commands install the pinned Python packages of `requirements.txt` first. `make test` gives the drawn
integrator's checks one core beside the modulator's benches, which take every core, so one simulation more than the
machine has cores runs only until the integrator's checks end. `.ci/run` installs the system packages and runs
`make test` from an empty home folder.

Three longer runs are made by hand and never in CI, and their results are recorded in the documents:

| command | what it runs |
|---|---|
| `make sndr` | sndr_tt over its full 1041 clocks at tt, both speeds (configuration sndr/homad.toml) |
| `make crossings` | each block bench at the crossing corners (slow and cold, fast and hot at 1.08 V, passives against transistors), written to doc/crossings.md |
| `make mismatch` | ten mismatch samples of the thresholds bench and three of modulator_dc at tt (configuration mismatch/homad.toml) |

`make datasheet` draws the datasheet's plots into doc/datasheet/ from a sign-off run's model and modulator_sine
runs and a `make sndr` run (variables SIGNOFF_RUN, TYPICAL, WORST and SNDR_DIR name them); it runs the model again
with the parameters those runs wrote.

`python3 -m homad.model` prints the ideal loop's figures for the record of sndr_tt, which the transistor figures are
read against, and the ideal loop's SNDR, peak SNDR and dynamic range over 2^16 clocks.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols |
| netlist/ | the levels above the leaves, in SPICE: integrators, quantizer, pointer bridges and the modulator |
| rtl/ | the data-weighted-averaging pointer in SystemVerilog |
| benches/ | ngspice testbenches, one per bench of the sign-off |
| homad/ | Python measurements, the error model, the command benches and the datasheet's plots |
| tests/ | tests of the measurements |
| signoff/ | the sign-off configurations (the modulator, and the drawn first integrator's DRC, LVS and settling), the locked limits and the pending list |
| layout/ | the first integrator's Magic script (`make layout`, which `make all` runs) and the script that draws its picture |
| crossings/, mismatch/ | configurations of the runs made by hand |
| doc/ | datasheet with its plots, design review, design notes, crossing runs and the layout picture |
