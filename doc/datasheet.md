# HOMAD datasheet

HOMAD is the modulator of a microcontroller's general-purpose ADC on IHP SG13G2 at 1.2 V: a second-order,
low-distortion switched-capacitor delta-sigma modulator. The loop is feed-forward with unity signal transfer, so the
integrators carry only shaped quantization error. The quantizer has five levels, and data-weighted averaging rotates
the four elements of the feedback DAC. At an oversampling ratio of 32 it converts a differential input of up to
+-0.8 V with a 10 MHz clock for a 156 kHz band, or with a 2.5 MHz clock and a quarter of the bias current for a
39 kHz band. You supply the clock, the reference, the bias current and the decimation filter.

## Operating conditions

| quantity | value |
|---|---|
| supply VDD | 1.08 V to 1.32 V |
| temperature | -40 C to 85 C |
| reference VREFP, VREFN, VCM | 1.0 V, 0.2 V and 0.6 V |
| full scale | +-0.8 V differential (VREFP - VREFN) |
| input | common mode 0.6 V, sources of up to 1 kOhm a side |
| bias current into IBIAS | 10 uA at both speeds |
| clock CLK | 10 MHz (SPEED high) or 2.5 MHz (SPEED low), 50 % duty |
| oversampling ratio | 32, band to fs/64 |

## Pins

| pin | direction | use |
|---|---|---|
| VDD, VSS | supply | modulator supply and ground |
| INP, INN | input | differential input |
| VREFP, VREFN, VCM | input | reference and common mode; VREFP and VREFN also feed the quantizer's ladder |
| IBIAS | input | bias current, pushed in |
| CLK | input | sampling clock |
| SPEED | input | high for the fast setting, low for the slow one, which scales every bias current by 1/4 |
| RST_N | input | low clears the pointer and DOUT and holds both integrators at zero; hold low at power-up |
| DOUT[2:0] | output | output level 0 to 4 |

## Timing

The input is sampled while CLK is high, and the quantizer decides just after CLK falls. The decision of clock k is
registered on DOUT at the rise of clock k + 1, so read DOUT on CLK's falling edge. On the input's scale the output
is v = 0.4 (DOUT - 2) V, and the decimation filter should average v: for a DC input its mean equals the input.

Inside a clock the modulator makes its own non-overlapping phases from CLK. At tt, fast, PH1 (sampling) lasts
46.9 ns and ends just after CLK's fall; the comparators decide in the 4.84 ns gap that follows (3.24 ns at ff_cold);
PH2 (integration) lasts 45.5 ns, and the DAC's selection is held through it; 2.78 ns pass from PH2's end to the next
PH1. At the slow speed the gaps are the same and the phases last 196.9 ns and 195.5 ns. (`signoff sim` of bench
clkgen at tt and ff_cold, both speeds, on commit 5897e74, schematic.)

Hold RST_N low until the supply, reference, bias current and clock are up, and release it at least two clocks later.
Without that reset the integrators can latch at the rails, and DOUT then stays at one level until RST_N is
asserted. The integrators' common modes settle within 29 clocks of the ramp at every corner (limit 64; ss_cold,
fast, in the CI run below), and every conversion figure below discards the first 16 output levels after reset.

## Performance

Every figure below comes from one run of `bash .ci/run` on a clean clone of commit 5897e74 (its sign-off run of
signoff/homad.toml), unless the row names another run. "Model" figures come from the error model (homad/model.py)
with every parameter taken from the block benches of the same corner, speed and mismatch sample on the schematics;
"schematic" figures come from transistor runs of the schematics with estimated wire loads. No figure here is on an
extraction of the whole modulator.

### Conversion at every corner

Three mismatch samples at each corner and speed; the SNDR, peak SNDR and dynamic range columns give the worst sample
and, in brackets, the range of the three. SNDR is at -6 dBFS, peak SNDR at -2 dBFS, both over 2^16 clocks with a
Hann window and the band to fs/64, and the dynamic range is the SNDR at -60 dBFS plus 60 dB. The model's noise is an
estimate from .noise of the integrators held in each phase (about 263 uV rms at the input at tt, fast), because
devices are silent in a transient run. The last three columns are from whole-circuit transient runs of the
schematics at the corner, without mismatch.

