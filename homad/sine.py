"""Modulator with a band-edge sine, on transistors"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import metrics, post
from .waveform import MeasurementError, read_table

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
.save v(xdut.ph1) v(xdut.ph2) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3)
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
let ph2 = v(xdut.ph2)
let sel0 = v(xdut.sel0)
let sel1 = v(xdut.sel1)
let sel2 = v(xdut.sel2)
let sel3 = v(xdut.sel3)
wrdata modulator_sine.txt clk dout0 dout1 dout2 u x1 x2 ph1 ph2 sel0 sel1 sel2 sel3
.endc
"""


def expand(path, folder):
    """Inline the project files that a deck includes, with $ROOT resolved and the logic linked into folder."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            lines += expand((Path(path).parent / match[1]).resolve(), folder)
            continue
        if "$ROOT" in line:
            # ngspice lowers the case of a path in sim_args, so the compiled logic is linked beside the deck
            target = re.search(r'"\$ROOT/([^"]+)"', line)
            if target:
                link = folder / Path(target[1]).name
                link.unlink(missing_ok=True)
                link.symlink_to(ROOT / target[1])
                line = line.replace(target[0], f'"./{link.name}"')
            line = line.replace("$ROOT", str(ROOT))
        lines.append(line)
    return lines


def simulate(folder, header, netlist, speed):
    deck = ["* HOMAD band-edge sine", f'.include "{header}"', f'.include "{netlist}"', f".param speed={speed}"]
    deck += expand(ROOT / "benches" / "homad_fixture.spice", folder)
    deck += BENCH.format(stop=CLOCKS + 1.2).splitlines() + [".end"]
    (folder / "modulator_sine.sp").write_text("\n".join(deck) + "\n")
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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    speed = float(os.environ["SIGNOFF_SPEED"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], speed)
    figures = measure(folder, vdd, 100e-9 if speed > 0.5 else 400e-9)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"modulator_sine: {error}", file=sys.stderr)
        sys.exit(1)
