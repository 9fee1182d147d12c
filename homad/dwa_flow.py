"""Pointer logic through the stock flow"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
SDC = ROOT / "flow" / "dwa.sdc"
STAGE = Path("ihp-sg13g2") / "dwa" / "base"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS = {
    "slow": LIBRARY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBRARY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Every path end is listed, not the worst alone, because OpenSTA reports a latch that borrows as a slack of exactly
# zero and checks the borrowed time further on, at SEL.
TIMING = """
read_liberty {library}
set_cmd_units -time ns
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
foreach delay {{max min}} {{
  foreach end [find_timing_paths -path_delay $delay -group_path_count 1000 -endpoint_path_count 20] {{
    puts "path $delay [get_full_name [$end pin]] [sta::format_time [$end slack] 4] [$end is_latch_check]"
  }}
}}
puts "timed {corner}"
"""

PATH_LINE = re.compile(r"path (max|min) (\S+) (-?\d+\.\d+) ([01])$")


class FlowError(Exception):
    pass


def run(command, log, cwd=ROOT):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exited with {done.returncode}; see {log}")


def read(path):
    if not Path(path).is_file():
        raise FlowError(f"missing report {path}")
    return Path(path).read_text(errors="replace")


def route_violations(log_text, drc_text):
    """Violations after the router's last pass, which the DRC report must list one by one."""
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the route log gives no violation count")
    count = int(counts[-1])
    listed = len(re.findall(r"(?m)^\s*violation type:", drc_text))
    if listed != count:
        raise FlowError(f"the route log gives {count} violations and the DRC report lists {listed}")
    return count


def parse_timing(text, corner):
    """Path ends of one corner by delay type, as (pin, slack in ns, latch check)."""
    lines = text.splitlines()
    if f"timed {corner}" not in lines:
        raise FlowError(f"the {corner} timing run did not finish")
    ends = {"max": [], "min": []}
    for line in lines:
        if not line.startswith("path "):
            continue
        match = PATH_LINE.match(line.strip())
        if not match:
            raise FlowError(f"unreadable path line at {corner}: {line!r}")
        ends[match[1]].append((match[2], float(match[3]), match[4] == "1"))
    for delay, found in ends.items():
        if not found:
            raise FlowError(f"no {delay} paths at {corner}")
    return ends


def worst(ends, delay):
    """Worst slack of one delay type, leaving out latches that borrow within their limit."""
    slacks = [slack for _, slack, latch in ends[delay] if not (delay == "max" and latch and slack >= 0)]
    if not slacks:
        raise FlowError(f"no {delay} path outside a borrowing latch")
    return min(slacks)


def worst_of(corners, delay):
    """Worst slack of one delay type over several corners' path ends."""
    return min(worst(ends, delay) for ends in corners)


def time_corner(folder, results, corner):
    script = folder / f"timing_{corner}.tcl"
    script.write_text(TIMING.format(library=CORNERS[corner], odb=results / "6_final.odb", sdc=SDC,
                                    spef=results / "6_final.spef", corner=corner))
    for needed in (CORNERS[corner], results / "6_final.odb", results / "6_final.spef"):
        if not needed.is_file():
            raise FlowError(f"missing {needed}")
    log = folder / f"timing_{corner}.log"
    run(["openroad", "-no_splash", "-exit", str(script)], log, cwd=folder)
    return parse_timing(read(log), corner)


def figures(folder):
    work = folder / "flow"
    results = work / "results" / STAGE
    violations = route_violations(read(work / "logs" / STAGE / "5_2_route.log"),
                                  read(work / "reports" / STAGE / "5_route_drc.rpt"))
    corners = []
    for corner in CORNERS:
        print(f"timing the final layout at the {corner} corner", file=sys.stderr, flush=True)
        corners.append(time_corner(folder, results, corner))
    return {"route_violations": violations, "setup_slack_ns": worst_of(corners, "max"),
            "hold_slack_ns": worst_of(corners, "min")}


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # run the flow to the finished layout
    print(f"running the flow in {folder / 'flow'}", file=sys.stderr, flush=True)
    run(["sh", str(SCRIPT), str(folder / "flow")], folder / "flow.log")

    # read the routing and timing results
    values = figures(folder)
    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"dwa_flow: {error}", file=sys.stderr)
        sys.exit(1)
