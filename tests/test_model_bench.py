"""Model bench tests"""

import numpy as np
import pytest

from homad import deck, model, model_bench
from homad.waveform import MeasurementError


def curve_text(a0, a1, a2, points=np.linspace(-0.4, 0.4, 9)):
    # small-signal gain of vin = vo / (A0 (1 + a1 vo + a2 vo^2)), by a fine difference
    def vin(vo):
        return vo / (a0 * (1 + a1 * vo + a2 * vo ** 2))
    lines = ["dc_gain_db = 70"]
    for vo in points:
        step = 1e-6
        gain = 2 * step / (vin(vo + step) - vin(vo - step))
        lines.append(f"curve {vo:.6g} {gain:.8g} {vo:.6g} {gain * 0.5:.8g}")
    return "\n".join(lines)


@pytest.mark.parametrize("a1, a2", [(0.0, -0.5), (0.3, -0.5), (-0.3, 0.4)])
def test_gain_fit_returns_a_known_curve(a1, a2):
    out1, gain1, out2, gain2 = model_bench.gain_curve(curve_text(3000.0, a1, a2))
    a0, b1, b2 = model_bench.fit_gain(out1, gain1)
    assert a0 == pytest.approx(3000.0, rel=2e-3)
    assert b1 == pytest.approx(a1, abs=0.02)
    assert b2 == pytest.approx(a2, abs=0.05)
    assert model_bench.fit_gain(out2, gain2)[0] == pytest.approx(1500.0, rel=2e-3)


def test_gain_fit_needs_the_whole_swing_and_a_curve():
    out1, gain1, _, _ = model_bench.gain_curve(curve_text(3000.0, 0, -0.5, np.linspace(-0.2, 0.2, 9)))
    with pytest.raises(MeasurementError):
        model_bench.fit_gain(out1, gain1)
    with pytest.raises(MeasurementError):
        model_bench.gain_curve("dc_gain_db = 70\n")
    with pytest.raises(MeasurementError):
        model_bench.gain_curve("curve 0.1 2000 0.1\n" * 9)
    with pytest.raises(MeasurementError):
        model_bench.gain_curve("curve 0.1 nan? 0.1 3\n" * 9)


def test_unit_spread_under_the_least_is_raised_to_it():
    weights, spread, scale = model_bench.element_weights([62.5] * 8, 3)
    assert spread == pytest.approx(1e-3)
    assert weights.std(ddof=1) == pytest.approx(1e-3, rel=1e-9)
    assert weights.mean() == pytest.approx(1.0)
    assert scale > 0

    # the same seed gives the same draw, another seed another
    again, _, _ = model_bench.element_weights([62.5] * 8, 3)
    other, _, _ = model_bench.element_weights([62.5] * 8, 4)
    assert np.array_equal(weights, again)
    assert not np.allclose(weights, other)


def test_unit_spread_over_the_least_is_kept():
    units = [62.0, 62.5, 63.0, 62.5, 62.0, 62.5, 63.0, 62.5]
    weights, spread, scale = model_bench.element_weights(units, 3)
    assert scale == 0
    assert weights == pytest.approx(np.array([62.0, 62.5, 63.0, 62.5]) / 62.5)
    assert spread == pytest.approx(np.std([62.0, 62.5, 63.0, 62.5], ddof=1) / 62.5)


def test_units_pair_their_two_sides():
    # P side high where N side is low gives equal elements, so the spread is topped up from nothing
    units = [63.0, 62.0, 62.5, 62.5, 62.0, 63.0, 62.5, 62.5]
    _, spread, scale = model_bench.element_weights(units, 1)
    assert scale > 0 and spread == pytest.approx(1e-3)
    with pytest.raises(MeasurementError):
        model_bench.element_weights(units[:7], 1)


def test_noise_is_referred_to_the_first_integrator_input_and_to_x2():
    # both phases add on each Cs; the second integrator's sample reaches x2 times b2 = 2
    first, second = model_bench.noise_levels(180e-6, 100e-6, 150e-6, 200e-6)
    assert first == pytest.approx(np.hypot(180e-6, 100e-6))
    assert second == pytest.approx(2 * np.hypot(150e-6, 200e-6))
    swapped = model_bench.noise_levels(150e-6, 200e-6, 180e-6, 100e-6)
    assert swapped[0] == pytest.approx(250e-6) and swapped[1] == pytest.approx(2 * np.hypot(180e-6, 100e-6))
    with pytest.raises(MeasurementError):
        model_bench.noise_levels(-1e-6, 0, 0, 0)


def test_figures_are_read_by_name_and_count():
    found = deck.figures("thr0 = -0.61\nthr1=-2.0e-1\nnoise line\nthr0 = 5\n")
    assert found == {"thr0": [-0.61, 5.0], "thr1": [-0.2]}
    assert deck.figure(found, "thr1", "thresholds") == -0.2
    with pytest.raises(MeasurementError):
        deck.figure(found, "thr0", "thresholds")
    with pytest.raises(MeasurementError):
        deck.figure(found, "thr2", "thresholds")