| corner | speed | SNDR, model | peak SNDR, model | dynamic range, model | model against transistors | held x1 peak, schematic | mean-code error, schematic | start-up, schematic |
|---|---|---|---|---|---|---|---|---|
| tt | fast | 67.6 dB (67.6 to 68.8) | 69.9 dB (69.9 to 71.5) | 70.3 dB (70.3 to 71.2) | 0.69 % | 16.0 % FS | 0.39 % FS | 15 clocks |
| tt | slow | 67.7 dB (67.7 to 68.4) | 68.9 dB (68.9 to 71.2) | 70.3 dB (70.3 to 71.5) | 0.57 % | 15.1 % FS | 0 % FS | 6 clocks |
| ss_hot | fast | 67.8 dB (67.8 to 68.4) | 69.7 dB (69.7 to 71.7) | 70.1 dB (70.1 to 72.7) | 0.49 % | 15.0 % FS | 0 % FS | 20 clocks |
| ss_hot | slow | 68.0 dB (68.0 to 68.2) | 69.1 dB (69.1 to 71.7) | 70.2 dB (70.2 to 71.9) | 0.37 % | 15.6 % FS | 0 % FS | 4 clocks |
| ss_cold | fast | 67.5 dB (67.5 to 69.3) | 70.1 dB (70.1 to 71.9) | 70.3 dB (70.3 to 72.0) | 0.72 % | 16.9 % FS | 0.39 % FS | 29 clocks |
| ss_cold | slow | 68.0 dB (68.0 to 68.4) | 69.2 dB (69.2 to 71.2) | 70.7 dB (70.7 to 71.4) | 0.64 % | 15.6 % FS | 0 % FS | 15 clocks |
| ff_cold | fast | 67.9 dB (67.9 to 68.1) | 70.7 dB (70.7 to 71.7) | 70.3 dB (70.3 to 71.8) | 0.87 % | 15.6 % FS | 0 % FS | 13 clocks |
| ff_cold | slow | 67.5 dB (67.5 to 67.7) | 69.0 dB (69.0 to 71.3) | 70.2 dB (70.2 to 71.1) | 0.69 % | 15.2 % FS | 0.39 % FS | 5 clocks |
| limit | | at least 66 dB | at least 72 dB (stretch) | at least 76 dB (stretch) | at most 10 % | at most 30 % FS | at most 1 % FS | at most 64 clocks |

The specification's SNDR of 66 dB is met at every corner, speed and sample, worst 67.5 dB (ss_cold, fast, sample 1).
The two stretch figures are missed: the peak SNDR reaches 68.9 to 71.9 dB against 72 dB, and the dynamic range
70.1 to 72.7 dB against 76 dB. The ideal loop itself reads 72.5 dB peak and 70.8 dB dynamic range at OSR 32 with
five levels (`python3 -m homad.model`), so the dynamic range goal needs a different loop, not a better circuit.
"Model against transistors" is the RMS difference of the first integrator's held output between the transistor
run of the band-edge sine and the model driven by that run's own input and output levels (clocks 17 to 256). The
mean-code error is the output's mean against a quarter-scale DC input (0.2 V) through 1 kOhm a side, clocks 17 to
144; its step of 0.39 % FS is one level in 128 clocks.

### Transistor SNDR at typical

`make sndr` runs the whole modulator's schematic at tt over 1041 clocks with a -6 dBFS sine in the band and reads
SNDR over clocks 17 to 1040 with a Hann window. On commit 5897e74 it read 69.4 dB at fast speed and 75.1 dB at slow
speed, with the DAC's selection steady through PH2 in every clock and the held x1 peak at 16.1 % and 16.2 % FS,
against 66.5 dB for the ideal loop on the same record. A record of 1024 clocks spreads by about 2 dB with the
input's phase, so these figures show that the transistor loop converts as the model does; the 66 dB row is held by
the model over 2^16 clocks. CI cannot hold this run (about 1.5 CPU-hours a speed), so it is made by hand.

### Blocks

Worst over the four corners and both speeds unless the row says otherwise (schematic):

| figure | limit | value | where |
|---|---|---|---|
| OTA DC gain, each integrator | at least 60 dB | 65.3 dB | ss_hot, fast |
| first integrator settling to 0.1 %, fast | at most 45 ns | 24.5 ns | ss_hot |
| first integrator settling to 0.1 %, slow | at most 180 ns | 68.1 ns | ss_cold |
| first integrator phase margin, PH2 and PH1 | at least 60 deg | 74.6 deg and 73.9 deg | ff_cold, fast |
| second integrator phase margin, PH2 and PH1 | at least 45 deg | 74.5 deg and 69.5 deg | ff_cold, slow; ss_hot, fast |
| common-mode loop phase margin | at least 45 deg | 89.1 deg | ss_hot, slow |
| comparator offset sigma, 30 samples, untrimmed | at most 12 mV | 2.14 mV | tt |
| comparator decision at 0.1 mV overdrive | at most 1.5 ns | 1.36 ns | ss_hot |
| power, fast (supply and ladder, reference excluded) | at most 1.7 mW | 1.13 mW | tt |
| power, slow | at most 0.5 mW | 0.307 mW | tt |
| SEL count differing from DOUT in PH2 | 0 clocks | 0 clocks | every corner and speed |

