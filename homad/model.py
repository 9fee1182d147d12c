"""Loop of the modulator in difference equations"""

from dataclasses import dataclass, field

import numba
import numpy as np

from . import metrics

B1 = 1 / 3
B2 = 2.0

# summing-node parasitics over the integrating capacitor: OTA input gates and wiring
P1 = 0.1
P2 = 0.5

# records of the long figures: 2^16 clocks, band to fs/64, signal in bin 193 (about a fifth of the band, so
# harmonics 2 to 5 fall in the band)
RECORD = 2 ** 16
SIGNAL_BIN = 193
BAND_BIN = RECORD // 64

# input levels of the three figures, dBFS
SNDR_LEVEL = -6.0
PEAK_LEVEL = -2.0
DR_LEVEL = -60.0


@dataclass
class Parameters:
    """What the block benches give the loop; the defaults are the ideal loop."""

    ratio1: float = B1
    gain1: tuple = (np.inf, 0.0, 0.0)
    gain2: tuple = (np.inf, 0.0, 0.0)
    settle1: float = 0.0
    thresholds: np.ndarray = field(default_factory=lambda: metrics.THRESHOLDS.copy())
    units: np.ndarray = field(default_factory=lambda: np.ones(4))
    noise1: float = 0.0
    noise2: float = 0.0

    def arrays(self):
        gains = np.array([self.gain1, self.gain2], dtype=float)
        return float(self.ratio1), gains, float(self.settle1), np.asarray(self.thresholds, dtype=float), \
            np.asarray(self.units, dtype=float), float(self.noise1), float(self.noise2)


@numba.njit(cache=False)
def _gain(gains, stage, vo):
    return gains[stage, 0] * (1.0 + gains[stage, 1] * vo + gains[stage, 2] * vo * vo)


@numba.njit(cache=False)
def _integrate(gains, stage, start, charge, ratio, parasitic):
    """Output after an integration of charge (input times b) with the OTA's gain sagging at its new output.

    Charge on the summing node with vx = -vo / A: vo (1 + (1 + b + p) / A(vo)) = vo0 (1 + (1 + p) / A(vo0)) + charge"""
    if np.isinf(gains[stage, 0]):
        return start + charge
    held = start * (1.0 + (1.0 + parasitic) / _gain(gains, stage, start)) + charge
    out = start + charge
    for _ in range(3):
        out = held / (1.0 + (1.0 + ratio + parasitic) / _gain(gains, stage, out))
    return out


@numba.njit(cache=False)
def _run(u, ratio1, gains, settle1, thresholds, units, noise1, noise2, seed, codes, held1, held2):
    np.random.seed(seed)
    x1 = 0.0
    x2 = 0.0
    pointer = 0
    for clock in range(u.size):
        held1[clock] = x1
        held2[clock] = x2

        # quantizer on the held input and integrator outputs
        y = u[clock] + 6.0 * x1 + 1.5 * x2
        code = 0
        for threshold in thresholds:
            if y > threshold:
                code += 1
        codes[clock] = code

        # DAC: code units from the pointer on take +0.2 V, the others -0.2 V, each weighted by its capacitance
        dac = 0.0
        for offset in range(4):
            unit = (pointer + offset) % 4
            dac += units[unit] * (0.2 if offset < code else -0.2)
        pointer = (pointer + code) % 4

        # second integrator takes the x1 held before this integration
        sampled2 = B2 * x1 + noise2 * np.random.standard_normal()
        x2 = _integrate(gains, 1, x2, sampled2, B2, P2)

        # first integrator, with its own sampling and OTA noise referred to the input
        sampled1 = ratio1 * (u[clock] + noise1 * np.random.standard_normal() - dac)
        target = _integrate(gains, 0, x1, sampled1, ratio1, P1)
        x1 = x1 + (target - x1) * (1.0 + settle1)