def test_a_failing_parameter_bench_fails_the_model_bench(tmp_path, monkeypatch):
    def failing(name, folder, header, netlist, changes=None):
        raise MeasurementError(f"ngspice failed in {name}")

    monkeypatch.setattr(deck, "bench", failing)
    with pytest.raises(MeasurementError, match="integrators"):
        model_bench.parameters_of_run(tmp_path, "header", "netlist", 1.2, 1)


def test_a_silent_parameter_bench_fails_the_model_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "bench", lambda name, folder, header, netlist, changes=None: (tmp_path, "nothing\n"))
    with pytest.raises(MeasurementError):
        model_bench.measure_integrators(tmp_path, "header", "netlist")
    with pytest.raises(MeasurementError):
        model_bench.measure_thresholds(tmp_path, "header", "netlist")
    with pytest.raises(MeasurementError):
        model_bench.measure_units(tmp_path, "header", "netlist")
    with pytest.raises(MeasurementError):
        model_bench.measure_step(tmp_path, "header", "netlist", 1.2, 3000.0)


def test_integrators_deck_needs_every_noise_figure(tmp_path, monkeypatch):
    text = curve_text(3000.0, 0, -0.5) + "\nint1_sample_uv = 180\nint1_integrate_uv = 190\nint2_sample_uv = 185\n"
    monkeypatch.setattr(deck, "bench", lambda name, folder, header, netlist, changes=None: (tmp_path, text))
    with pytest.raises(MeasurementError, match="int2_integrate_uv"):
        model_bench.measure_integrators(tmp_path, "header", "netlist")
    text += "int2_integrate_uv = 177\n"
    gain1, gain2, noise = model_bench.measure_integrators(tmp_path, "header", "netlist")
    assert gain1[0] == pytest.approx(3000.0, rel=2e-3) and gain2[0] == pytest.approx(1500.0, rel=2e-3)
    assert noise == pytest.approx((np.hypot(180e-6, 190e-6), 2 * np.hypot(185e-6, 177e-6)))


def test_step_gives_b1_with_the_static_gain_error_taken_out():
    assert model_bench.step_ratio(0.4, np.inf) == pytest.approx(1 / 3)
    assert model_bench.step_ratio(0.6, np.inf) == pytest.approx(0.5)
    ratio = model_bench.step_ratio(0.4, 100.0)
    assert ratio == pytest.approx(1 / 3 * (1 + (1 + 1 / 3 + model.P1) / 100))


def test_bench_changes_must_each_match(tmp_path):
    with pytest.raises(MeasurementError, match="no line matches"):
        deck.bench("thresholds", tmp_path, "header", "netlist", [(r"^\.param nowhere=1$", "")])


def test_thresholds_run_with_wider_windows(tmp_path, monkeypatch):
    seen = {}

    def record(name, body, folder, header, netlist):
        seen["body"] = body
        return tmp_path, "\n".join(f"thr{index} = {value}" for index, value in enumerate((-0.6, -0.2, 0.2, 0.6)))

    monkeypatch.setattr(deck, "run", record)
    assert list(model_bench.measure_thresholds(tmp_path, "h", "n")) == [-0.6, -0.2, 0.2, 0.6]
    assert ".param nwin=20" in seen["body"] and ".param nwin=40" not in seen["body"]
    assert ".param span=0.3" in seen["body"] and ".param span=0.12" not in seen["body"]


def test_a_command_bench_that_cannot_measure_exits_non_zero(capsys):
    def broken():
        raise MeasurementError("no figure")

    with pytest.raises(SystemExit) as stop:
        deck.command(broken, "model")
    assert stop.value.code == 1
    assert "model: no figure" in capsys.readouterr().err
    deck.report({"sndr_db": 68.1234567})
    assert capsys.readouterr().out == "sndr_db = 68.1235\n"


def test_deck_runs_read_the_echoed_lines_and_fail_on_an_error(tmp_path):
    # ngspice writes its notes to another stream, so an echoed line stays whole in the deck's own log
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    body = ["r1 a 0 1k", "v1 a 0 1", ".control", "op", 'echo "curve 0.1 2000 0.1 2000"', ".endc", ".end"]
    folder, text = deck.run("quiet", body, tmp_path, header, header)
    assert "curve 0.1 2000 0.1 2000" in text.splitlines()
    assert (folder / "quiet.err").is_file()

    # a cell that no netlist defines makes ngspice report an error
    with pytest.raises(MeasurementError, match="ngspice failed"):
        deck.run("broken", ["x1 a 0 nosuchcell"] + body, tmp_path, header, header)


def test_a_run_without_mismatch_takes_seed_one():
    assert model_bench.run_seed({"SIGNOFF_SEED": ""}) == 1
    assert model_bench.run_seed({}) == 1
    assert model_bench.run_seed({"SIGNOFF_SEED": "3"}) == 3
    with pytest.raises(ValueError):
        model_bench.run_seed({"SIGNOFF_SEED": "x"})
