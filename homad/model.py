"""Loop of the modulator in difference equations"""

import numpy as np

from . import metrics

B1 = 1 / 3
B2 = 2.0


def quantize(y, thresholds=metrics.THRESHOLDS):
    """Code 0..4: the number of thresholds below y."""
    return int(np.searchsorted(thresholds, y))


def ideal_loop(u):
    """Codes, held x1 and held x2 of the ideal loop for the input u, one value a clock.

    x1 and x2 are the values held at the end of PH1 of each clock, when the summer and the comparators see them."""
    u = np.asarray(u, dtype=float)
    codes = np.empty(u.size, dtype=int)
    held1 = np.empty(u.size)
    held2 = np.empty(u.size)
    x1 = x2 = 0.0
    for clock, value in enumerate(u):
        held1[clock], held2[clock] = x1, x2
        y = metrics.loop_input(value, x1, x2)
        codes[clock] = quantize(y)
        v = metrics.STEP * (codes[clock] - 2)

        # both integrators delay by a clock: x2 takes the x1 held before this integration
        x2 = x2 + B2 * x1
        x1 = x1 + B1 * (value - v)
    return codes, held1, held2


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


if __name__ == "__main__":
    main()
