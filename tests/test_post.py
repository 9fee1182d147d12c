"""Bench post-processing tests"""

import numpy as np
import pytest

from homad import deck, metrics, model, post, sine
from homad.waveform import MeasurementError

VDD = 1.2
PERIOD = 100e-9


def write(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def clock_wave(time):
    # first rise at half a period, as the benches drive it
    return np.where(((time / PERIOD) - 0.5) % 1 < 0.5, VDD, 0.0) * (time >= PERIOD / 2)


def dout_waves(time, codes):
    # the decision of clock k appears at the rise of clock k + 1
    index = np.clip(np.floor(time / PERIOD - 0.5).astype(int) - 1, -1, len(codes) - 1)
    value = np.where(index >= 0, np.asarray(codes)[np.clip(index, 0, None)], 0)
    return {f"dout{bit}": ((value >> bit) & 1) * VDD for bit in range(3)}


CENTRES = np.array([-0.8, -0.4, 0.0, 0.4, 0.8])


def loop_waves(time, codes, y=None):
    # decision k follows the CLK fall at k periods: PH1 ends 0.5 ns later, PH2 runs from 4 ns to 0.5 ns past the rise
    codes = np.asarray(codes)
    y = CENTRES[codes] if y is None else np.asarray(y, dtype=float)
    position = time / PERIOD
    ph1 = np.where((position % 1 > 0.53) | (position % 1 < 0.005), VDD, 0.0) * (time > 0.6 * PERIOD)
    ph2 = np.where((position % 1 > 0.04) & (position % 1 < 0.505), VDD, 0.0) * (time > PERIOD)

    # what the summer holds around each decision, and the SEL lines from one fall to the next
    held = np.clip(np.floor(position + 0.5).astype(int) - 1, 0, codes.size - 1)
    clock = np.clip(np.floor(position).astype(int) - 1, 0, codes.size - 1)
    waves = {"u": 0.4 * y[held], "x1": 0.05 * y[held], "x2": 0.2 * y[held], "ph1": ph1, "ph2": ph2}
    for line in range(4):
        waves[f"sel{line}"] = np.where(codes[clock] > line, VDD, 0.0)
    return waves


def test_output_codes_read_each_decision_once(tmp_path):
    codes = np.arange(150) % 5
    time = np.arange(0, 151 * PERIOD, PERIOD / 50)
    table = {"time": time, "clk": clock_wave(time), **dout_waves(time, codes)}
    assert list(post.output_codes(table, VDD, 144)) == list(codes[:144])


def test_output_codes_refuse_a_short_record():
    time = np.arange(0, 20 * PERIOD, PERIOD / 50)
    table = {"time": time, "clk": clock_wave(time), **dout_waves(time, np.zeros(20, int))}
    with pytest.raises(MeasurementError, match="clock edges"):
        post.output_codes(table, VDD, 144)


def test_modulator_dc_figures(tmp_path):
    codes = np.concatenate([np.full(16, 4), np.tile([2, 3], 65)])
    time = np.arange(0, 145.2 * PERIOD, PERIOD / 50)
    flat = np.ones_like(time)
    write(tmp_path / "modulator_dc.txt", {
        "time": time, "clk": clock_wave(time), **dout_waves(time, codes),
        "vdd": 1.2 * flat, "vrefp": 1.0 * flat, "vrefn": 0.2 * flat,
        "ivdd": 1e-3 * flat, "irefp": 25e-6 * flat, "irefn": -25e-6 * flat, **loop_waves(time, codes)})
    figures = post.modulator_dc(tmp_path, VDD, PERIOD)
    assert figures["code_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["power_mw"] == pytest.approx(1.2 + 0.025 - 0.005, rel=1e-6)
    assert figures["sel_mismatch_clocks"] == 0
    assert figures["decision_error_v"] == pytest.approx(0.0, abs=1e-9)


def test_modulator_dc_sees_an_offset(tmp_path):
    codes = np.full(150, 3)
    time = np.arange(0, 145.2 * PERIOD, PERIOD / 50)
    flat = np.ones_like(time)
    write(tmp_path / "modulator_dc.txt", {
        "time": time, "clk": clock_wave(time), **dout_waves(time, codes),
        "vdd": flat, "vrefp": flat, "vrefn": flat, "ivdd": flat, "irefp": flat, "irefn": flat,
        **loop_waves(time, codes)})
    assert post.modulator_dc(tmp_path, VDD, PERIOD)["code_error_pct"] == pytest.approx(25.0)


def test_modulator_dc_refuses_a_missing_record(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        post.modulator_dc(tmp_path, VDD, PERIOD)


def loop_table(codes, y=None):
    time = np.arange(0, (len(codes) + 1.2) * PERIOD, PERIOD / 200)
    return {"time": time, "clk": clock_wave(time), **dout_waves(time, codes), **loop_waves(time, codes, y)}


def test_loop_checks_count_a_sel_line_that_moves_inside_ph2():
    codes = np.tile([1, 3, 2, 0, 4], 8)
    table = loop_table(codes)
    assert post.loop_checks(table, VDD, 39, 4, 4)["sel_mismatch_clocks"] == 0

    # decision 9 (code 0): SEL0 rises 20 ns into its PH2, as a reset kick would make it
    assert codes[8] == 0
    flip = (table["time"] > 9.24 * PERIOD) & (table["time"] < 10 * PERIOD)
    table["sel0"] = np.where(flip, VDD, table["sel0"])
    assert post.loop_checks(table, VDD, 39, 4, 4)["sel_mismatch_clocks"] == 1


def test_loop_checks_ignore_sel_moving_outside_ph2():
    codes = np.tile([1, 3, 2, 0, 4], 8)
    table = loop_table(codes)

    # every SEL line high through PH1 of clock 12, which the DAC never sees
    ph1_only = (table["time"] > 12.6 * PERIOD) & (table["time"] < 13.02 * PERIOD)
    for line in range(4):
        table[f"sel{line}"] = np.where(ph1_only, VDD, table[f"sel{line}"])
    assert post.loop_checks(table, VDD, 39, 4, 4)["sel_mismatch_clocks"] == 0


def test_loop_checks_count_a_wrong_sel_count():
    codes = np.tile([1, 3, 2, 0, 4], 8)
    table = loop_table(codes)

    # SEL3 high through decision 5 (code 4) changes nothing, through decision 8 (code 2) it adds a line
    assert (codes[4], codes[7]) == (4, 2)
    table["sel3"] = np.where((table["time"] > 5 * PERIOD) & (table["time"] < 6 * PERIOD), VDD, table["sel3"])
    assert post.loop_checks(table, VDD, 39, 4, 4)["sel_mismatch_clocks"] == 0
    table["sel3"] = np.where((table["time"] > 8 * PERIOD) & (table["time"] < 9 * PERIOD), VDD, table["sel3"])
    assert post.loop_checks(table, VDD, 39, 4, 4)["sel_mismatch_clocks"] == 1


def test_loop_checks_read_the_decision_distance_at_the_end_of_ph1():
    codes = np.tile([1, 3, 2, 0, 4], 8)
    for first, second in ((0.15, 0.05), (0.05, 0.15)):
        y = CENTRES[codes]
        # decision 10 is 3 on 0.6 + first, decision 20 is 1 on -0.2 + second
        y[9] = 0.6 + first
        y[19] = -0.2 + second
        codes_here = codes.copy()
        codes_here[9], codes_here[19] = 3, 1
        table = loop_table(codes_here, y)
        assert post.loop_checks(table, VDD, 39, 4, 4)["decision_error_v"] == pytest.approx(0.15, rel=1e-6)
        assert post.loop_checks(table, VDD, 39, 4, 11)["decision_error_v"] == pytest.approx(second, rel=1e-6)
        assert post.loop_checks(table, VDD, 39, 4, 21)["decision_error_v"] == pytest.approx(0.0, abs=1e-9)


def test_loop_checks_refuse_a_record_without_ph2():
    codes = np.tile([1, 3, 2, 0, 4], 8)
    table = loop_table(codes)
    table["ph2"] = 0 * table["ph2"]
    with pytest.raises(MeasurementError, match="PH2"):
        post.loop_checks(table, VDD, 39, 4, 4)


def phases(time, stretched):
    # PH2 high in the second half of each period, the last one stretched
    ph2 = np.zeros_like(time)
    ph2e = np.zeros_like(time)
    # a glitch while the supply ramps, before the first clock
    ph2[(time > 20e-9) & (time < 25e-9)] = VDD
    starts = [PERIOD * (k + 0.54) for k in range(4)]
    ends = [start + 0.44 * PERIOD for start in starts]
    ends[3] = starts[3] + (1.94 * PERIOD if stretched else 0.44 * PERIOD)
    for start, end in zip(starts, ends):
        ph2[(time >= start) & (time < end)] = VDD
        ph2e[(time >= start) & (time < end - 1e-9)] = VDD
    return ph2, ph2e, starts[3]


def test_int1_step_settling_of_a_known_time_constant(tmp_path):
    tau = 5e-9
    time = np.arange(0, 6 * PERIOD, 0.02e-9)
    ph2, ph2e, start = phases(time, stretched=True)
    x1 = -0.2 + 0.4 * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    write(tmp_path / "int1_step.txt", {"time": time, "clk": clock_wave(time), "ph2": ph2, "ph2e": ph2e, "x1": x1})
    figures = post.int1_step(tmp_path, VDD, PERIOD)
    assert figures["settle_ns"] == pytest.approx(tau * np.log(1000) * 1e9, rel=0.01)
    assert figures["step_v"] == pytest.approx(0.4, rel=1e-3)
    assert figures["settle_error_pct"] == pytest.approx(-100 * np.exp(-44e-9 / tau), rel=0.02)


def test_settle_error_of_one_and_two_time_constants(tmp_path):
    time = np.arange(0, 6 * PERIOD, 0.02e-9)
    ph2, ph2e, start = phases(time, stretched=True)
    after = np.clip(time - start, 0, None)
    for tau, second in ((5e-9, 0.0), (10e-9, 0.0), (5e-9, 0.5)):
        x1 = -0.2 + 0.4 * (1 - (1 + second) * np.exp(-after / tau)) + 0.4 * second * np.exp(-2 * after / tau)
        write(tmp_path / "int1_step.txt", {"time": time, "clk": clock_wave(time), "ph2": ph2, "ph2e": ph2e, "x1": x1})
        missing = -(1 + second) * np.exp(-44e-9 / tau) + second * np.exp(-88e-9 / tau)
        step, error = post.settle_error(tmp_path, VDD)
        assert step == pytest.approx(0.4, rel=1e-3)
        assert error == pytest.approx(missing, rel=0.02)


def write_flat_step(folder, stretched):
    """An int1_step record whose x1 never moves."""
    time = np.arange(0, 6 * PERIOD, 0.05e-9)
    ph2, ph2e, _ = phases(time, stretched=stretched)
    write(folder / "int1_step.txt", {"time": time, "clk": clock_wave(time), "ph2": ph2, "ph2e": ph2e,
                                     "x1": np.zeros_like(time)})


def test_settle_error_refuses_a_missing_step(tmp_path):
    write_flat_step(tmp_path, stretched=True)
    with pytest.raises(MeasurementError, match="step"):
        post.settle_error(tmp_path, VDD)


def test_int1_step_refuses_an_unstretched_phase(tmp_path):
    write_flat_step(tmp_path, stretched=False)
    with pytest.raises(MeasurementError, match="not stretched"):
        post.int1_step(tmp_path, VDD, PERIOD)


def test_startup_counts_the_clock_that_settles_the_slower_integrator(tmp_path):
    time = np.arange(0, 80.2 * PERIOD, PERIOD / 20)
    vcm = np.full_like(time, 0.6)
    fast = 0.6 + 0.3 * np.exp(-time / (3 * PERIOD))
    slow = 0.6 - 0.3 * np.exp(-time / (8 * PERIOD))
    # the slower one is within 20 mV from t = 8 ln(15) periods, 21.7, so from the fall of clock 22
    for first, second in ((fast, slow), (slow, fast)):
        write(tmp_path / "startup.txt", {"time": time, "clk": clock_wave(time), "vcm": vcm, "cm1": first, "cm2": second})
        assert post.startup(tmp_path, VDD, PERIOD)["settle_clocks"] == 22


def test_sndr_tt_uses_the_recorded_clocks(tmp_path):
    size = 1024
    phase = 2 * np.pi * 3 * np.arange(1041) / size
    codes = np.clip(np.round(2 + 1.0 * np.sin(phase - 2 * np.pi * 3 * 16 / size)), 0, 4).astype(int)
    time = np.arange(0, 1041.2 * PERIOD, PERIOD / 40)
    write(tmp_path / "sndr_tt.txt",
          {"time": time, "clk": clock_wave(time), **dout_waves(time, codes), **loop_waves(time, codes)})
    figures = post.sndr_tt(tmp_path, VDD, PERIOD)
    expected = metrics.sndr_db(metrics.levels(codes[16:1040]), 3, 16)
    assert figures["sndr_db"] == pytest.approx(expected)
    assert figures["sel_mismatch_clocks"] == 0
    assert figures["longest_run_clocks"] == np.diff(np.flatnonzero(np.diff(codes[16:1040]))).max()


def test_sndr_tt_shows_a_stuck_code_and_its_x1(tmp_path):
    codes = np.array(([1, 2, 2, 3] * 300)[:1041])
    codes[600:643] = 0
    time = np.arange(0, 1041.2 * PERIOD, PERIOD / 40)
    loop = loop_waves(time, codes)
    # x1 runs away while the code sticks; the held value at PH1's end of clock 620 is 0.4 V
    loop["x1"] = np.where((time > 619.5 * PERIOD) & (time < 620.6 * PERIOD), 0.4, 0.01)
    write(tmp_path / "sndr_tt.txt", {"time": time, "clk": clock_wave(time), **dout_waves(time, codes), **loop})
    figures = post.sndr_tt(tmp_path, VDD, PERIOD)
    assert figures["longest_run_clocks"] == 43
    assert figures["int1_peak_pct"] == pytest.approx(50.0, rel=1e-3)
    assert figures["sel_mismatch_clocks"] == 0


def test_sndr_tt_counts_a_sel_that_misses_its_code(tmp_path):
    codes = np.array(([1, 2, 2, 3] * 300)[:1041])
    time = np.arange(0, 1041.2 * PERIOD, PERIOD / 40)
    loop = loop_waves(time, codes)
    # one SEL line stays low through the PH2 of decision 500, whose code is 3
    assert codes[499] == 3
    loop["sel2"][(time > 500.0 * PERIOD) & (time < 500.6 * PERIOD)] = 0.0
    write(tmp_path / "sndr_tt.txt", {"time": time, "clk": clock_wave(time), **dout_waves(time, codes), **loop})
    assert post.sndr_tt(tmp_path, VDD, PERIOD)["sel_mismatch_clocks"] == 1


def test_sndr_tt_refuses_a_record_without_sel(tmp_path):
    codes = np.full(1041, 2)
    time = np.arange(0, 1041.2 * PERIOD, PERIOD / 8)
    loop = loop_waves(time, codes)
    del loop["sel3"]
    write(tmp_path / "sndr_tt.txt", {"time": time, "clk": clock_wave(time), **dout_waves(time, codes), **loop})
    with pytest.raises(MeasurementError, match="sel3"):
        post.sndr_tt(tmp_path, VDD, PERIOD)


def test_sine_peak_reads_x1_at_the_end_of_ph1(tmp_path):
    time = np.arange(0, 257.2 * PERIOD, PERIOD / 40)
    ph1 = np.where(((time / PERIOD) - 0.5) % 1 < 0.47, VDD, 0.0) * (time >= PERIOD / 2)
    # x1 holds 0.1 V while PH1 is high and dips to -0.3 V in PH2; only the held value counts
    x1 = np.where(ph1 > 0, 0.1, -0.3)
    x1[(time > 100.5 * PERIOD) & (time < 100.98 * PERIOD)] = 0.2
    codes = np.full(258, 2)
    loop = loop_waves(time, codes)
    loop.update({"u": 0 * time, "ph1": ph1, "x1": x1})
    write(tmp_path / "modulator_sine.txt", {"time": time, "clk": clock_wave(time), **dout_waves(time, codes), **loop})
    figures = sine.measure(tmp_path, VDD, PERIOD)
    assert figures["int1_peak_pct"] == pytest.approx(25.0, rel=1e-3)
    assert figures["int1_glitch_pct"] == pytest.approx(37.5, rel=1e-3)


def test_expand_inlines_includes_and_links_the_logic(tmp_path, monkeypatch):
    project = tmp_path / "project"
    (project / "netlist").mkdir(parents=True)
    (project / "benches").mkdir()
    (project / "netlist" / "logic.spice").write_text('.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dwa.vvp"]\n')
    (project / "netlist" / "root.spice").write_text("r2 c d 2k\n")
    (project / "benches" / "fixture.spice").write_text("* fixture\n.include ../netlist/logic.spice\nr1 a b 1k\n"
                                                      ".include netlist/root.spice\n")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setattr(deck, "ROOT", project)
    lines = deck.expand(project / "benches" / "fixture.spice", run)
    assert lines == ["* fixture", '.model logic d_cosim simulation="ivlng" sim_args=["./dwa.vvp"]', "r1 a b 1k",
                     "r2 c d 2k"]
    assert (run / "dwa.vvp").is_symlink()
    assert (run / "dwa.vvp").resolve() == (project / "build" / "rtl" / "dwa.vvp").resolve()


def test_expand_refuses_a_missing_include(tmp_path):
    (tmp_path / "deck.spice").write_text(".include absent.spice\n")
    with pytest.raises(MeasurementError):
        deck.expand(tmp_path / "deck.spice", tmp_path)


def sine_record(path, scale=1.0, kick=0.0):
    # the ideal loop's u, codes and held states laid out as the modulator_sine bench writes them
    clocks = 260
    u = model.sine(-6, clocks, 4)
    codes, held1, held2 = model.run(u)
    time = np.arange(0, (clocks + 0.5) * PERIOD, PERIOD / 200)
    position = time / PERIOD
    loop = loop_waves(time, codes)
    ph1e = np.where((position % 1 > 0.53) & (position % 1 < 0.97) & (time > 0.6 * PERIOD), VDD, 0.0)

    # each value holds from the clock's PH2 to just past its PH1 fall; u is kicked after PH1E's fall
    index = np.clip(np.floor(position + 0.47).astype(int) - 1, 0, clocks - 1)
    inputs = u[index] + kick * ((position % 1 > 0.985) | (position % 1 < 0.01))
    loop.update({"u": inputs, "x1": scale * held1[index], "x2": held2[index]})
    write(path / "modulator_sine.txt", {"time": time, "clk": clock_wave(time), **dout_waves(time, codes),
                                       "ph1e": ph1e, **loop})


def test_model_match_reads_zero_for_the_loop_itself(tmp_path):
    sine_record(tmp_path, kick=0.16)
    figures = sine.model_match(tmp_path, VDD, PERIOD, model.Parameters())
    assert figures["rms_error_pct"] == pytest.approx(0.0, abs=0.05)


def test_model_match_sees_more_or_less_swing(tmp_path):
    # the model starts from the scaled state at clock 17 and then adds the loop's own steps
    _, held1, _ = model.run(model.sine(-6, 260, 4))
    ideal = held1[16:256]
    for scale in (1.1, 0.9, 2.0):
        sine_record(tmp_path, scale=scale)
        modelled = np.sqrt(np.mean((ideal + (scale - 1) * ideal[0]) ** 2))
        expected = abs(modelled - scale * np.sqrt(np.mean(ideal ** 2))) / (scale * np.sqrt(np.mean(ideal ** 2))) * 100
        assert expected > 5
        assert sine.model_match(tmp_path, VDD, PERIOD, model.Parameters())["rms_error_pct"] == pytest.approx(expected)


def test_model_match_needs_the_ph1e_record(tmp_path):
    time = np.arange(0, 20 * PERIOD, PERIOD / 50)
    write(tmp_path / "modulator_sine.txt", {"time": time, "clk": clock_wave(time), **dout_waves(time, [2] * 20),
                                           **loop_waves(time, [2] * 20)})
    with pytest.raises(MeasurementError, match="ph1e"):
        sine.model_match(tmp_path, VDD, PERIOD, model.Parameters())


def test_phase_before_takes_the_last_edge_within_a_period():
    edges = np.array([0.9, 1.9, 2.9])
    assert list(post.phase_before(edges, np.array([1.0, 2.0, 3.0]), 1.0, "PH1E")) == [0.9, 1.9, 2.9]
    with pytest.raises(MeasurementError):
        post.phase_before(edges, np.array([0.5]), 1.0, "PH1E")
    with pytest.raises(MeasurementError):
        post.phase_before(edges, np.array([5.0]), 1.0, "PH1E")
