"""Error model of the modulator with its block parameters"""

import json
import os
from pathlib import Path

import numpy as np

from . import deck, model, post
from .waveform import MeasurementError

# the model's fit of the OTA gain covers the integrators' swing, differential
GAIN_SWING = 0.3

# u - v of the int1_step bench's measured step: +0.4 V in, DAC from +0.8 V to -0.8 V
STEP_DRIVE = 1.2

# the specification's least DAC unit mismatch
UNIT_SPREAD = 1e-3

# The thresholds deck runs here with windows of +-0.15 V in 20 steps of 15 mV on the loop scale, in place of +-0.06 V
# in 40 steps: at slow speed a sample's outer threshold lay 0.1 V from its target, and the midpoint rule then leaves
# about 4 mV rms against a spread of 20 mV or more.
THRESHOLD_STEPS = [(r"^\.param nwin=\d+\s*$", ".param nwin=20"), (r"^\.param span=[\d.]+\s*$", ".param span=0.3")]


def gain_curve(text):
    """OTA1 and OTA2 output and small-signal gain at each point of the integrators deck's sweep."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["curve"]:
            try:
                rows.append([float(value) for value in fields[1:]])
            except ValueError:
                raise MeasurementError(f"unreadable gain curve line: {line.strip()}") from None
    if len(rows) < 5 or any(len(row) != 4 for row in rows):
        raise MeasurementError(f"the integrators deck printed {len(rows)} gain curve points of four values, five or more needed")
    rows = np.array(rows)
    if np.any(rows[:, [1, 3]] <= 0) or not np.all(np.isfinite(rows)):
        raise MeasurementError("a gain on the curve is not a positive number")
    return rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3]


def fit_gain(output, gain, swing=GAIN_SWING):
    """A0, a1, a2 of the large-signal gain A = vo / vin = A0 (1 + a1 vo + a2 vo^2) over +-swing.

    The deck gives the small-signal gain dvo/dvin, whose inverse is integrated to vin(vo)."""
    output = np.asarray(output, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if output.min() > -swing or output.max() < swing:
        raise MeasurementError(f"the gain curve spans {output.min():.3g} to {output.max():.3g} V, +-{swing} V needed")
    slope = np.polynomial.Polynomial.fit(output, 1 / gain, 4)
    grid = np.linspace(-swing, swing, 61)
    grid = grid[np.abs(grid) > swing / 100]
    large = grid / (slope.integ(lbnd=0)(grid))
    c0, c1, c2 = np.polynomial.polynomial.polyfit(grid, large, 2)
    return c0, c1 / c0, c2 / c0


def element_weights(units, seed, least=UNIT_SPREAD):
    """The four DAC elements' capacitances (each the mean of its two sides) over their mean.

    A sample whose spread lies under least gets a fixed-seed draw added that brings it to least."""
    units = np.asarray(units, dtype=float)
    if units.shape != (8,) or np.any(units <= 0):
        raise MeasurementError("eight positive unit capacitances are needed")
    weights = (units[:4] + units[4:]) / 2
    weights = weights / weights.mean()
    spread = weights.std(ddof=1)
    if spread >= least:
        return weights, spread, 0.0
    draw = np.random.default_rng(seed).standard_normal(4)
    draw -= draw.mean()
    residual = weights - 1

    # solve var(residual + scale draw) = least^2 for the positive scale
    a = draw @ draw
    b = 2 * residual @ draw
    c = residual @ residual - 3 * least ** 2
    scale = (-b + np.sqrt(b * b - 4 * a * c)) / (2 * a)
    weights = 1 + residual + scale * draw
    return weights / weights.mean(), least, scale


def noise_levels(sample1, integrate1, sample2, integrate2):
    """Input-referred noise of the first integrator and noise at x2, volts rms a clock.

    Each figure is the noise across an integrator's Cs when a phase ends, which the integrator then keeps: as it
    is at the first integrator's input, and times b2 at x2."""
    values = np.array([sample1, integrate1, sample2, integrate2], dtype=float)
    if np.any(values < 0) or not np.all(np.isfinite(values)):
        raise MeasurementError("a noise figure is negative or not a number")
    return np.hypot(sample1, integrate1), model.B2 * np.hypot(sample2, integrate2)


