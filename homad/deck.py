"""Block decks run from a command bench"""

import re
import subprocess
import sys
from pathlib import Path

from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def expand(path, folder):
    """Inline the project files that a deck includes, with $ROOT resolved and the logic linked into folder."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such deck or include")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            # an include is taken beside the file, else from the project's root
            beside = (path.parent / match[1]).resolve()
            lines += expand(beside if beside.is_file() else ROOT / match[1], folder)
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


def run(name, body, folder, header, netlist):
    """Run a deck body under the run's header and cell netlist in its own folder; returns the folder and log text."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = [f"* HOMAD {name}", f'.include "{header}"', f'.include "{netlist}"'] + body
    (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
    print(f"running {name}", flush=True)

    # keep ngspice's notes apart, because they can land in the middle of a line that the deck echoes
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as notes:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=notes)
    text = (folder / f"{name}.log").read_text(errors="replace")
    both = text + "\n" + (folder / f"{name}.err").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*error", both) or "simulation interrupted" in both.lower():
        raise MeasurementError(f"ngspice failed in {name}; see {folder / (name + '.log')} and {name}.err")
    return folder, text


def bench(name, folder, header, netlist, changes=None):
    """Run benches/NAME.sp without its title line, each (pattern, replacement) of changes applied once."""
    lines = expand(ROOT / "benches" / f"{name}.sp", Path(folder))[1:]
    text = "\n".join(lines)
    for pattern, replacement in (changes or []):
        text, count = re.subn(pattern, replacement, text, count=1, flags=re.M)
        if count != 1:
            raise MeasurementError(f"{name}: no line matches {pattern!r}")
    return run(name, text.splitlines(), folder, header, netlist)


def figures(text):
    """Every 'name = number' line of a log, each name with the list of its values in order."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match[1].lower(), []).append(float(match[2]))
    return found


def figure(found, name, deck, count=1):
    """The values of one figure, which must be printed exactly count times."""
    values = found.get(name.lower(), [])
    if len(values) != count:
        raise MeasurementError(f"{deck} printed {name} {len(values)} times, {count} expected")
    return values if count > 1 else values[0]


def report(figures):
    """Print figures as the sign-off reads them."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def command(main, bench):
    """Run a command bench's main; a figure that cannot be measured fails the run."""
    try:
        main()
    except MeasurementError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)
