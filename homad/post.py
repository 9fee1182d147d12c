"""Figures printed after the whole-circuit benches"""

import os
import sys
from pathlib import Path

import numpy as np

from . import metrics
from .waveform import MeasurementError, crossings, read_table, sample

QUARTER_SCALE = 0.2

# first clock whose SEL is checked; reset is released in clock 2
CHECKED_FROM = 4

# first decision judged against its thresholds, as for the mean code: the bias and the comparators' offset storage
# take several clocks to settle after the supply ramp
SETTLED_FROM = 17


def clock_falls(table, vdd):
    """Falling edges of CLK, one per clock; the first clock rises at half a period."""
    return crossings(table["time"], table["clk"], vdd / 2, rising=False)


def output_codes(table, vdd, clocks):
    """Decision of each clock 1..clocks, read from DOUT at the next clock's falling edge."""
    falls = clock_falls(table, vdd)
    if falls.size < clocks + 1:
        raise MeasurementError(f"{falls.size} clock edges in a record that needs {clocks + 1}")
    instants = falls[1:clocks + 1]
    bits = [sample(table["time"], table[f"dout{bit}"], instants) for bit in range(3)]
    return metrics.codes_from_bits(bits, vdd)


def phase_after(edges, instants, name):
    """First edge of a phase after each instant."""
    index = np.searchsorted(edges, instants, side="right")
    if index.size and index.max() >= edges.size:
        raise MeasurementError(f"no {name} edge after {instants[index >= edges.size][0]:.4g} s")
    return edges[index]


def phase_before(edges, instants, period, name):
    """Last edge of a phase within a period before each instant."""
    index = np.searchsorted(edges, instants, side="right") - 1
    if index.size and (index.min() < 0 or np.any(instants - edges[np.maximum(index, 0)] > period)):
        raise MeasurementError(f"no {name} within a period before an instant")
    return edges[index]


def loop_checks(table, vdd, clocks, first, settled):
    """SEL against DOUT in each PH2, and how far each decision lay from its nominal interval."""
    time = table["time"]
    falls = clock_falls(table, vdd)[:clocks]
    codes = output_codes(table, vdd, clocks)

    # PH2 of decision k follows the k-th CLK fall
    starts = phase_after(crossings(time, table["ph2"], vdd / 2, rising=True), falls, "PH2 rise")
    ends = phase_after(crossings(time, table["ph2"], vdd / 2, rising=False), starts, "PH2 fall")
    minima = np.empty((4, clocks))
    maxima = np.empty((4, clocks))
    for line in range(4):
        values = table[f"sel{line}"]
        for clock, (start, end) in enumerate(zip(starts, ends)):
            inside = values[(time > start) & (time < end)]
            edges = np.interp([start, end], time, values)
            minima[line, clock] = min(edges.min(), inside.min(initial=np.inf))
            maxima[line, clock] = max(edges.max(), inside.max(initial=-np.inf))
    counts = metrics.sel_counts(minima, maxima, vdd)

    # the comparators decide on what the summer held at PH1's end, which comes just after the CLK fall
    guard = 0.1 * np.median(np.diff(falls))
    held = phase_after(crossings(time, table["ph1"], vdd / 2, rising=False), falls - guard, "PH1 fall")
    y = metrics.loop_input(*(sample(time, table[name], held) for name in ("u", "x1", "x2")))
    return {
        "sel_mismatch_clocks": metrics.sel_mismatch_clocks(counts[first - 1:], codes[first - 1:]),
        "decision_error_v": metrics.decision_error_v(y[settled - 1:], codes[settled - 1:]),
    }


LOOP_COLUMNS = ["u", "x1", "x2", "ph1", "ph2", "sel0", "sel1", "sel2", "sel3"]


def held_x1(table, vdd, period, clocks):
    """x1 at the end of PH1 of clocks 1..clocks, the value that the summer and the second integrator take."""
    time = table["time"]
    ends = crossings(time, table["ph1"], vdd / 2, rising=False)
    ends = ends[ends > period / 2]
    if ends.size < clocks:
        raise MeasurementError(f"{ends.size} PH1 phases in a record that needs {clocks}")
    return sample(time, table["x1"], ends[:clocks]), ends[:clocks]


