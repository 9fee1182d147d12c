"""Crossing-corner runs"""

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "crossings/homad.toml"

CORNERS = ["ss_cold", "ff_hot_low", "ss_cold_bcs", "ss_hot_bcs", "ff_cold_wcs"]

CORNER_NOTES = {
    "ss_cold": "slow and cold (a sign-off corner)",
    "ff_hot_low": "fast and hot at the low supply",
    "ss_cold_bcs": "slow transistors, best-case passives, cold",
    "ss_hot_bcs": "slow transistors, best-case passives, hot",
    "ff_cold_wcs": "fast transistors, worst-case passives",
}

# bench, its speeds (None: the bench has no speed parameter), mismatch samples
BENCHES = [
    ("thresholds", [0, 1], 0),
    ("int1_step", [0, 1], 0),
    ("comparator", [None], 5),
    ("clkgen", [0, 1], 0),
    ("dwa_cosim", [None], 0),
    ("loops", [0, 1], 0),
    ("ota", [0, 1], 0),
]

# figures without a row that are still worth a line; the rest are the benches' intermediate values
UNIT_SUFFIXES = ("_ns", "_db", "_deg", "_mv", "_ua", "_mhz", "_pct", "_mw", "_errors", "_checked")
EXTRA_FIGURES = re.compile(r"thr\d|k_summer|dwa_\w+")

SPEED_NAMES = {None: "-", 0: "slow", 1: "fast"}

MANIFEST = "runs.csv"
MANIFEST_COLUMNS = ["run", "bench", "corner", "speed", "samples", "exit"]


class InputError(Exception):
    pass


def run_name(bench, corner, speed):
    return f"{bench}-{corner}" if speed is None else f"{bench}-{corner}-speed{speed}"


def plan(corners=CORNERS, benches=BENCHES):
    return [
        {"run": run_name(bench, corner, speed), "bench": bench, "corner": corner, "speed": speed, "samples": samples}
        for bench, speeds, samples in benches
        for speed in speeds
        for corner in corners
    ]


