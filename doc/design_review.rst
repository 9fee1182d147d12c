Design review
=============

Readings of the plan before design, by hand calculation and ideal-loop difference equations, and readings of each
transistor cut with its runs found the failing cases below. Each row gives the case, its severity, what the design
does about it, and the bench or test in this repository that covers it. Rows marked *later* name a part that is not built yet; that part is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DAC switch time constant of phase/9 in cascade with the first integrator's loop leaves 0.094 % error at
       45 ns before slewing, so the fast settling row fails at the slow corners.
     - serious
     - DAC and virtual-ground switches sized for a combined time constant under 1 ns at ss_cold and 1.08 V;
       OTA1 loop time constant target 4.5 ns, design target 35 ns.
     - int1_step at every corner and speed (rows int1_settle_fast, int1_settle_slow)
   * - The peak of the first integrator's waveform counts the kick through Cs and Ci at PH2's rise (31 % to 42 %
       of full scale) while the swing budget covers held values.
     - serious
     - The row reads x1 held at PH1's end, the value that the summer, the second integrator and the model use.
       The waveform peak is printed as int1_glitch_pct.
     - modulator_sine (row int1_peak); tests/test_post.py
   * - The model and the transistors run as two free loops, which diverge within tens of clocks, so a perfect model
       misses 10 % at 9 % of points.
     - serious
     - modulator_sine drives the model's loop filter with the run's own u, read at PH1E's fall where Cs1 holds it,
       and its own v, from the transistors' held states at clock 17.
     - modulator_sine (row model_match); tests/test_post.py
   * - Comparator gates and kickback move the thresholds: k falls from 0.15 to 0.13 and the floating summer node
       drops more than a decoupled tap, so x1 reaches 39 % to 40 % of full scale.
     - serious
     - Each comparator samples its reference onto a floating capacitor equal to the summer node's; taps are set
       from the thresholds measured with all four comparators on the real summer and ladder.
     - thresholds (no row); rows int1_peak and comparator_offset
   * - Offsets at the 12 mV limit and OTA1 noise with 0.7 pF of load leave 66.3 dB to 66.7 dB of SNDR against 66 dB.
     - serious
     - OTA1 carries an explicit 1 pF load a side; the model runs three fixed-seed mismatch samples per corner and
       speed with each sample's thresholds and DAC units.
     - model (row sndr)
   * - A 66 dB transistor SNDR over 1024 clocks fails an ideal loop for many input phases (69.5 dB +- 2 dB).
     - serious
     - The transistor row is a conversion check at 60 dB over 1024 clocks; the 66 dB figure stays on the model
       over 2^16 clocks.
     - sndr_tt (row main_sndr_tt); model (row sndr)
   * - The first integrator's phase margin was budgeted with its PH1 load; in PH2 the feedback factor and crossover
       rise, and the margin falls to 43 to 56 degrees at ff_cold.
     - serious
     - The loops bench loads each OTA with its PH2 network and breaks the loop with a probe.
     - loops at every corner and speed (rows int1_pm, int2_pm, cm_pm)
   * - The quarter-scale input and the mean-code formula mixed volts and codes, so a perfect modulator read 5 %.
     - minor
     - Quarter scale is +0.1 V and -0.1 V a side; v = 0.4 (DOUT - 2); error = abs(mean v - 0.2) / 0.8.
     - modulator_dc (row mean_code_error); tests/test_metrics.py
   * - Reset by shorting Ci leaves the PMOS pair at 0.6 V with no gain at 1.08 V, so recovery takes about 7 clocks.
     - minor
     - Under RST_N the OTA inputs go to VCMI and the outputs to VCM.
     - startup (row startup)
   * - About 7,300 whole-circuit clock-runs at 1 s a clock take half of a 30-minute CI.
     - minor
     - model_match shares modulator_sine's run; seconds per clock are measured and recorded.
     - doc/design_notes.md (CPU per clock and CI time)
   * - The kit's MIM mismatch is about 0.155 % per 62.5 fF unit, above the 0.1 % the specification assumes.
     - minor
     - The model uses each sample's measured units, raised to 0.1 % by a fixed-seed draw where they spread less.
     - model (row sndr); tests/test_model_bench.py
   * - The fast settling row passes an integrator that needs 55 ns, because the settled value is taken from the
       frozen output at PH2's normal end.
     - serious
     - int1_step stretches the measured PH2 to four half periods with the bias unchanged and takes the settled value
       from its end. It also prints the error at the normal PH2 length for the model.
     - int1_step (rows int1_settle_fast, int1_settle_slow); tests/test_post.py
   * - Only one extracted figure would be held on the drawn first integrator, so wiring at the virtual ground could
       take settling or phase margin past its limit with CI green.
     - serious
     - The drawn integrator has its configuration of kind analog, with DRC, LVS and int1_settle_fast on its
       extraction at every corner. ota_gain and int1_pm are not yet measured on the extraction, and the
       whole-circuit runs stay on schematics, because the extracted netlist doubles the cost of a clock.
     - signoff/integrator1.toml; pending: int1_layout
   * - The second integrator is least stable in PH1, where Cs2 leaves the loop and the feedback factor rises to
       about 0.7, but margin is checked only in PH2.
     - serious
     - The loops bench also probes both integrators in PH1 with their hold loads, and project rows hold those
       margins to 60 and 45 degrees.
     - loops (rows int1_pm_hold, int2_pm_hold)
   * - Whole-circuit runs cost 3.7 CPU-s a clock alone and about 7 s in CI, so the 1041-clock sndr_tt cannot finish
       and CI took 78 minutes.
     - serious
     - The clock generator lost its resistors and half its transistors, and trapezoidal integration needs about two
       thirds of gear's iterations, but the tighter reltol that the decisions need spends that again. The revised
       comparator did not let the runs go back to reltol 1e-3. A clock costs about 9 CPU-s in CI, so the budget of
       2.5 s is not met and sndr_tt still cannot finish inside CI.
     - CPU per clock from ngspice's counters in doc/design_notes.md; row main_sndr_tt (pending)
   * - Whole-circuit runs stopped at the corners with "timestep too small" and d_cosim time reversals.
     - serious
     - One set of settings in the bench fixture, a 1 ns logic delay, a stepped supply ramp and no rppd in the
       clock generator. The revised comparator carries 10 fF and 4 fF on its regenerating nodes, and its reset
       PMOS are 0.3u, so the four StrongARMs reset over about 1 ns. Stops are rarer but not gone. The routed
       pointer logic meets the 1 ns from the decision to SEL at the slow corner.
     - every whole-circuit bench at every corner and speed; dwa_flow (rows dwa_route, dwa_setup, dwa_hold);
       doc/design_notes.md
   * - Held x1 read 30.8 % FS at tt, because b1 = 0.5 leaves 25 % as the ideal bound.
     - serious
     - Ci1 is 0.75 pF (b1 = 1/3) with 2 pF of OTA1 load and 1.5 times the OTA current, and the summer weights
       1 : 6 : 1.5. The runs print decision_error_v.
     - modulator_sine (row int1_peak); loops, int1_step, ota
   * - At ff_cold fast the comparators' latches flipped when LATCH fell in PH2 and the DAC switched mid-integration.
     - serious
     - The pointer logic holds SEL from PH2's rise and registers the count it used; every whole-circuit bench
       counts clocks whose SEL count in PH2 differs from DOUT. The comparator's output latch is written only while
       LATCH is high, so the StrongARM's reset cannot reach it.
     - rows sel_hold_dc, sel_hold_sine and comparator_decision (printed only if the latch holds through the
       reset); dwa_cosim (row dwa_cosim_errors)
   * - Comparator offset of 8.2 mV at an effective k of 0.093 is 88 mV on the loop scale.
     - serious
     - A preamplifier with output offset storage ahead of each StrongARM, auto-zeroed in PH2.
     - comparator (row comparator_offset); make mismatch (thresholds, ten samples: sigma 13.2 to 19.8 mV on the loop scale); model (row sndr)
   * - The loops bench found no crossing at ss_cold fast.
     - serious
     - The operating point diverged from zero and ngspice fell back to a short transient. The bench now starts it at
       the levels that its holds force, and every corner converges to a true operating point.
     - loops at every corner and speed
   * - The loops and ota benches copy the integrators' capacitor networks by hand.
     - minor
     - The integrators and the ota, loops and int1_step benches read one file of capacitor values. The loops
       bench still copies the summer's C1 and C2 as the integrators' hold loads.
     - loops, ota, int1_step
   * - The leaf schematics were written by a generator.
     - minor
     - The generator is removed and the schematics are the sources, each device with its reason beside it.
     - cells/
   * - The kit's standard-cell subcircuits reach the whole-circuit decks twice.
     - minor
     - None yet: signoff writes each kit cell once for every leaf that uses it. The definitions are identical.
     - pending row kit_cells_once
   * - A static threshold error puts a second harmonic in the band, so the sndr row fails one sample in two at
       57 mV of loop-scale threshold sigma.
     - serious
     - Output offset storage, loop-scale sigma at most 20 mV and tap error at most 2 mV.
     - make mismatch (thresholds, ten samples); model (row sndr, three samples)
   * - A 4 mV offset by device area puts about 300 fF of gates on each summer node and lowers k to about 0.05.
     - serious
     - Input pairs of 1u/0.3u behind the offset storage; the summing node carries about 44 fF of parasitics and
       gates, and the effective k is 0.107.
     - thresholds
   * - int1_peak at ff_cold fast was not explained by threshold errors.
     - serious
     - The cause was the latch flip that reached SEL (above); decision_error_v and the SEL count are printed by
       modulator_sine too.
     - modulator_sine at every corner
   * - The 2.5 s budget assumed trapezoidal integration and a run alone, while shared runs are slower.
     - serious
     - CPU per clock is read from ngspice's counters with the machine loaded as in CI; the budget is not met.
     - doc/design_notes.md
   * - At -2 dBFS x2 reaches 0.6 to 0.93 V with threshold errors; the 76 dB range sits at the ideal limit.
     - minor
     - Stretch rows gate nothing and are printed.
     - model (rows peak_sndr, dynamic_range)
   * - At quarter scale every other decision starts from almost no overdrive.
     - minor
     - The comparator bench prints the decision time at 0.1 mV, held to 1.5 ns at every corner.
     - comparator (row comparator_decision)
   * - Five of the 24 whole-circuit runs stop with "timestep too small" at the slow corners, so startup,
       mean_code_error, int1_peak and both SEL rows have no figure there; the stops repeat at the same instant.
     - serious
     - Every whole-circuit bench runs at reltol 1e-4 from the start, one setting in the fixture. A run that still
       stops is a failed run and is listed with its point and time. The band-edge sine at ss_cold slow still stopped
       at a quiet CLK rise, where the held comparator latches rang under the undamped trapezoidal rule; xmu 0.45
       damps it, and every run of the CI run reached its end.
     - every whole-circuit bench at every corner and speed
   * - The revised circuit has no transistor SNDR: sndr_tt is cut at 2 minutes in CI.
     - serious
     - make sndr runs the full record at tt, both speeds, outside CI; the figures stand beside the ideal loop's for
       the same record in the design notes. main_sndr_tt stays pending in CI.
     - make sndr (sndr_tt); python3 -m homad.model for the ideal loop
   * - Both sign-off configurations start at once with all eight cores each.
     - minor
     - make test gives the drawn integrator's configuration one core beside the modulator's, which takes every
       core, so one simulation more than the cores runs only until the integrator's checks end.
     - CI time in the design notes
   * - OTA1's common mode after reset depends on a bias width trimmed into a window of about 2 %, and int1_step
       measures one refresh after reset.
     - serious
     - later: a two-step reset release and the bias diode at its design width
     - later: int1_step with ten mismatch samples at ss_hot_bcs and ss_cold_bcs
   * - The outer thresholds' spread was measured only at tt fast, and the reference pair's gain mismatch is not
       stored, so the spread at slow speed may exceed 20 mV.
     - serious
     - later: threshold mismatch runs at slow speed and the slow corners, the comparator mended where needed
     - later: make mismatch (thresholds at tt slow, ss_hot slow, ss_cold slow)
   * - The mean-code row reads one count at quarter scale whatever the decisions do, and decision_error_v has no row.
     - serious
     - later: the mean error corrected by x1's end states and decision_error_v as project rows
     - later: modulator_dc; the ideal loop's identity is tested in tests/test_model.py
   * - signoff's extraction of the drawn integrator doubles the cost of a clock, so the whole-circuit runs stay on the
       schematic.
     - serious
     - later: the project's own extraction with merged fingers, measured for cost before it enters the runs
     - later: whole-circuit benches with integrator1's layout key
   * - The drawn integrator's settling rows are held open and its gain and phase margin have no extracted figure.
     - serious
     - later: two output pins, the bias cell drawn, benches of drawn cells only
     - later: signoff/integrator1.toml at every corner and speed
   * - The input pins are kicked at PH1's fall while the summer's C0 still follows them through the decision.
     - serious
     - later: the input switches open after the slowest decision; decision_error_v as a project row
     - later: modulator_sine and modulator_dc
   * - The first full-length runs hold code 0 for 37 and 43 clocks near a negative peak of the sine.
     - serious
     - One SEL line kept its old level for those clocks while DOUT read 0, so the DAC gave -0.4 V and the loop lost
       its feedback. The d_cosim link had dropped that SEL change: two comparator outputs that switched a few ps
       apart reached it inside one time step through the input bridge's 20 ps delay, and it posts only the last
       output change of such a step. The input bridge has no delay now.
     - dwa_edges at every corner and speed (row dwa_close_edges) and the planted slip bridge_delay; sndr_tt prints
       sel_mismatch_clocks, longest_run_clocks and int1_peak_pct
   * - Rerunning a stopped deck at reltol 1e-4 does not fit the bench's time cap.
     - serious
     - No rerun: every whole-circuit bench runs at 1e-4 from the start, its minutes sized from its clocks.
     - every whole-circuit bench; CI time
   * - Sampling C0 with Cs1 at PH1E's fall would put C0's switch charge on the floating summing node.
     - serious
     - later: the input switches on a late phase, which leaves C0's sampling as it is
     - later: thresholds; decision_error_v
   * - decision_error_v reads u inside the kick at PH1's fall.
     - serious
     - later: u taken at PH1E's fall, with a test record that kicks the pins
     - later: tests/test_post.py; decision_error_v row
   * - The work of this round overruns 75 minutes of CI.
     - serious
     - A budget line for each addition in the design notes before the final run; no second DC point.
     - CI time in the design notes
   * - A rerun discards the stopped attempt's record, so a rare event can pass unseen.
     - serious
     - No rerun; the SEL check is printed by every whole-circuit bench, sndr_tt too.
     - rows sel_hold_dc and sel_hold_sine; sndr_tt
   * - The plan refers OTA1's output noise at the end of PH2 to the input through b1, which counts it about 20 times
       too high; the charge that the integrator keeps is Cs1 times the voltage across Cs1 when PH2 ends.
     - minor
     - The integrators deck reads the noise across Cs1 and Cs2 at the end of each phase from .noise, and the model
       takes that as the input-referred noise (263 uV at tt, fast).
     - integrators (in model); tests/test_model_bench.py
   * - A bias slip that lowers OTA1's A0 to 750 or 870 moves the model's SNDR by under 0.1 dB, so no planted
       bias slip can show that the model sees the circuit.
     - minor
     - The model also takes b1 from the int1_step step, and the planted slip leaves Ci1 at the first cut's 8 units
       (b1 = 1/2), which reads 64.3 dB at tt, fast.
     - model (row sndr) and the planted slip int1_ci_first_cut
   * - The kit's sg13_lv_pmos card gives a PMOS switch with no voltage across it 1.85 times its channel's thermal
       noise.
     - minor
     - None: the model takes the kit's figure, which overstates the transmission gates' and DAC switches' kT/C.
     - integrators (in model)
   * - The dynamic range stretch figure (76 dB) lies above the ideal loop's 70.8 dB at OSR 32 with five levels, and
       the peak SNDR stretch figure (72 dB) only 0.5 dB under the ideal loop's 72.5 dB.
     - minor
     - None in this loop: the stretch rows stay printed as missed (68.9 to 71.9 dB and 70.1 to 72.7 dB over the
       corners and samples); reaching them needs a higher-order loop or more quantizer levels.
     - model (rows peak_sndr and dynamic_range); `python3 -m homad.model`
   * - On the drawn integrator's extraction, fast steps made once conversion has run miss 45 ns at every corner: the
       output common mode recovers slowly. int1_step's step after reset misses it.
     - serious
     - None yet; the row stays open.
     - pending: int1_settle_fast