def measure_integrators(folder, header, netlist):
    """Gain fits of both OTAs and the noise of both integrators, from the integrators deck."""
    _, text = deck.bench("integrators", folder, header, netlist)
    out1, gain1, out2, gain2 = gain_curve(text)
    found = deck.figures(text)
    names = ["int1_sample_uv", "int1_integrate_uv", "int2_sample_uv", "int2_integrate_uv"]
    noise = noise_levels(*(deck.figure(found, name, "integrators") * 1e-6 for name in names))
    return fit_gain(out1, gain1), fit_gain(out2, gain2), noise


def step_ratio(step, gain):
    """Cs1 / Ci1 from int1_step's settled step, with the OTA's static gain error taken out."""
    ratio = step / STEP_DRIVE
    return ratio * (1 + (1 + ratio + model.P1) / gain)


def measure_step(folder, header, netlist, vdd, gain):
    """b1 and the settling error at the normal PH2 length, from the int1_step waveform."""
    place, _ = deck.bench("int1_step", folder, header, netlist)
    step, error = post.settle_error(place, vdd)
    return step_ratio(step, gain), error


def measure_thresholds(folder, header, netlist):
    _, text = deck.bench("thresholds", folder, header, netlist, THRESHOLD_STEPS)
    found = deck.figures(text)
    return np.array([deck.figure(found, f"thr{index}", "thresholds") for index in range(4)])


def measure_units(folder, header, netlist):
    _, text = deck.bench("dac_units", folder, header, netlist)
    found = deck.figures(text)
    names = [f"unit_{side}{index}_ff" for side in "pn" for index in range(4)]
    return np.array([deck.figure(found, name, "dac_units") for name in names])



def parameters_of_run(folder, header, netlist, vdd, seed):
    """Every block bench of the model at this corner and sample; the parameters and a record of them."""
    gain1, gain2, (noise1, noise2) = measure_integrators(folder, header, netlist)
    ratio1, settle1 = measure_step(folder, header, netlist, vdd, gain1[0])
    thresholds = measure_thresholds(folder, header, netlist)
    units, spread, added = element_weights(measure_units(folder, header, netlist), seed)
    parameters = model.Parameters(ratio1=ratio1, gain1=tuple(gain1), gain2=tuple(gain2), settle1=settle1, thresholds=thresholds,
                                  units=units, noise1=noise1, noise2=noise2)
    record = {"ratio1": ratio1, "gain1": list(gain1), "gain2": list(gain2), "settle1": settle1, "thresholds": list(thresholds),
              "units": list(units), "unit_spread": spread, "unit_draw_scale": added,
              "noise1": noise1, "noise2": noise2}
    return parameters, record


def run_seed(environment):
    """The mismatch sample's seed; a run without mismatch has none and takes 1."""
    return int(environment.get("SIGNOFF_SEED") or 1)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    speed = float(os.environ["SIGNOFF_SPEED"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    seed = run_seed(os.environ)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    parameters, record = parameters_of_run(folder, header, netlist, vdd, seed)
    record.update({"corner": os.environ.get("SIGNOFF_CORNER", ""), "speed": int(round(speed)), "seed": seed})
    (folder / "parameters.json").write_text(json.dumps(record, indent=1) + "\n")

    print(f"running the model over {model.RECORD} clocks at three levels; its noise is an estimate from .noise of the "
          "integrators held in each phase, because devices are silent in transient", flush=True)
    figures = model.figures(parameters, seed)
    figures.update({
        "ota1_a0": parameters.gain1[0], "ota1_a1": parameters.gain1[1], "ota1_a2": parameters.gain1[2],
        "ota2_a0": parameters.gain2[0], "ota2_a1": parameters.gain2[1], "ota2_a2": parameters.gain2[2],
        "b1": parameters.ratio1, "settle_error_pct": parameters.settle1 * 100,
        "unit_spread_pct": record["unit_spread"] * 100,
        "noise1_uv": parameters.noise1 * 1e6, "noise2_uv": parameters.noise2 * 1e6,
    })
    figures.update({f"thr{index}": value for index, value in enumerate(parameters.thresholds)})
    deck.report(figures)


if __name__ == "__main__":
    deck.command(main, "model")
