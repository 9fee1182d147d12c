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

The loop filter gives NTF = (1 - z^-1)^2 and STF = 1 with b1 = Cs1/Ci1 = 0.25 pF / 0.5 pF and b2 = Cs2/Ci2 = 0.25 pF /
0.125 pF. The summer weights u : x1 : x2 as 1 : 4 : 1 (C0 = 50 fF, C1 = 200 fF, C2 = 50 fF a side). DOUT is the level
0 to 4, and the loop-scale level is v = 0.4 (DOUT - 2) V.

## Blocks

| block | source | design |
|---|---|---|
| ota | cells/ota.sch | folded cascode, PMOS input at VCMI = 0.3 V, NMOS cascodes with one-transistor boosters, switched-capacitor CMFB to VCM; 272 uA at tt, fast |
| bias | cells/bias.sch | IBIAS mirror and cascode biases; SPEED switches the mirror legs 4:1 |
| dac_unit | cells/dac_unit.sch | one DAC element's bottom-plate switches, input transmission gates in PH1, VREFP or VREFN in PH2 |
| summer | cells/summer.sch | C0, C1, C2 a side; bottom plates follow u, x1 and x2 while PH2 is low, top plates reset to VCM in PH2E |
| comparator | cells/comparator.sch | StrongARM with signal and reference pairs, reference sampled onto 35 fF, skewed buffers into a NOR latch |
| ladder | cells/ladder.sch | rppd string from VREFP to VREFN, four threshold taps and VCMI, each decoupled by MIM |
| clkgen | cells/clkgen.sch | non-overlapping PH1, PH2, their early phases and LATCH from CLK, in kit standard cells |
| integrator1 | netlist/integrator1.spice | OTA, four DAC units sharing Cs1 (4 x 62.5 fF), Ci1 0.5 pF, 1 pF output load, reset switches |
| integrator2 | netlist/integrator2.spice | OTA, Cs2 0.25 pF, Ci2 0.125 pF, 0.49 pF output load, reset switches |
| quantizer | netlist/quantizer.spice | ladder and four comparators |
| dwa | rtl/dwa.sv, netlist/dwa.spice | pointer logic in Icarus through d_cosim, with its bridges and output inverters |
| homad | netlist/homad.spice | the modulator |

The bridges of the pointer logic are the only ideal elements: the input bridge switches at 30 % and 70 % of VDD with
20 ps of delay, the logic adds 100 ps, and the output bridges ramp in 100 ps into kit inverters.

## Results

RESULTS_TABLE

## Pins

| pin | use |
|---|---|
| VDD, VSS | modulator supply, 1.08 V to 1.32 V |
| INP, INN | input, common mode 0.6 V, full scale +-0.8 V differential |
| VREFP, VREFN, VCM | bench reference: 1.0 V, 0.2 V and 0.6 V |
| IBIAS | 10 uA pushed in by the bench at both speeds |
| CLK | 10 MHz (fast) or 2.5 MHz (slow), 50 % duty |
| SPEED | 1 fast, 0 slow |
| RST_N | low clears the pointer and the output register, ties the OTA inputs to VCMI and the outputs to VCM |
| DOUT[2:0] | level 0 to 4, registered at CLK's rise |

## Getting started

HOMAD needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and its Icarus Verilog bridge (d_cosim with
`ivlng`), Icarus Verilog 13, xschem, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the project's
sign-off tool. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list (`signoff/pending`).

Run the modulator at typical, fast speed, and plot its output spectrum to `build/demo/spectrum.png`:

    make demo

Run the measurement tests and every bench at every corner (`signoff run signoff/homad.toml`):

    make test

`.ci/run` installs the Python packages and runs `make test` from an empty home folder.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols |
| tools/schematics/ | the scripts that draw the leaf schematics |
| netlist/ | the levels above the leaves, in SPICE: integrators, quantizer, pointer bridges and the modulator |
| rtl/ | the data-weighted-averaging pointer in SystemVerilog |
| benches/ | ngspice testbenches, one per bench of the sign-off |
| homad/ | Python measurements and the command benches |
| tests/ | tests of the measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
