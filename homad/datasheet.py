"""Datasheet plots"""

import argparse
import json
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import deck, metrics, model, post  # noqa: E402
from .waveform import MeasurementError, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIGURE_SIZE = (6, 3.6)
DPI = 100

# first clock of every transistor figure, and the record lengths of benches sndr_tt and modulator_sine
FIRST = 17
SNDR_CLOCKS = 1040
SINE_CLOCKS = 256

LEVEL_DBFS = -6.0
LEVELS_DBFS = (-80, -70, -60, -50, -40, -30, -20, -12, -6, -3, -1, 0)
SNDR_LIMIT_DB = 66.0
PEAK_LIMIT_PCT = 30.0

KEYS = ("corner", "speed", "ratio1", "gain1", "gain2", "settle1", "thresholds", "units", "noise1", "noise2")
SIZES = {"ratio1": 0, "gain1": 3, "gain2": 3, "thresholds": 4, "units": 4, "settle1": 0, "noise1": 0, "noise2": 0}


def read_parameters(path):
    """model.Parameters from a model run's parameters.json (or its folder), and the run's corner, speed and seed."""
    path = Path(path)
    if path.is_dir():
        path = path / "parameters.json"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise MeasurementError(f"{path}: not a JSON object")
    missing = [key for key in KEYS if key not in data]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")

    # check each number's count and range
    values = {}
    for key, size in SIZES.items():
        try:
            value = np.asarray(data[key], dtype=float)
        except (TypeError, ValueError):
            raise MeasurementError(f"{path}: {key} is not numeric") from None
        if value.shape != ((size,) if size else ()):
            raise MeasurementError(f"{path}: {key} must be {size or 'one'} number{'s' if size else ''}")
        values[key] = value
    invalid = [key for key, value in values.items() if key not in ("gain1", "gain2") and not np.all(np.isfinite(value))]
    for key in ("gain1", "gain2"):
        # an infinite A0 is allowed, as the model's ideal integrator
        if not values[key][0] > 0 or not np.all(np.isfinite(values[key][1:])):
            invalid.append(key)
    if invalid:
        raise MeasurementError(f"{path}: {', '.join(invalid)} out of range")
    if np.any(values["units"] <= 0) or values["ratio1"] <= 0 or values["noise1"] < 0 or values["noise2"] < 0:
        raise MeasurementError(f"{path}: a DAC unit or a noise figure is out of range")

    parameters = model.Parameters(
        ratio1=float(values["ratio1"]), gain1=tuple(values["gain1"]), gain2=tuple(values["gain2"]), settle1=float(values["settle1"]),
        thresholds=values["thresholds"], units=values["units"],
        noise1=float(values["noise1"]), noise2=float(values["noise2"]))

    # keep the model bench's own noise seed, so that the plots repeat its figures
    try:
        run = {"corner": str(data["corner"]), "fast": float(data["speed"]) > 0.5, "seed": int(data.get("seed", 1))}
    except (TypeError, ValueError):
        raise MeasurementError(f"{path}: speed or seed is not a number") from None
    return parameters, run


def label(run):
    """Corner and speed of a model run, as the plots name it."""
    return f"{run['corner']}, {'fast' if run['fast'] else 'slow'}"


def find_record(place, name):
    """The record called name at place, or in the one run folder below it."""
    place = Path(place)
    if place.is_file():
        return place
    found = sorted(place.glob(f"**/{name}")) if place.is_dir() else []
    if len(found) != 1:
        raise MeasurementError(f"{place}: {len(found)} {name} records, one expected")
    return found[0]


def run_name(record):
    """Corner and speed of a record from its run folder (tt_speed_1 or tt_speed_1.0), else the folder's name."""
    match = re.fullmatch(r"(\w+?)_speed_([01])(\.0)?", Path(record).parent.name)
    if not match:
        return Path(record).parent.name
    return f"{match[1]}, {'fast' if match[2] == '1' else 'slow'}"


