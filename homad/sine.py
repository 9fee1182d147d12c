"""Modulator with a band-edge sine, on transistors"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import deck, metrics, model, model_bench, post
from .waveform import MeasurementError, crossings, read_table, sample

ROOT = Path(__file__).resolve().parent.parent
CLOCKS = 256
FIRST = 17

BENCH = """
.param tramp=40n trelease={{2*tclk}}

* -6 dBFS sine at the band edge, fs/64, through 1 kOhm
.param fin={{1 / (64 * tclk)}}
vinp inpsrc 0 sin({{vcm}} 0.2 {{fin}})
rinp inpsrc inp 1k
vinn innsrc 0 sin({{vcm}} -0.2 {{fin}})
rinn innsrc inn 1k

.save v(clk) v(inp) v(inn) v(dout0) v(dout1) v(dout2) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.save v(xdut.ph1) v(xdut.ph1e) v(xdut.ph2) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3)
.tran {{tstep}} {{{stop}*tclk}} 0 {{tmaxstep}} uic

.control
* keep the analog time-step control that the XSPICE bridges would otherwise tighten sevenfold
set xtrtol=7
run
* print the solver's own counters for the CPU cost of a clock
rusage all
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let u = v(inp) - v(inn)
let dout0 = v(dout0)
let dout1 = v(dout1)
let dout2 = v(dout2)
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let ph1 = v(xdut.ph1)
let ph1e = v(xdut.ph1e)
let ph2 = v(xdut.ph2)
let sel0 = v(xdut.sel0)
let sel1 = v(xdut.sel1)
let sel2 = v(xdut.sel2)
let sel3 = v(xdut.sel3)
wrdata modulator_sine.txt clk dout0 dout1 dout2 u x1 x2 ph1 ph1e ph2 sel0 sel1 sel2 sel3
.endc
"""


def simulate(folder, header, netlist, speed):
    lines = ["* HOMAD band-edge sine", f'.include "{header}"', f'.include "{netlist}"', f".param speed={speed}"]
    lines += deck.expand(ROOT / "benches" / "homad_fixture.spice", folder)
    lines += BENCH.format(stop=CLOCKS + 1.2).splitlines() + [".end"]
    (folder / "modulator_sine.sp").write_text("\n".join(lines) + "\n")
    print("running the modulator for", CLOCKS + 1, "clocks", flush=True)
    with open(folder / "modulator_sine.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "modulator_sine.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "modulator_sine.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*error", text) or "simulation interrupted" in text.lower():
        raise MeasurementError(f"ngspice failed; see {folder / 'modulator_sine.log'}")


def measure(folder, vdd, period):
    table = read_table(folder / "modulator_sine.txt", ["time", "clk", "dout0", "dout1", "dout2"] + post.LOOP_COLUMNS)
    time = table["time"]
    held, ends = post.held_x1(table, vdd, period, CLOCKS)
    inside = (time >= (FIRST - 0.5) * period) & (time <= ends[-1])
    figures = {
        "int1_peak_pct": metrics.peak_pct(held, FIRST, CLOCKS),
        "int1_glitch_pct": np.abs(table["x1"][inside]).max() / metrics.FULL_SCALE * 100,
        "int1_rms_v": np.sqrt(np.mean(metrics.window(held, FIRST, CLOCKS) ** 2)),
    }
    figures.update(post.loop_checks(table, vdd, CLOCKS, post.CHECKED_FROM, post.SETTLED_FROM))
    return figures


def model_match(folder, vdd, period, parameters):
    """The model's loop filter driven by the run's own u and v, against the transistors' held x1.

    u is read where Cs1 holds it, at PH1E's fall, because the pins are kicked at PH1's fall. Both loops start from
    the transistors' held x1 and x2 at clock FIRST and are compared over clocks FIRST to CLOCKS."""
    table = read_table(folder / "modulator_sine.txt",
                       ["time", "clk", "dout0", "dout1", "dout2", "ph1e"] + post.LOOP_COLUMNS)
    time = table["time"]
    held, ends = post.held_x1(table, vdd, period, CLOCKS)
    sampled = post.phase_before(crossings(time, table["ph1e"], vdd / 2, rising=False), ends, period, "PH1E fall")
    u = sample(time, table["u"], sampled)
    x2 = sample(time, table["x2"], ends)
    v = metrics.levels(post.output_codes(table, vdd, CLOCKS))
    start = FIRST - 1
    filtered = model.loop_filter(u[start:], v[start:], parameters, (held[start], x2[start]))
    transistors = np.sqrt(np.mean(held[start:] ** 2))
    modelled = np.sqrt(np.mean(filtered ** 2))
    if transistors <= 0:
        raise MeasurementError("the transistors' held x1 is zero throughout")
    return {"int1_rms_model_v": modelled, "rms_error_pct": abs(modelled - transistors) / transistors * 100}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    speed = float(os.environ["SIGNOFF_SPEED"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    period = 100e-9 if speed > 0.5 else 400e-9
    simulate(folder, header, netlist, speed)
    figures = measure(folder, vdd, period)

    # drive the model's loop filter with the gains and settling of this corner
    gain1, gain2, _ = model_bench.measure_integrators(folder, header, netlist)
    ratio1, settle1 = model_bench.measure_step(folder, header, netlist, vdd, gain1[0])
    parameters = model.Parameters(ratio1=ratio1, gain1=tuple(gain1), gain2=tuple(gain2), settle1=settle1)
    figures.update(model_match(folder, vdd, period, parameters))
    deck.report(figures)


if __name__ == "__main__":
    deck.command(main, "modulator_sine")
