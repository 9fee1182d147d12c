"""Datasheet plot tests"""

import json
import subprocess
import sys

import numpy as np
import pytest

from homad import datasheet, metrics, model
from homad.waveform import MeasurementError

VDD = 1.2
PERIOD = 100e-9
PNG = b"\x89PNG\r\n\x1a\n"

PARAMETERS = {
    "corner": "ss_hot", "speed": 1, "seed": 3, "ratio1": 0.3328, "gain1": [2000.0, 0.0, -0.5], "gain2": [1500.0, 0.1, -0.5],
    "settle1": -2e-4, "thresholds": [-0.61, -0.19, 0.21, 0.58], "units": [1.0015, 0.999, 1.0, 0.9995],
    "noise1": 300e-6, "noise2": 50e-6,
}


def write_parameters(path, **changes):
    data = {**PARAMETERS, **changes}
    path.write_text(json.dumps({key: value for key, value in data.items() if value is not None}))
    return path


def write_table(path, columns):
    names = list(columns)
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(*(columns[name] for name in names))]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def sndr_record(path, codes):
    # CLK rises at half a period, and the decision of clock k shows on DOUT from the rise of clock k + 1
    time = np.arange(0, (len(codes) + 1.2) * PERIOD, PERIOD / 20)
    clock = np.where(((time / PERIOD) - 0.5) % 1 < 0.5, VDD, 0.0) * (time >= PERIOD / 2)
    index = np.clip(np.floor(time / PERIOD - 0.5).astype(int) - 1, -1, len(codes) - 1)
    value = np.where(index >= 0, np.asarray(codes)[np.clip(index, 0, None)], 0)
    douts = {f"dout{bit}": ((value >> bit) & 1) * VDD for bit in range(3)}
    return write_table(path, {"time": time, "clk": clock, **douts})


def sine_record(path, held):
    # PH1 falls 0.45 periods into each clock, and x1 holds one value a clock around it
    time = np.arange(0, (len(held) + 0.9) * PERIOD, PERIOD / 20)
    position = time / PERIOD
    ph1 = np.where((position % 1 > 0.05) & (position % 1 < 0.45), VDD, 0.0)
    x1 = np.asarray(held)[np.clip(np.floor(position).astype(int), 0, len(held) - 1)]
    return write_table(path, {"time": time, "ph1": ph1, "x1": x1})


def loop_codes(cycles, size, level=-6.0):
    # the ideal loop's codes of a coherent sine over clocks 17..16 + size
    clocks = np.arange(size + 17)
    u = metrics.FULL_SCALE * 10 ** (level / 20) * np.sin(2 * np.pi * cycles * (clocks - 16) / size)
    codes, _, _ = model.ideal_loop(u)
    return codes


def is_png(path):
    return path.is_file() and path.read_bytes()[:8] == PNG


# parameters files

def test_parameters_read_into_the_model(tmp_path):
    print("reading a whole parameters file")
    parameters, run = datasheet.read_parameters(write_parameters(tmp_path / "parameters.json"))
    assert parameters.gain2 == pytest.approx((1500.0, 0.1, -0.5))
    assert list(parameters.thresholds) == pytest.approx([-0.61, -0.19, 0.21, 0.58])
    assert parameters.noise1 == pytest.approx(300e-6)
    assert parameters.settle1 == pytest.approx(-2e-4)
    assert datasheet.label(run) == "ss_hot, fast"
    assert run["seed"] == 3

    # a run folder stands for its parameters.json, and a file without a seed takes the model's default
    _, slow = datasheet.read_parameters(write_parameters(tmp_path / "parameters.json", speed=0, seed=None).parent)
    assert datasheet.label(slow) == "ss_hot, slow"
    assert slow["seed"] == 1


def test_model_sndr_repeats_the_model_figure(tmp_path):
    print("running the model over its long record at -6 dBFS")
    parameters, run = datasheet.read_parameters(write_parameters(tmp_path / "parameters.json"))
    assert datasheet.model_sndr(-6.0, parameters, seed=run["seed"]) == pytest.approx(
        model.sndr_at(-6.0, parameters, run["seed"]), abs=1e-9)


@pytest.mark.parametrize("key", ["corner", "ratio1", "gain1", "thresholds", "units", "noise2", "settle1"])
def test_parameters_without_a_key_fail(tmp_path, key):
    print("reading a parameters file without", key)
    path = write_parameters(tmp_path / "parameters.json", **{key: None})
    with pytest.raises(MeasurementError, match=f"no {key}"):
        datasheet.read_parameters(path)


@pytest.mark.parametrize("changes", [{"thresholds": [-0.6, -0.2, 0.2]}, {"gain1": [2000, 0]}, {"noise1": "x"},
                                     {"units": [1, 1, 0, 1]}, {"gain1": [-10, 0, 0]}])
def test_garbled_parameters_fail(tmp_path, changes):
    print("reading a parameters file with", changes)
    with pytest.raises(MeasurementError):
        datasheet.read_parameters(write_parameters(tmp_path / "parameters.json", **changes))
    (tmp_path / "broken.json").write_text('{"corner": "tt", ')
    with pytest.raises(MeasurementError, match="not JSON"):
        datasheet.read_parameters(tmp_path / "broken.json")


# transistor spectrum