The pointer logic passes its self-checking bench with no failure and has no unknown output after reset (Icarus).
Through the kit's stock OpenROAD flow it routes with no violation, with a worst setup slack of 0.154 ns and a worst
hold slack of 47.2 ns over the kit's slow and fast corners with a 5 % derate.

The drawn first integrator (layout/integrator1.tcl) has no DRC error and matches its netlists in LVS. On its
extraction, with the bench's other blocks on their schematics, a 0.4 V step in the first clock after reset settles
in 34.5 ns at fast speed (ss_cold) and 90.8 ns at slow speed (ff_cold), against 45 ns and 180 ns (same CI run,
signoff/integrator1.toml). At fast speed the drawn integrator misses 45 ns, at every corner, for the steps that it
makes once conversion has run, because its output common mode recovers slowly and x1 follows it.

### What is not yet shown

- The whole modulator has not been simulated with its first integrator's extraction: the extraction doubles the
  cost of a simulated clock. Only the first integrator is drawn.
- The three-sample mismatch run of the whole transistor modulator at tt is incomplete; mismatch enters the
  conversion figures above only through the model, whose block parameters (gain curves, b1, settling, thresholds,
  DAC units) come from each mismatch sample.
- The crossing corners (slow and cold, fast and hot at 1.08 V) were last run on an earlier circuit.
- The transistor SNDR at tt is not part of the sign-off run, and the stretch figures are missed as above.

## Plots

![Output spectrum](datasheet/spectrum.png)

The output spectrum at -6 dBFS: left, the model at tt, fast, mismatch sample 1, over 2^16 clocks; right, the
transistor run of `make sndr` at tt, fast (schematic, clocks 17 to 1040). Both take a Hann window; the dashed line is
the band edge.

![SNDR against input level](datasheet/sndr_vs_level.png)

The model's SNDR against input level at tt, fast, and at the worst sample of the run, ss_cold, fast, sample 1, with
the specification's 66 dB at -6 dBFS marked. The SNDR peaks near -3 dBFS (70.6 and 70.8 dB) and is still 67.3 and
68.7 dB at -1 dBFS, but at full scale the loop overloads (22.6 and 42.3 dB): keep the input at -1 dBFS or below.

![Held first-integrator output](datasheet/x1_histogram.png)

The first integrator's output held at the end of PH1 under a -6 dBFS sine at the band edge: left, the transistor run
of modulator_sine at tt, fast (schematic, clocks 17 to 256); right, the model at tt, fast, sample 1, over 2^16
clocks. The dashed lines are the 30 % FS limit on the peak. Over its 2^16 clocks the model reaches 19.9 % FS,
further than the transistors' 16.0 % over 240 clocks, and still well inside the limit.

![First integrator, drawn](integrator1_layout.png)

The first integrator as drawn (105.5 um by 207.9 um): the Cs1 and Ci1 array with its dummy ring at the top, the OTA
rows below it and the two 2 pF load capacitors on the right.

## How the figures were made

| figures | run |
|---|---|
| conversion table, blocks, pointer logic, drawn integrator | `bash .ci/run` on a clean clone of commit 5897e74, 2026-12-22, which runs `signoff run` on signoff/homad.toml and signoff/integrator1.toml; a run on a clean clone of commit 302d978 gave every figure the same |
| transistor SNDR at tt | `make sndr` on commit 5897e74 |
| plots | `make datasheet` with SIGNOFF_RUN set to that CI run's build/signoff/homad, WORST=ss_cold_speed_1_sample_1 and SNDR_DIR set to a `make sndr` run of commit 5897e74 |
| clock phases | `signoff sim signoff/homad.toml clkgen` at tt and ff_cold, both speeds, on commit 5897e74 |
| ideal loop | `python3 -m homad.model` |

`make datasheet` reads the model runs' parameters.json, runs the model again with them, and reads the transistor
records; it draws the three plots above into doc/datasheet/. The figures quoted with the plots, at -3, -1 and 0 dBFS,
are the model run the same way with the same parameters and seeds. The layout picture is drawn by layout/plot_layout.py
from the GDS that `make layout` writes; the CI run's check of the drawn integrator read its area as 21,927 um^2.
Only a sign-off run whose last line is SIGNOFF PASS is signed off; that CI run ended SIGNOFF OPEN for both
configurations, with the open rows listed in signoff/pending.
