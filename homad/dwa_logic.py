"""Pointer logic testbenches in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "dwa.sv"
BENCHES = {
    "dwa_tb": ("failures", "checks"),
    "dwa_reset_tb": ("unknown_outputs", None),
}


class BenchError(Exception):
    pass


def parse(text, figure, count):
    """Read 'figure = N' (and 'count = N' if given) from a bench's output; each must appear exactly once"""
    values = {}
    for name in [figure] + ([count] if count else []):
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{name}: found {len(found)} lines, expected one")
        if not re.fullmatch(r"\d+", found[0]):
            raise BenchError(f"{name}: not a count: {found[0]!r}")
        values[name] = int(found[0])
    if count and values[count] == 0:
        raise BenchError(f"{count} = 0: the bench checked nothing")
    return values[figure]


def run(bench, rtl, folder):
    """Compile one testbench with the logic and return its figure"""
    figure, count = BENCHES[bench]
    image = folder / f"{bench}.vvp"
    source = ROOT / "tests" / "logic" / f"{bench}.sv"
    print(f"dwa_logic: compiling {source.name}", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(rtl), str(source)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{bench}: iverilog failed: {compiled.stderr.strip()}")
    print(f"dwa_logic: running {bench}", flush=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / f"{bench}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{bench}: vvp exited with {result.returncode}")
    return figure, parse(result.stdout, figure, count)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = [run(bench, RTL, folder) for bench in BENCHES]
    except (BenchError, OSError) as error:
        print(f"dwa_logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