@pytest.mark.parametrize("cycles", [3, 6])
def test_sndr_record_shows_its_sine_in_the_expected_bin(tmp_path, cycles):
    print("reading a made-up sndr_tt record with", cycles, "cycles in 512 clocks")
    record = sndr_record(tmp_path / "sndr_tt.txt", loop_codes(cycles, 512))
    values = datasheet.record_levels(record, VDD, clocks=528)
    assert values.size == 512
    spectrum = datasheet.spectrum_dbfs(values)
    assert datasheet.peak_bin(spectrum, 8) == cycles

    # a -6 dBFS sine reads -6 dBFS in its bin
    assert spectrum[cycles] == pytest.approx(-6.0, abs=0.3)


def test_spectrum_reads_a_full_scale_sine_at_zero_dbfs():
    values = metrics.FULL_SCALE * np.sin(2 * np.pi * 10 * np.arange(256) / 256)
    spectrum = datasheet.spectrum_dbfs(values)
    assert spectrum[10] == pytest.approx(0.0, abs=1e-6)
    assert spectrum[20] < -150


# plots

def test_plot_spectrum_writes_a_png(tmp_path):
    print("drawing the spectra from a 512-clock record and a 4096-clock model run")
    parameters, run = datasheet.read_parameters(write_parameters(tmp_path / "parameters.json"))
    record = sndr_record(tmp_path / "sndr_tt.txt", loop_codes(3, 512))
    output = tmp_path / "plots" / "spectrum.png"
    figures = datasheet.plot_spectrum(parameters, run, record, output, VDD, clocks=528, model_clocks=4096)
    assert is_png(output)
    assert 30 < figures["transistor_sndr_db"] < 80
    assert 40 < figures["model_sndr_db"] < 80


def test_plot_sndr_levels_writes_a_png(tmp_path):
    print("drawing SNDR against level for two made-up corners")
    typical = datasheet.read_parameters(write_parameters(tmp_path / "typical.json", corner="tt"))
    worst = datasheet.read_parameters(write_parameters(tmp_path / "worst.json"))
    output = tmp_path / "sndr_vs_level.png"
    curves = datasheet.plot_sndr_levels([typical, worst], output, levels=(-60, -20, -6), clocks=4096)
    assert is_png(output)
    assert set(curves) == {"tt, fast", "ss_hot, fast"}

    # SNDR grows with the input in the small-signal range
    assert curves["tt, fast"][0] < curves["tt, fast"][1] < curves["tt, fast"][2]


def test_plot_x1_histogram_writes_a_png(tmp_path):
    print("drawing the held x1 of a 64-clock record beside a 2048-clock model run")
    parameters, run = datasheet.read_parameters(write_parameters(tmp_path / "parameters.json"))

    # clock 10 lies before the judged clocks, so its large value must not count
    held = np.full(70, 0.01)
    held[10] = 0.4
    held[30] = -0.08
    (tmp_path / "tt_speed_1").mkdir()
    record = sine_record(tmp_path / "tt_speed_1" / "modulator_sine.txt", held)
    output = tmp_path / "x1_histogram.png"
    figures = datasheet.plot_x1_histogram(parameters, run, record, output, PERIOD, VDD, clocks=64, model_clocks=2048)
    assert is_png(output)
    assert figures["transistor_peak_pct"] == pytest.approx(10.0, rel=1e-6)
    assert 5 < figures["model_peak_pct"] < 30
    assert datasheet.run_name(record) == "tt, fast"


# missing inputs

def test_missing_records_fail(tmp_path):
    parameters, run = datasheet.read_parameters(write_parameters(tmp_path / "parameters.json"))
    with pytest.raises(MeasurementError, match="no such file"):
        datasheet.plot_spectrum(parameters, run, tmp_path / "sndr_tt.txt", tmp_path / "a.png", VDD, model_clocks=1024)
    with pytest.raises(MeasurementError, match="no such file"):
        datasheet.plot_x1_histogram(parameters, run, tmp_path / "modulator_sine.txt", tmp_path / "b.png", PERIOD,
                                    model_clocks=1024)
    with pytest.raises(MeasurementError, match="0 sndr_tt.txt records"):
        datasheet.find_record(tmp_path, "sndr_tt.txt")
    assert not (tmp_path / "a.png").exists() and not (tmp_path / "b.png").exists()


def test_short_record_fails(tmp_path):
    parameters, run = datasheet.read_parameters(write_parameters(tmp_path / "parameters.json"))
    record = sndr_record(tmp_path / "sndr_tt.txt", loop_codes(3, 256))
    with pytest.raises(MeasurementError, match="clock edges"):
        datasheet.plot_spectrum(parameters, run, record, tmp_path / "a.png", VDD, clocks=1040, model_clocks=1024)


def test_missing_or_foreign_picture_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        datasheet.check_picture(tmp_path / "integrator1_layout.png")
    (tmp_path / "integrator1_layout.png").write_text("not a picture")
    with pytest.raises(MeasurementError, match="not a PNG"):
        datasheet.check_picture(tmp_path / "integrator1_layout.png")


def test_command_stops_on_a_missing_input(tmp_path):
    print("running the command with a missing worst-corner file")
    typical = write_parameters(tmp_path / "typical.json")
    done = subprocess.run([sys.executable, "-m", "homad.datasheet", str(tmp_path / "out"), "--typical", str(typical),
                           "--worst", str(tmp_path / "absent.json")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "absent.json: no such file" in done.stderr
    assert not (tmp_path / "out").exists()
