"""Figures of the modulator from its records"""

import numpy as np

from .waveform import MeasurementError

FULL_SCALE = 0.8
STEP = 0.4
THRESHOLDS = np.array([-0.6, -0.2, 0.2, 0.6])

# summer weights of u, x1 and x2 on the loop scale
WEIGHTS = (1.0, 6.0, 1.5)


def codes_from_bits(bits, vdd):
    """Output codes 0..4 from the DOUT[0..2] levels sampled once per clock."""
    bits = [np.asarray(bit, dtype=float) for bit in bits]
    if len(bits) != 3 or len({bit.size for bit in bits}) != 1:
        raise MeasurementError("three DOUT records of equal length are needed")
    for bit in bits:
        if np.any((bit > 0.2 * vdd) & (bit < 0.8 * vdd)):
            raise MeasurementError("a DOUT level lies between the logic levels")
    codes = sum((bit > vdd / 2).astype(int) << weight for weight, bit in enumerate(bits))
    if np.any(codes > 4):
        raise MeasurementError(f"code {codes.max()} is outside 0..4")
    return codes


def levels(codes):
    """Loop-scale DAC level of each code, v = 0.4 (DOUT - 2)."""
    return STEP * (np.asarray(codes, dtype=float) - 2)


def loop_input(u, x1, x2):
    """Quantizer input on the loop scale from the held input and integrator outputs."""
    return WEIGHTS[0] * np.asarray(u, dtype=float) + WEIGHTS[1] * np.asarray(x1, dtype=float) \
        + WEIGHTS[2] * np.asarray(x2, dtype=float)


def decision_error_v(y, codes):
    """Largest distance by which a quantizer input lay outside the interval of the code decided for it."""
    y = np.asarray(y, dtype=float)
    codes = np.asarray(codes)
    if y.shape != codes.shape or y.size == 0:
        raise MeasurementError("one quantizer input is needed for each code")
    if np.any((codes < 0) | (codes > 4)) or np.any(codes != np.round(codes)):
        raise MeasurementError("a code is outside 0..4")
    edges = np.concatenate(([-np.inf], THRESHOLDS, [np.inf]))
    codes = codes.astype(int)
    beyond = np.maximum(edges[codes] - y, y - edges[codes + 1])
    return float(max(beyond.max(), 0.0))


def sel_counts(minima, maxima, vdd):
    """SEL lines high through each PH2, or -1 where a line moved or sat between the logic levels."""
    minima = np.asarray(minima, dtype=float)
    maxima = np.asarray(maxima, dtype=float)
    if minima.shape != maxima.shape or minima.ndim != 2 or minima.shape[0] != 4:
        raise MeasurementError("the lowest and highest level of four SEL lines are needed for each PH2")
    high = minima > 0.8 * vdd
    low = maxima < 0.2 * vdd
    steady = (high | low).all(axis=0)
    return np.where(steady, high.sum(axis=0), -1)


def sel_mismatch_clocks(counts, codes):
    """Clocks whose SEL count in PH2 differs from the output code."""
    counts = np.asarray(counts)
    codes = np.asarray(codes)
    if counts.shape != codes.shape or counts.size == 0:
        raise MeasurementError("one SEL count is needed for each code")
    return int(np.count_nonzero(counts != codes))


def longest_run(codes):
    """Most clocks in a row that gave one and the same code."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise MeasurementError("a record of codes is needed")
    changes = np.flatnonzero(np.diff(codes) != 0)
    bounds = np.concatenate(([-1], changes, [codes.size - 1]))
    return int(np.diff(bounds).max())


def window(record, first, last):
    """Clocks first..last of a record whose first entry is clock 1."""
    record = np.asarray(record, dtype=float)
    if first < 1 or last < first or record.size < last:
        raise MeasurementError(f"clocks {first}..{last} asked of a record of {record.size} clocks")
    return record[first - 1:last]


def code_error_pct(codes, expected, first, last):
    """abs(mean(v) - expected) over clocks first..last, in percent of full scale."""
    return abs(window(levels(codes), first, last).mean() - expected) / FULL_SCALE * 100


def peak_pct(values, first, last):
    """Largest magnitude over clocks first..last, in percent of full scale."""
    return np.abs(window(values, first, last)).max() / FULL_SCALE * 100


def sndr_db(values, signal_bin, band_bin):
    """SNDR of a coherent record with a Hann window, noise and distortion counted up to band_bin."""
    values = np.asarray(values, dtype=float)
    size = values.size
    if size < 8 * band_bin or not 3 <= signal_bin <= band_bin - 2:
        raise MeasurementError(f"signal bin {signal_bin} and band bin {band_bin} do not fit a record of {size}")
    spectrum = np.abs(np.fft.rfft(values * np.hanning(size + 1)[:-1])) ** 2
    signal = spectrum[signal_bin - 1:signal_bin + 2].sum()
    band = spectrum[2:band_bin + 1].sum()
    noise = band - signal
    if noise <= 0:
        raise MeasurementError("no noise in the band")
    return 10 * np.log10(signal / noise)


def settle_time(time, value, start, end, step, tolerance):
    """Time from start until value stays within tolerance * step of its value at end."""
    inside = (time >= start) & (time <= end)
    if not np.any(inside) or end <= start:
        raise MeasurementError("the settling window holds no samples")
    final = np.interp(end, time, value)
    error = np.abs(value[inside] - final)
    band = tolerance * abs(step)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    index = outside[-1]
    moments = time[inside]
    if index + 1 >= moments.size:
        raise MeasurementError("the value never settles inside the window")
    # interpolate the last exit from the band
    before, after = error[index], error[index + 1]
    fraction = (before - band) / (before - after)
    return moments[index] + fraction * (moments[index + 1] - moments[index]) - start


def settled_clock(instants, deviations, tolerance):
    """First clock (1-based) from which every deviation stays within tolerance to the end of the record."""
    deviations = np.abs(np.asarray(deviations, dtype=float))
    if deviations.ndim != 2 or deviations.shape[1] != len(instants) or len(instants) == 0:
        raise MeasurementError("one deviation a clock is needed for each common mode")
    bad = np.nonzero((deviations > tolerance).any(axis=0))[0]
    if bad.size == 0:
        return 1
    if bad[-1] + 1 >= len(instants):
        raise MeasurementError("the common modes are not settled at the end of the record")
    return int(bad[-1]) + 2


def mean_power(time, pairs, start, end):
    """Mean of the sum of v * i over start..end; pairs of (volts, amps drawn from the source)."""
    if end <= start or start < time[0] or end > time[-1]:
        raise MeasurementError("the power window lies outside the record")
    power = sum(volts * amps for volts, amps in pairs)

    # integrate on the simulator's own time points, so narrow current pulses count
    inside = (time > start) & (time < end)
    moments = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([np.interp(start, time, power)], power[inside], [np.interp(end, time, power)]))
    return np.trapezoid(values, moments) / (end - start)
