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
refresh moved the control node by only about 8 mV, and the node started from zero charge. The sinks are now split so
that the common-mode loop drives a quarter of them, the refresh capacitor equals the sense capacitor, and reset
presets the control node to VBN while the outputs are held at VCM, so the sense capacitors start at VCM - VBN.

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
The whole-circuit benches now set `xtrtol=7`, which keeps the analog default, and use trapezoidal integration at the
default reltol of 1e-3. A 12-clock run then costs about 4 s of CPU per clock (measured on a loaded machine). The block
benches keep gear integration and reltol 1e-4, because int1_step resolves 0.1 % of a 0.4 V step.