def check_picture(path):
    """Refuse a picture that is missing or is not a PNG file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    with open(path, "rb") as picture:
        if picture.read(8) != b"\x89PNG\r\n\x1a\n":
            raise MeasurementError(f"{path}: not a PNG file")
    return path


def spectrum_dbfs(values):
    """Power spectrum with a Hann window, in dB of a full-scale sine, bins 0 to half the record."""
    values = np.asarray(values, dtype=float)
    window = np.hanning(values.size + 1)[:-1]
    power = np.abs(np.fft.rfft(values * window)) ** 2
    full_scale = (metrics.FULL_SCALE * window.sum() / 2) ** 2
    return 10 * np.log10(power / full_scale + 1e-20)


def record_levels(record, vdd, clocks=SNDR_CLOCKS):
    """Output levels of clocks 17..clocks of a transistor record."""
    table = read_table(record, ["time", "clk", "dout0", "dout1", "dout2"])
    return metrics.window(metrics.levels(post.output_codes(table, vdd, clocks)), FIRST, clocks)


def peak_bin(spectrum, band_bin):
    """Strongest bin of the band, leaving out DC and its window leakage."""
    return int(np.argmax(spectrum[2:band_bin + 1])) + 2


def model_signal_bin(clocks):
    """Signal bin of the model's sine in a record of clocks, about a fifth of the band as in the long record."""
    return max(3, model.SIGNAL_BIN * clocks // model.RECORD)


def model_sndr(level, parameters, clocks=model.RECORD, seed=1):
    signal_bin = model_signal_bin(clocks)
    codes, _, _ = model.run(model.sine(level, clocks, signal_bin), parameters, seed)
    return metrics.sndr_db(metrics.levels(codes), signal_bin, clocks // 64)


def save(figure, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)
    print(f"wrote {output}", flush=True)


def draw_spectrum(axes, spectrum, clock, title, sndr):
    frequency = np.arange(spectrum.size) * clock / (2 * (spectrum.size - 1))
    axes.semilogx(frequency[1:], spectrum[1:], linewidth=0.6)
    axes.axvline(clock / 64, color="grey", linestyle="--", linewidth=0.8)
    axes.text(clock / 64 * 0.85, 0, "band edge", rotation=90, fontsize=7, color="grey", ha="right", va="top")
    axes.set_title(title, fontsize=8)
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylim(-140, 5)
    axes.tick_params(labelsize=7)
    axes.grid(True, which="major", linewidth=0.3)
    axes.text(0.04, 0.95, f"SNDR {sndr:.1f} dB", transform=axes.transAxes, fontsize=8, va="top")


def plot_spectrum(parameters, run, record, output, vdd=1.2, clocks=SNDR_CLOCKS, model_clocks=model.RECORD):
    """Model spectrum at -6 dBFS beside the transistor spectrum of an sndr_tt record."""
    clock = 10e6 if run["fast"] else 2.5e6

    # run the model over its long record
    print(f"running the model at {label(run)} for {model_clocks} clocks", flush=True)
    signal_bin = model_signal_bin(model_clocks)
    codes, _, _ = model.run(model.sine(LEVEL_DBFS, model_clocks, signal_bin), parameters, run["seed"])
    model_values = metrics.levels(codes)
    model_sndr_db = metrics.sndr_db(model_values, signal_bin, model_clocks // 64)

    # read the transistor record and take its sine as the strongest bin of the band
    print(f"reading {record}", flush=True)
    values = record_levels(record, vdd, clocks)
    spectrum = spectrum_dbfs(values)
    band_bin = values.size // 64
    transistor_sndr_db = metrics.sndr_db(values, peak_bin(spectrum, band_bin), band_bin)

    figure, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE, dpi=DPI, sharey=True)
    draw_spectrum(left, spectrum_dbfs(model_values), clock, f"Model, {label(run)}\n{model_clocks} clocks",
                  model_sndr_db)
    draw_spectrum(right, spectrum, clock, f"Transistors (schematic), sndr_tt\nclocks {FIRST} to {clocks}",
                  transistor_sndr_db)
    left.set_ylabel("dBFS", fontsize=8)
    figure.suptitle(f"Output spectrum, {LEVEL_DBFS:.0f} dBFS sine, Hann window", fontsize=9)
    figure.tight_layout()
    save(figure, output)
    return {"model_sndr_db": model_sndr_db, "transistor_sndr_db": transistor_sndr_db}


def plot_sndr_levels(runs, output, levels=LEVELS_DBFS, clocks=model.RECORD):
    """Model SNDR against input level for each (parameters, run) pair."""
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    curves = {}
    for parameters, run in runs:
        print(f"running the model at {label(run)} at {len(levels)} levels", flush=True)
        sndr = [model_sndr(level, parameters, clocks, run["seed"]) for level in levels]
        axes.plot(levels, sndr, marker="o", markersize=3, linewidth=1, label=label(run))
        curves[label(run)] = sndr

    # mark the specification's limit at -6 dBFS
    axes.plot([LEVEL_DBFS - 4, LEVEL_DBFS + 4], [SNDR_LIMIT_DB] * 2, color="red", linewidth=2.5, solid_capstyle="butt",
              label=f"limit, {SNDR_LIMIT_DB:.0f} dB at {LEVEL_DBFS:.0f} dBFS")
    axes.plot([LEVEL_DBFS] * 2, [-20, SNDR_LIMIT_DB], color="red", linestyle=":", linewidth=0.8)

    axes.set_ylim(-20, 80)
    axes.set_xlabel("input level (dBFS)", fontsize=8)
    axes.set_ylabel("SNDR (dB)", fontsize=8)
    axes.set_title(f"Model SNDR against input level, {clocks} clocks, band to fs/64", fontsize=9)
    axes.tick_params(labelsize=7)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    save(figure, output)
    return curves


def plot_x1_histogram(parameters, run, record, output, period, vdd=1.2, clocks=SINE_CLOCKS,
                      model_clocks=model.RECORD):
    """Held x1 of a modulator_sine record beside the model's under the same band-edge sine."""
    print(f"reading {record}", flush=True)
    table = read_table(record, ["time", "ph1", "x1"])
    held, _ = post.held_x1(table, vdd, period, clocks)
    transistor = metrics.window(held, FIRST, clocks) / metrics.FULL_SCALE * 100

    # drive the model at the same level and frequency over a long record
    print(f"running the model at {label(run)} for {model_clocks} clocks", flush=True)
    amplitude = metrics.FULL_SCALE * 10 ** (LEVEL_DBFS / 20)
    u = amplitude * np.sin(2 * np.pi * np.arange(model_clocks) / 64)
    _, held1, _ = model.run(u, parameters, run["seed"])
    modelled = held1[FIRST - 1:] / metrics.FULL_SCALE * 100

    # bin by one percent, wide enough to show the limit and anything past it
    reach = max(PEAK_LIMIT_PCT + 5, np.ceil(max(np.abs(transistor).max(), np.abs(modelled).max())) + 1)
    edges = np.arange(-reach, reach + 1)

    figure, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE, dpi=DPI, sharey=True)
    panels = ((left, transistor, f"Transistors (schematic), {run_name(record)}\nclocks {FIRST} to {clocks}"),
              (right, modelled, f"Model, {label(run)}\nclocks {FIRST} to {model_clocks}"))
    for axes, values, title in panels:
        axes.hist(values, bins=edges, weights=np.full(values.size, 100 / values.size), color="tab:blue")
        for side in (-1, 1):
            axes.axvline(side * PEAK_LIMIT_PCT, color="grey", linestyle="--", linewidth=0.8)
        axes.text(PEAK_LIMIT_PCT - 1, 0.5, "peak limit", transform=axes.get_xaxis_transform(), rotation=90,
                  fontsize=7, color="grey", ha="right", va="center")
        rms = np.sqrt(np.mean(values ** 2))
        axes.text(0.04, 0.95, f"peak {np.abs(values).max():.1f} %\nRMS {rms:.1f} %", transform=axes.transAxes,
                  fontsize=8, va="top")
        axes.set_title(title, fontsize=8)
        axes.set_xlabel("held x1 (% of full scale)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, linewidth=0.3)
    left.set_ylabel("clocks (%)", fontsize=8)
    figure.suptitle(f"First integrator, {LEVEL_DBFS:.0f} dBFS sine at fs/64", fontsize=9)
    figure.tight_layout()
    save(figure, output)
    return {"transistor_peak_pct": np.abs(transistor).max(), "model_peak_pct": np.abs(modelled).max()}


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m homad.datasheet", description="Draw the datasheet plots.")
    parser.add_argument("output", type=Path, help="folder for the PNG files")
    parser.add_argument("--typical", required=True, help="parameters.json of the typical corner, or its run folder")
    parser.add_argument("--worst", required=True, help="parameters.json of the worst corner, or its run folder")
    parser.add_argument("--x1-parameters", help="parameters of the model beside the modulator_sine record "
                        "(default: those of --typical)")
    parser.add_argument("--sndr-record", help="sndr_tt.txt or a folder holding one (default: the make sndr run "
                        "under build/sndr at the speed of --typical)")
    parser.add_argument("--sine-record", help="modulator_sine.txt or a folder holding one (default: the run "
                        "under build/signoff/homad at the corner and speed of --x1-parameters)")
    parser.add_argument("--layout", type=Path, default=ROOT / "doc" / "integrator1_layout.png",
                        help="the drawn first integrator's picture, which must exist")
    parser.add_argument("--vdd", type=float, default=1.2, help="supply of the records, for their logic levels")
    parser.add_argument("--seed", type=int, help="seed of the model's noise (default: each file's own, else 1)")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)

    # find every input before drawing anything
    typical = read_parameters(options.typical)
    worst = read_parameters(options.worst)
    beside = read_parameters(options.x1_parameters) if options.x1_parameters else typical
    speed = 1 if typical[1]["fast"] else 0
    sndr_record = find_record(options.sndr_record or ROOT / "build" / "sndr" / "spec" / "sndr_tt"
                              / f"tt_speed_{speed}.0", "sndr_tt.txt")
    sine_speed = 1 if beside[1]["fast"] else 0
    sine_record = find_record(options.sine_record or ROOT / "build" / "signoff" / "homad" / "spec"
                              / "modulator_sine" / f"{beside[1]['corner']}_speed_{sine_speed}", "modulator_sine.txt")
    layout = check_picture(options.layout)
    print(f"found {layout}", flush=True)

    # draw the plots
    output = options.output
    if options.seed is not None:
        for _, run in (typical, worst, beside):
            run["seed"] = options.seed
    plot_spectrum(*typical, sndr_record, output / "spectrum.png", options.vdd)
    plot_sndr_levels([typical, worst], output / "sndr_vs_level.png")
    plot_x1_histogram(*beside, sine_record, output / "x1_histogram.png", 100e-9 if sine_speed else 400e-9,
                      options.vdd)


if __name__ == "__main__":
    deck.command(main, "datasheet")