def modulator_dc(folder, vdd, period):
    table = read_table(Path(folder) / "modulator_dc.txt",
                       ["time", "clk", "dout0", "dout1", "dout2", "vdd", "vrefp", "vrefn", "ivdd", "irefp", "irefn"]
                       + LOOP_COLUMNS)
    codes = output_codes(table, vdd, 144)
    error = metrics.code_error_pct(codes, QUARTER_SCALE, 17, 144)
    pairs = [(table["vdd"], table["ivdd"]), (table["vrefp"], table["irefp"]), (table["vrefn"], table["irefn"])]
    power = metrics.mean_power(table["time"], pairs, 16.5 * period, 144.5 * period)
    figures = {"code_error_pct": error, "power_mw": power * 1e3, "mean_code": codes[16:144].mean()}
    figures.update(loop_checks(table, vdd, 144, CHECKED_FROM, SETTLED_FROM))
    return figures


def step_window(folder, vdd):
    """x1 record of int1_step, the stretched PH2's start and end, and the normal PH2 length."""
    table = read_table(Path(folder) / "int1_step.txt", ["time", "clk", "ph2", "ph2e", "x1"])
    time, x1 = table["time"], table["x1"]
    first = crossings(time, table["clk"], vdd / 2, rising=True)
    if first.size == 0:
        raise MeasurementError("the record holds no clock")
    rises = crossings(time, table["ph2"], vdd / 2, rising=True)
    falls = crossings(time, table["ph2"], vdd / 2, rising=False)
    early = crossings(time, table["ph2e"], vdd / 2, rising=False)
    rises = rises[rises > first[0]]
    pairs = [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]
    if len(pairs) < 3:
        raise MeasurementError("the record holds fewer than three PH2 phases")

    # the last PH2 is the stretched one; the one before it gives the normal length
    lengths = np.array([fall - rise for rise, fall in pairs])
    normal = float(np.median(lengths[:-1]))
    if lengths[-1] < 2 * normal:
        raise MeasurementError("the measured PH2 is not stretched")
    start = pairs[-1][0]
    ends = early[early > start]
    if ends.size == 0:
        raise MeasurementError("the stretched PH2 has no end")
    return time, x1, start, ends[0] - 1e-9, normal


def settle_error(folder, vdd):
    """The settled step and the share of it still missing at the normal PH2 length (positive for an overshoot)."""
    time, x1, start, end, normal = step_window(folder, vdd)
    before = np.interp(start, time, x1)
    final = np.interp(end, time, x1)
    if abs(final - before) < 0.05:
        raise MeasurementError(f"the step is {final - before:.3g} V, about 0.4 V expected")
    return final - before, (np.interp(start + normal, time, x1) - final) / (final - before)


def int1_step(folder, vdd, period):
    time, x1, start, end, normal = step_window(folder, vdd)
    step = np.interp(end, time, x1) - np.interp(start, time, x1)
    settle = metrics.settle_time(time, x1, start, end, step, 1e-3)
    _, error = settle_error(folder, vdd)
    return {"settle_ns": settle * 1e9, "step_v": step, "settle_error_pct": error * 100, "ph2_ns": normal * 1e9}


def startup(folder, vdd, period):
    table = read_table(Path(folder) / "startup.txt", ["time", "clk", "vcm", "cm1", "cm2"])
    falls = clock_falls(table, vdd)
    deviations = [sample(table["time"], table[name] - table["vcm"], falls) for name in ("cm1", "cm2")]
    return {"settle_clocks": metrics.settled_clock(falls, deviations, 0.02)}


def sndr_tt(folder, vdd, period):
    table = read_table(Path(folder) / "sndr_tt.txt", ["time", "clk", "dout0", "dout1", "dout2"] + LOOP_COLUMNS)
    codes = output_codes(table, vdd, 1040)
    values = metrics.levels(codes)[16:1040]
    held, _ = held_x1(table, vdd, period, 1040)
    figures = {
        "sndr_db": metrics.sndr_db(values, 3, 1024 // 64),
        "longest_run_clocks": metrics.longest_run(codes[16:1040]),
        "int1_peak_pct": metrics.peak_pct(held, SETTLED_FROM, 1040),
    }
    figures.update(loop_checks(table, vdd, 1040, CHECKED_FROM, SETTLED_FROM))
    return figures


BENCHES = {"modulator_dc": modulator_dc, "int1_step": int1_step, "startup": startup, "sndr_tt": sndr_tt}


def main(arguments):
    bench = arguments[0]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    speed = float(os.environ.get("SIGNOFF_SPEED", "1"))
    period = 100e-9 if speed > 0.5 else 400e-9
    figures = BENCHES[bench](folder, vdd, period)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
