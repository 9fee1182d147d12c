"""Output spectrum plot"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import metrics, post  # noqa: E402
from .waveform import MeasurementError, read_table  # noqa: E402


def find_record(place):
    """The modulator_sine record at place, or in the one run folder below it."""
    place = Path(place)
    if place.is_file():
        return place
    found = sorted(place.glob("**/modulator_sine.txt"))
    if len(found) != 1:
        raise MeasurementError(f"{place}: {len(found)} modulator_sine records, one expected")
    return found[0]


def plot(record, output, vdd=1.2, clock=10e6):
    table = read_table(record, ["time", "clk", "dout0", "dout1", "dout2"])
    values = metrics.levels(post.output_codes(table, vdd, 256))[16:256]
    size = values.size
    window = np.hanning(size + 1)[:-1]
    spectrum = np.abs(np.fft.rfft(values * window)) ** 2
    full_scale = (metrics.FULL_SCALE * window.sum() / 2) ** 2
    frequency = np.arange(spectrum.size) * clock / size

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogx(frequency[1:], 10 * np.log10(spectrum[1:] / full_scale + 1e-20), linewidth=0.8)
    axes.axvline(clock / 64, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-120, 5)
    axes.set_title("HOMAD output, -6 dBFS at fs/64, clocks 17 to 256, Hann window", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output} from {record}")


if __name__ == "__main__":
    # the clock defaults to the fast speed's 10 MHz; give 2.5e6 for a slow run
    plot(find_record(sys.argv[1]), sys.argv[2], clock=float(sys.argv[3]) if len(sys.argv) > 3 else 10e6)
