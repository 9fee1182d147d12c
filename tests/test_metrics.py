"""Measurement tests"""

import numpy as np
import pytest

from homad import metrics
from homad.waveform import MeasurementError, crossings, read_table, sample


def write_table(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")
    return path


# waveform files

def test_read_table_gives_named_columns(tmp_path):
    path = write_table(tmp_path / "w.txt", ["time", "x1", "dout0"], [[0, 1e-9, 2e-9], [0.1, -0.2, 0.3], [0, 1.2, 0]])
    table = read_table(path, ["time", "dout0", "x1"])
    assert table["x1"] == pytest.approx([0.1, -0.2, 0.3])
    assert table["dout0"] == pytest.approx([0, 1.2, 0])


def test_read_table_refuses_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_table(tmp_path / "absent.txt", ["time"])


def test_read_table_refuses_missing_column(tmp_path):
    path = write_table(tmp_path / "w.txt", ["time", "x1"], [[0, 1, 2], [0, 0, 0]])
    with pytest.raises(MeasurementError, match="no column x2"):
        read_table(path, ["time", "x2"])


def test_read_table_refuses_garbled_rows(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time x1\n0 0.1\n1e-9 0.2 0.3\n2e-9 0.1\n")
    with pytest.raises(MeasurementError, match="number of fields"):
        read_table(path, ["time", "x1"])
    path.write_text("time x1\n0 0.1\n1e-9 abc\n2e-9 0.1\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        read_table(path, ["time", "x1"])
    path.write_text("time x1\n0 0.1\n")
    with pytest.raises(MeasurementError, match="fewer than two rows"):
        read_table(path, ["time", "x1"])


def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 4, 401)
    square = np.where((time % 2) < 1, 1.2, 0.0)
    assert crossings(time, square, 0.6, rising=False) == pytest.approx([0.995, 2.995], abs=1e-9)
    assert crossings(time, square, 0.6, rising=True) == pytest.approx([1.995, 3.995], abs=1e-9)


def test_sample_held_value_depends_on_edge():
    time = np.linspace(0, 2, 2001)
    ramp = time.copy()
    assert sample(time, ramp, [0.5, 1.5]) == pytest.approx([0.5, 1.5])
    with pytest.raises(MeasurementError, match="outside"):
        sample(time, ramp, [2.5])


# codes

def test_codes_from_bits_weights_each_bit():
    vdd = 1.2
    bits = [[0, 1.2, 0, 1.2, 0], [0, 0, 1.2, 1.2, 0], [0, 0, 0, 0, 1.2]]
    assert list(metrics.codes_from_bits(bits, vdd)) == [0, 1, 2, 3, 4]


def test_codes_from_bits_refuses_bad_levels_and_codes():
    with pytest.raises(MeasurementError, match="between the logic levels"):
        metrics.codes_from_bits([[0.6], [0], [0]], 1.2)
    with pytest.raises(MeasurementError, match="outside 0..4"):
        metrics.codes_from_bits([[1.2], [0], [1.2]], 1.2)
    with pytest.raises(MeasurementError, match="three DOUT"):
        metrics.codes_from_bits([[1.2], [0]], 1.2)


def test_code_error_of_an_ideal_quarter_scale_pattern_is_zero():
    # quarter scale settles into codes 2, 3, 2, 3: mean level 0.2 V
    codes = np.tile([2, 3, 3, 2], 40)
    assert metrics.code_error_pct(codes, 0.2, 17, 144) == pytest.approx(0.0, abs=1e-12)


def test_code_error_counts_in_percent_of_full_scale():
    codes = np.full(144, 3)
    # mean level 0.4 V against 0.2 V expected is 0.2 / 0.8 = 25 %
    assert metrics.code_error_pct(codes, 0.2, 17, 144) == pytest.approx(25.0)
    codes = np.full(144, 2)
    assert metrics.code_error_pct(codes, 0.2, 17, 144) == pytest.approx(25.0)
    codes = np.concatenate([np.full(16, 4), np.tile([2, 3], 64)])
    assert metrics.code_error_pct(codes, 0.2, 17, 144) == pytest.approx(0.0, abs=1e-12)


def test_window_refuses_short_record():
    with pytest.raises(MeasurementError, match="clocks 17..144"):
        metrics.code_error_pct(np.full(100, 2), 0.2, 17, 144)


def test_peak_takes_the_largest_magnitude_in_the_window():
    values = np.zeros(256)
    values[20] = 0.16
    values[30] = -0.2
    values[3] = 0.5
    assert metrics.peak_pct(values, 17, 256) == pytest.approx(25.0)
    values[30] = 0.1
    assert metrics.peak_pct(values, 17, 256) == pytest.approx(20.0)


def test_longest_run_counts_the_longest_stretch_of_one_code():
    codes = np.array([1, 2, 1, 2] * 10 + [0] * 43 + [1, 2] * 10 + [3] * 10 + [2, 3] * 5)
    assert metrics.longest_run(codes) == 43
    assert metrics.longest_run(codes[::-1]) == 43
    assert metrics.longest_run(codes[83:]) == 10
    assert metrics.longest_run(np.full(7, 4)) == 7
    assert metrics.longest_run(np.array([2, 3])) == 1


def test_longest_run_refuses_an_empty_record():
    with pytest.raises(MeasurementError):
        metrics.longest_run(np.array([], dtype=int))


# spectrum

def tone(size, cycles, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(size) / size + phase)


def test_sndr_of_a_known_spur():
    size = 1024
    values = tone(size, 3, 0.4) + tone(size, 11, 0.0004, 1.1) + 0.05
    assert metrics.sndr_db(values, 3, 16) == pytest.approx(60.0, abs=0.01)


def test_sndr_ignores_what_lies_outside_the_band():
    size = 1024
    values = tone(size, 3, 0.4) + tone(size, 11, 0.0008, 1.1) + tone(size, 40, 0.2)
    assert metrics.sndr_db(values, 3, 16) == pytest.approx(53.98, abs=0.01)


def test_sndr_of_white_noise_in_the_band():
    size = 4096
    rng = np.random.default_rng(7)
    noise = rng.normal(0, 1e-3, size)
    values = tone(size, 13, 0.4) + noise
    band = size // 64
    expected = 10 * np.log10((0.4 ** 2 / 2) / (1e-3 ** 2 * (band - 4) / (size / 2)))
    assert metrics.sndr_db(values, 13, band) == pytest.approx(expected, abs=1.0)


def test_sndr_refuses_a_signal_outside_the_band():
    with pytest.raises(MeasurementError, match="do not fit"):
        metrics.sndr_db(np.zeros(1024), 20, 16)


# settling

def test_settle_time_of_an_exponential_step():
    time = np.linspace(0, 200e-9, 20001)
    tau = 5e-9
    for step in (0.4, -0.4):
        value = 0.1 + step * (1 - np.exp(-np.clip(time - 10e-9, 0, None) / tau))
        settled = metrics.settle_time(time, value, 10e-9, 190e-9, step, 1e-3)
        assert settled == pytest.approx(tau * np.log(1e3), rel=0.01)


def test_settle_time_takes_the_last_exit_from_the_band():
    time = np.linspace(0, 100e-9, 10001)
    value = np.where(time < 30e-9, 0.0, 0.4)
    value = np.where((time > 60e-9) & (time < 61e-9), 0.401, value)
    assert metrics.settle_time(time, value, 10e-9, 95e-9, 0.4, 1e-3) == pytest.approx(51e-9, abs=0.02e-9)


def test_settle_time_refuses_an_empty_window():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        metrics.settle_time(time, time, 0.5, 0.4, 1, 1e-3)


# start-up

def test_settled_clock_is_the_first_clock_that_stays_inside():
    deviations = np.array([[0.3, 0.1, 0.01, 0.03, 0.01, 0.0], [0.2, 0.01, 0.0, 0.0, 0.0, 0.0]])
    assert metrics.settled_clock(range(6), deviations, 0.02) == 5
    assert metrics.settled_clock(range(6), deviations[::-1], 0.02) == 5
    assert metrics.settled_clock(range(6), np.zeros((2, 6)), 0.02) == 1


def test_settled_clock_refuses_a_record_that_never_settles():
    with pytest.raises(MeasurementError, match="not settled"):
        metrics.settled_clock(range(3), [[0.1, 0.1, 0.1]], 0.02)


# power

def test_mean_power_of_supply_and_ladder():
    time = np.linspace(0, 1e-6, 1001)
    vdd = np.full_like(time, 1.2)
    current = 1e-3 * (1 + np.sin(2 * np.pi * 5e6 * time))
    ladder = np.full_like(time, 25e-6)
    power = metrics.mean_power(time, [(vdd, current), (np.full_like(time, 0.8), ladder)], 0, 1e-6)
    assert power == pytest.approx(1.2e-3 + 20e-6, rel=1e-4)


def test_mean_power_counts_a_narrow_pulse():
    time = np.array([0, 1e-9, 1.001e-9, 1.002e-9, 100e-9])
    current = np.array([0, 0, 1.0, 0, 0])
    power = metrics.mean_power(time, [(np.ones_like(time), current)], 0, 100e-9)
    assert power == pytest.approx(1e-12 / 100e-9, rel=1e-6)


def test_mean_power_refuses_a_window_outside_the_record():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError, match="outside"):
        metrics.mean_power(time, [(time, time)], 0.5, 2)


def test_loop_input_weights_the_summer_inputs():
    assert metrics.loop_input(0.1, 0.05, 0.02) == pytest.approx(0.1 + 6 * 0.05 + 1.5 * 0.02)


def test_decision_error_is_the_distance_beyond_the_decided_interval():
    codes = np.array([0, 1, 2, 3, 4])
    assert metrics.decision_error_v(np.array([-0.9, -0.4, 0.1, 0.3, 0.7]), codes) == 0.0
    for first, second in ((0.08, 0.03), (0.03, 0.08)):
        y = np.array([-0.6 + first, -0.4, 0.2 + second, 0.3, 0.7])
        assert metrics.decision_error_v(y, codes) == pytest.approx(0.08)


def test_decision_error_refuses_bad_codes():
    with pytest.raises(MeasurementError):
        metrics.decision_error_v(np.zeros(3), np.array([0, 5, 1]))
    with pytest.raises(MeasurementError):
        metrics.decision_error_v(np.zeros(3), np.array([0, 1]))


def test_sel_counts_mark_a_moving_line():
    minima = np.array([[1.2, 1.2, 0.0], [0.0, 1.2, 0.0], [0.0, 0.6, 0.0], [0.0, 0.0, 0.0]])
    maxima = np.array([[1.2, 1.2, 1.2], [0.0, 1.2, 0.0], [0.0, 0.6, 0.0], [0.0, 0.0, 0.0]])
    assert list(metrics.sel_counts(minima, maxima, 1.2)) == [1, -1, -1]
    assert metrics.sel_mismatch_clocks([1, -1, 0], [1, 2, 0]) == 1
    with pytest.raises(MeasurementError):
        metrics.sel_counts(minima[:3], maxima[:3], 1.2)
