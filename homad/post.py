"""Figures printed after the whole-circuit benches"""

import os
import sys
from pathlib import Path

import numpy as np

from . import metrics
from .waveform import MeasurementError, crossings, read_table, sample

QUARTER_SCALE = 0.2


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


def modulator_dc(folder, vdd, period):
    table = read_table(Path(folder) / "modulator_dc.txt",
                       ["time", "clk", "dout0", "dout1", "dout2", "vdd", "vrefp", "vrefn", "ivdd", "irefp", "irefn"])
    codes = output_codes(table, vdd, 144)
    error = metrics.code_error_pct(codes, QUARTER_SCALE, 17, 144)
    pairs = [(table["vdd"], table["ivdd"]), (table["vrefp"], table["irefp"]), (table["vrefn"], table["irefn"])]
    power = metrics.mean_power(table["time"], pairs, 16.5 * period, 144.5 * period)
    return {"code_error_pct": error, "power_mw": power * 1e3, "mean_code": codes[16:144].mean()}


def int1_step(folder, vdd, period):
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
    end = early[early > start][0] - 1e-9
    before = np.interp(start, time, x1)
    final = np.interp(end, time, x1)
    step = final - before
    settle = metrics.settle_time(time, x1, start, end, step, 1e-3)
    error = (np.interp(start + normal, time, x1) - final) / step
    return {"settle_ns": settle * 1e9, "step_v": step, "settle_error_pct": error * 100, "ph2_ns": normal * 1e9}


def startup(folder, vdd, period):
    table = read_table(Path(folder) / "startup.txt", ["time", "clk", "vcm", "cm1", "cm2"])
    falls = clock_falls(table, vdd)
    deviations = [sample(table["time"], table[name] - table["vcm"], falls) for name in ("cm1", "cm2")]
    return {"settle_clocks": metrics.settled_clock(falls, deviations, 0.02)}


def sndr_tt(folder, vdd, period):
    table = read_table(Path(folder) / "sndr_tt.txt", ["time", "clk", "dout0", "dout1", "dout2"])
    codes = output_codes(table, vdd, 1040)
    values = metrics.levels(codes)[16:1040]
    return {"sndr_db": metrics.sndr_db(values, 3, 1024 // 64)}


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