def simulate(run, folder, config):
    command = ["signoff", "sim", config, run["bench"], "--corner", run["corner"], "--out", str(folder / run["run"]),
               "-j", "1", "--samples", str(run["samples"])]
    if run["speed"] is not None:
        command += ["--at", f"speed={run['speed']}"]
    with open(folder / f"{run['run']}.txt", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    print(f"crossings: {run['run']} finished, exit {result.returncode}", flush=True)
    return result.returncode


def write_manifest(folder, runs):
    with open(folder / MANIFEST, "w", newline="") as stream:
        writer = csv.DictWriter(stream, MANIFEST_COLUMNS)
        writer.writeheader()
        for run in runs:
            writer.writerow({**run, "speed": "" if run["speed"] is None else run["speed"]})


def run_all(folder, config, jobs, benches=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runs = plan()
    chosen = [run for run in runs if benches is None or run["bench"] in benches]

    # keep the other runs' record when only some benches run again
    earlier = {}
    if benches is not None:
        unknown = set(benches) - {run["bench"] for run in runs}
        if unknown:
            raise InputError(f"no crossing runs of {', '.join(sorted(unknown))}")
        earlier = {run["run"]: run for run in read_manifest(folder)}
        missing = [run["run"] for run in runs if run not in chosen and run["run"] not in earlier]
        if missing:
            raise InputError(f"{folder / MANIFEST}: no earlier record of {', '.join(missing)}")

    # drop the record of the runs about to start, so a set cut short leaves nothing to read
    (folder / MANIFEST).unlink(missing_ok=True)
    for run in chosen:
        (folder / f"{run['run']}.txt").unlink(missing_ok=True)

    print(f"crossings: {len(chosen)} runs in {folder}, {jobs} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        codes = dict(zip((run["run"] for run in chosen),
                         pool.map(lambda run: simulate(run, folder, config), chosen)))

    record = [{**run, "exit": codes[run["run"]] if run["run"] in codes else earlier[run["run"]]["exit"]}
              for run in runs]
    write_manifest(folder, record)
    failed = sum(code != 0 for code in codes.values())
    print(f"crossings: {len(chosen) - failed} runs exited cleanly, {failed} did not", flush=True)


def load_config(path, root):
    """Corners and rows of a configuration and the files it includes."""
    corners = {}
    rows = {}
    pending = [Path(path)]
    while pending:
        data = tomllib.loads((root / pending.pop()).read_text())
        if "include" in data:
            pending.append(Path(data["include"]))
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return corners, rows


def read_manifest(folder):
    path = folder / MANIFEST
    if not path.is_file():
        raise InputError(f"{path}: missing; run the crossings first")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != MANIFEST_COLUMNS:
            raise InputError(f"{path}: columns {reader.fieldnames}, expected {MANIFEST_COLUMNS}")
        runs = []
        for line in reader:
            try:
                runs.append({**line, "speed": int(line["speed"]) if line["speed"] else None,
                             "samples": int(line["samples"]), "exit": int(line["exit"])})
            except ValueError as error:
                raise InputError(f"{path}: {error}") from None
    if not runs:
        raise InputError(f"{path}: no runs")
    return runs


FIGURE = re.compile(r"(\w+)=([-+.\d][^ ]*(?: ?\(sigma [^)]*\))?)")


def read_output(path, run):
    """Figures the run printed, its netlists, and the error that stopped it if any."""
    if not path.is_file():
        raise InputError(f"{path}: missing")
    figures = {}
    netlist = None
    error = None
    head = f"{run['bench']} {run['corner']}"
    for line in path.read_text().splitlines():

        # take the netlists from the closing line and the figures from the run's own line
        if line.startswith("Not a sign-off. "):
            netlist = line.removeprefix("Not a sign-off. ").split("; runs in")[0]
            netlist = netlist[0].lower() + netlist[1:]
        elif line.startswith(head) and ": " in line:
            body = line.split(": ", 1)[1]
            items = body.split(", ")
            matches = [FIGURE.fullmatch(item) for item in items]
            if all(matches):
                figures.update(match.groups() for match in matches)
            else:
                error = body.split("; see ")[0]

    # treat a silent clean exit as a broken record, not as a failed run
    if not figures and error is None:
        if run["exit"] == 0:
            raise InputError(f"{path}: no figures and no error from a run that exited cleanly")
        error = f"signoff sim exited with {run['exit']} and printed no figure"
    if netlist is None and error is None:
        raise InputError(f"{path}: no line naming the netlists")
    return figures, netlist, error


def read_values(path):
    """Row values of one run, a list for each row."""
    if not path.is_file():
        raise InputError(f"{path}: missing")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise InputError(f"{path}: unexpected columns {reader.fieldnames}")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise InputError(f"{path}: row {line['row']} has no number: {line['value']!r}") from None
            values.setdefault(line["row"], []).append((value, line["netlist"], line["where"]))
    return values


def expected_rows(rows, run):
    """Rows that judge this run's bench at its corner and speed."""
    names = []
    for name, row in rows.items():
        if row["figure"].split(".")[0] != run["bench"] or row.get("stretch"):
            continue
        if "corners" in row and run["corner"] not in row["corners"]:
            continue
        if "samples" in row and run["samples"] == 0:
            continue
        speeds = row.get("at", {}).get("speed")
        if speeds is not None and run["speed"] is not None:
            speeds = speeds if isinstance(speeds, list) else [speeds]
            if run["speed"] not in speeds:
                continue
        names.append(name)
    return names


def margin(row, value):
    """Distance inside the limit, negative when missed."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
        if "min" not in row and value < 0:
            sides.append(value)
    return min(sides)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if "unit" in row else "")


def judge(runs, folder, rows):
    """One line for each row and run, the other figures, and the failures."""
    judged = []
    others = {}
    failures = []
    for run in runs:

        # read what the run printed and keep the figures with a unit
        figures, netlist, error = read_output(folder / f"{run['run']}.txt", run)
        run["netlist"] = netlist or "no netlist"
        if error is not None:
            failures.append((run, None, run["netlist"], f"the run failed ({error})"))
        if figures:
            others[run["run"]] = {
                name: value for name, value in figures.items()
                if name.endswith(UNIT_SUFFIXES) or EXTRA_FIGURES.fullmatch(name)
            }

        # judge each row that applies by its worst value
        values = read_values(folder / run["run"] / "spec" / "values.csv") if error is None else {}
        for name in expected_rows(rows, run):
            row = rows[name]
            if name not in values:
                judged.append({"row": name, "run": run, "value": None, "result": "no figure"})
                if error is None:
                    failures.append((run, name, run["netlist"], "no figure"))
                continue
            worst, netlist, where = min(values[name], key=lambda entry: margin(row, entry[0]))
            result = "met" if margin(row, worst) >= 0 else "missed"
            entry = {"row": name, "run": run, "value": worst, "count": len(values[name]), "netlist": netlist,
                     "where": where, "result": result}
            judged.append(entry)
            if result == "missed":
                failures.append((run, name, netlist, f"{worst:.4g} {row.get('unit', '')}, limit {limit_text(row)}"))
    return judged, others, failures


def speed_text(speed):
    return SPEED_NAMES.get(speed, f"speed {speed}")


def run_title(run):
    return run["corner"] if run["speed"] is None else f"{run['corner']} {speed_text(run['speed'])}"


def figure_text(entry):
    if entry["value"] is None:
        return "none"
    text = f"{entry['value']:.4g}"
    if entry["count"] > 1:
        text += f" (worst of {entry['count']})"
    if "sigma of" in entry["where"]:
        text += f" ({entry['where'].split(', ', 1)[1]})"
    return text


def render(runs, judged, others, failures, corners, rows):
    sampled = sorted({(run["bench"], run["samples"]) for run in runs if run["samples"]})
    lines = [
        "# Crossing corners",
        "",
        "<!-- Generated by homad/crossings.py (make crossings) from the outputs of the runs. "
        "Edits are lost on the next run. -->",
        "",
        "The sign-off corners pair slow transistors with the low supply and worst-case passives, and fast "
        "transistors with the high supply and best-case passives. Before the corners count as closed, each block's "
        "shortest bench also runs once at the crossings that the supply range (1.08 to 1.32 V) and the temperature "
        "range (-40 to 85 C) allow, and with the passives set against the transistors. These runs are made by hand "
        "with make crossings and never in CI. A bench with a speed parameter runs at both speeds (fast and slow), "
        "and a dash in the speed column marks a bench without one.",
        "",
    ]
    for bench, samples in sampled:
        lines += [f"The {bench} bench runs {samples} mismatch samples only, so its sigma is a coarse estimate, "
                  "and the sign-off row still takes the number of samples that it states.", ""]
    lines += [
        "Every figure below names the run that made it (bench, corner, speed) and the netlists that the run "
        "simulated. A row figure is compared with its limit in the sign-off configuration.",
        "",
        "## Running",
        "",
        "Run make crossings from the project root. It simulates two runs at a time, each on one thread, and "
        "then writes this page again from the outputs of all the runs. The runs are kept in build/crossings, "
        "or in the folder that you give as CROSSINGS_DIR, under the name BENCH-CORNER-speedN, or BENCH-CORNER "
        "for a bench without a speed parameter. If one bench broke while its circuit was being edited, you "
        "can run that bench again alone and keep the other runs:",
        "",
        "```",
        "python3 -m homad.crossings run build/crossings --bench thresholds",
        "python3 -m homad.crossings write build/crossings doc/crossings.md",
        "```",
        "",
        "## Corners",
        "",
        "| Corner | Crossing | Process | VDD (V) | Temperature (C) | Resistors | Capacitors |",
        "|---|---|---|---|---|---|---|",
    ]
    used = list(dict.fromkeys(run["corner"] for run in runs))
    for name in used:
        corner = corners[name]
        lines.append(f"| {name} | {CORNER_NOTES.get(name, '-')} | {corner['process']} | {corner['vdd']:g} | "
                     f"{corner['temp']:g} | {corner.get('res', '-')} | {corner.get('cap', '-')} |")

    # state the bench parameters once where every corner shares them
    settings = [corners[name].get("params", {}) for name in used]
    if settings[0] and all(setting == settings[0] for setting in settings):
        text = ", ".join(f"{key} = {value:g}" for key, value in settings[0].items())
        lines += ["", f"Every corner sets the same bench parameters: {text}."]
    elif any(settings):
        lines.append("")
        for name, setting in zip(used, settings):
            text = ", ".join(f"{key} = {value:g}" for key, value in setting.items()) or "none"
            lines.append(f"- {name} parameters: {text}")

    # list the failures ahead of the full tables
    lines += ["", "## Failures", ""]
    if failures:
        lines += ["| Bench | Corner | Speed | Row | Netlist | What failed |", "|---|---|---|---|---|---|"]
        for run, name, netlist, text in failures:
            lines.append(f"| {run['bench']} | {run['corner']} | {speed_text(run['speed'])} | {name or '-'} | "
                         f"{netlist} | {text} |")
    else:
        lines.append("Every run completed and every row was met.")

    lines += ["", "## Rows", "",
              "| Row | Limit | Bench | Corner | Speed | Figure | Unit | Netlist | Result |",
              "|---|---|---|---|---|---|---|---|---|"]
    for entry in sorted(judged, key=lambda entry: list(rows).index(entry["row"])):
        row = rows[entry["row"]]
        run = entry["run"]
        netlist = entry.get("netlist", run["netlist"])
        lines.append(f"| {entry['row']} | {limit_text(row)} | {run['bench']} | {run['corner']} | "
                     f"{speed_text(run['speed'])} | {figure_text(entry)} | {row.get('unit', '')} | "
                     f"{netlist} | {entry['result']} |")

    # give each bench one table of its other figures, a column a run
    lines += ["", "## Other figures", "",
              "These figures have no row. Each column is one run of the bench in the heading, and a range "
              "gives the least and greatest value that the run printed (sigma over the samples in parentheses)."]
    for bench in dict.fromkeys(run["bench"] for run in runs):
        bench_runs = [run for run in runs if run["bench"] == bench and run["run"] in others]
        names = list(dict.fromkeys(name for run in bench_runs for name in others[run["run"]]))
        names = [name for name in names if not any(row["figure"] == f"{bench}.{name}" for row in rows.values())]
        if not names:
            continue
        lines += ["", f"### {bench}", ""]
        netlists = sorted({run["netlist"] for run in bench_runs})
        lines.append(f"Netlists: {'; '.join(netlists)}.")
        lines.append("")
        lines.append("| Figure | " + " | ".join(run_title(run) for run in bench_runs) + " |")
        lines.append("|---" * (len(bench_runs) + 1) + "|")
        for name in names:
            cells = [others[run["run"]].get(name, "none") for run in bench_runs]
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def write(folder, output, config, root):
    folder = Path(folder)
    corners, rows = load_config(config, Path(root))
    runs = read_manifest(folder)
    for run in runs:
        if run["corner"] not in corners:
            raise InputError(f"{folder / MANIFEST}: corner {run['corner']} is not in {config}")
    judged, others, failures = judge(runs, folder, rows)
    text = render(runs, judged, others, failures, corners, rows)
    Path(output).write_text(text)
    print(f"crossings: wrote {output}, {len(judged)} row figures, {len(failures)} failures", flush=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m homad.crossings")
    commands = parser.add_subparsers(dest="command", required=True)
    run_parser = commands.add_parser("run", help="simulate every bench at every crossing corner")
    run_parser.add_argument("folder")
    run_parser.add_argument("--config", default=CONFIG)
    run_parser.add_argument("-j", "--jobs", type=int, default=2)
    run_parser.add_argument("--bench", action="append", help="run only this bench again, keeping the others' runs")
    write_parser = commands.add_parser("write", help="write the record from the runs")
    write_parser.add_argument("folder")
    write_parser.add_argument("output")
    write_parser.add_argument("--config", default=CONFIG)
    write_parser.add_argument("--root", default=".")
    options = parser.parse_args(arguments)

    try:
        if options.command == "run":
            run_all(options.folder, options.config, options.jobs, options.bench)
        else:
            write(options.folder, options.output, options.config, options.root)
    except (InputError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