def run(u, parameters=None, seed=1):
    """Codes, held x1 and held x2 of the loop for the input u, one value a clock.

    x1 and x2 are the values held at the end of PH1 of each clock, when the summer and the comparators see them."""
    parameters = parameters or Parameters()
    u = np.ascontiguousarray(u, dtype=float)
    ratio1, gains, settle1, thresholds, units, noise1, noise2 = parameters.arrays()
    if thresholds.shape != (4,) or units.shape != (4,):
        raise ValueError("four thresholds and four DAC units are needed")
    units = units / units.mean()
    codes = np.empty(u.size, dtype=np.int64)
    held1 = np.empty(u.size)
    held2 = np.empty(u.size)
    _run(u, ratio1, gains, settle1, np.sort(thresholds), units, noise1, noise2, seed, codes, held1, held2)
    return codes, held1, held2


def ideal_loop(u):
    """Codes, held x1 and held x2 of the ideal loop."""
    return run(u, Parameters(), seed=1)


def quantize(y, thresholds=metrics.THRESHOLDS):
    """Code 0..4: the number of thresholds below y."""
    return int(np.searchsorted(thresholds, y))


@numba.njit(cache=False)
def _filter(u, v, ratio1, gains, settle1, start1, start2, held1):
    x1 = start1
    x2 = start2
    for clock in range(u.size):
        held1[clock] = x1
        x2 = _integrate(gains, 1, x2, B2 * x1, B2, P2)
        target = _integrate(gains, 0, x1, ratio1 * (u[clock] - v[clock]), ratio1, P1)
        x1 = x1 + (target - x1) * (1.0 + settle1)


def loop_filter(u, v, parameters=None, start=(0.0, 0.0)):
    """Held x1 of the loop filter driven by a given input and DAC level, one value a clock."""
    parameters = parameters or Parameters()
    u = np.ascontiguousarray(u, dtype=float)
    v = np.ascontiguousarray(v, dtype=float)
    if u.shape != v.shape:
        raise ValueError("one DAC level is needed for each input")
    ratio1, gains, settle1, *_ = parameters.arrays()
    held1 = np.empty(u.size)
    _filter(u, v, ratio1, gains, settle1, float(start[0]), float(start[1]), held1)
    return held1


def sine(level_dbfs, size=RECORD, signal_bin=SIGNAL_BIN):
    """Differential input of the given level in dBFS, coherent in the record."""
    amplitude = metrics.FULL_SCALE * 10 ** (level_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(size) / size)


def sndr_at(level_dbfs, parameters=None, seed=1):
    """SNDR in dB of the loop over the long record at one input level."""
    codes, _, _ = run(sine(level_dbfs), parameters, seed)
    return metrics.sndr_db(metrics.levels(codes), SIGNAL_BIN, BAND_BIN)


def figures(parameters=None, seed=1):
    """sndr_db at -6 dBFS, peak_sndr_db at -2 dBFS and dr_db from the noise floor under a -60 dBFS input."""
    return {
        "sndr_db": sndr_at(SNDR_LEVEL, parameters, seed),
        "peak_sndr_db": sndr_at(PEAK_LEVEL, parameters, seed),
        "dr_db": sndr_at(DR_LEVEL, parameters, seed) - DR_LEVEL,
    }


def sndr_tt_reference():
    """The ideal loop on the record of bench sndr_tt: -6 dBFS, 3 cycles in 1024 clocks, clocks 17 to 1040."""
    clocks = np.arange(1, 1041)
    u = 0.4 * np.sin(2 * np.pi * 3 * clocks / 1024)
    codes, held1, _ = ideal_loop(u)
    values = metrics.levels(codes)[16:1040]
    return {
        "sndr_db": metrics.sndr_db(values, 3, 1024 // 64),
        "longest_run_clocks": metrics.longest_run(codes[16:1040]),
        "int1_peak_pct": metrics.peak_pct(held1, 17, 1040),
    }


def main():
    for name, value in sndr_tt_reference().items():
        print(f"{name} = {value:.6g}")
    for name, value in figures().items():
        print(f"ideal {name} = {value:.6g}")


if __name__ == "__main__":
    main()
