# Simulation budget of a CI run

import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

from whichfirst import spice

# The architecture's budget: core-minutes of simulation, and minutes of a CI run
SIMULATION_LIMIT = 90.0
PROJECTION_LIMIT = 60.0
WIDE_LIMIT = 45.0
WIDE_CORES = 8
PROJECTED_CORES = 2

# Rows of signoff/pending that hold each miss open
ROWS = {"simulation": "plan:budget:simulation", "projection": "plan:budget:projection",
        "wall": "plan:budget:wall"}


class BudgetError(RuntimeError):
    pass


def read_ledger(folder):
    """Runs and core-seconds of each bench in the ledger files of folder."""
    folder = Path(folder)
    files = sorted(folder.glob("*.tsv")) if folder.is_dir() else []
    if not files:
        raise BudgetError(f"{folder}: no simulation ledger, so no bench recorded its runs")
    benches = defaultdict(lambda: [0, 0.0])
    for path in files:
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            fields = line.split("\t")
            try:
                bench, _, runs, seconds = fields
                runs, seconds = int(runs), float(seconds)
            except ValueError:
                raise BudgetError(f"{path}:{number}: not 'bench corner runs seconds': "
                                  f"{line!r}") from None
            if runs < 0 or not math.isfinite(seconds) or seconds < 0:
                raise BudgetError(f"{path}:{number}: negative or garbled count {line!r}")
            benches[bench][0] += runs
            benches[bench][1] += seconds
    return {bench: tuple(totals) for bench, totals in sorted(benches.items())}


def shell_seconds(text):
    """User plus system seconds of a line of bash's times, such as '1m2.5s 0m0.25s'."""
    parts = text.split()
    if len(parts) != 2:
        raise BudgetError(f"children's times {text!r} are not two 'XmY.YYYs' fields")
    total = 0.0
    for part in parts:
        match = re.fullmatch(r"(\d+)m(\d+(?:\.\d+)?)s", part)
        if not match:
            raise BudgetError(f"children's time {part!r} is not 'XmY.YYYs'")
        total += 60 * int(match.group(1)) + float(match.group(2))
    return total


def pending_keys(path):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: pending list missing")
    return {line.split()[0] for line in path.read_text().splitlines()
            if line.strip() and not line.startswith("#")}


def figures(ledger, wall, children, cores):
    """Simulation and other work in core-minutes, and the projected minutes on 2 cores."""
    if wall <= 0 or children < 0 or cores < 1:
        raise BudgetError(f"wall {wall} s, children {children} s and {cores} cores are not a run")
    simulation = sum(seconds for _, seconds in ledger.values()) / 60
    if children / 60 < simulation:
        raise BudgetError(f"the children's {children:.0f} CPU seconds are fewer than the "
                          f"{simulation * 60:.0f} of simulation, so they are not this run's")
    other = children / 60 - simulation
    projection = max((simulation + other) / PROJECTED_CORES, wall / 60)
    return {"simulation": simulation, "other": other, "projection": projection,
            "wall": wall / 60, "cores": cores}


def misses(values):
    found = []
    if values["simulation"] > SIMULATION_LIMIT:
        found.append(("simulation", f"simulation {values['simulation']:.1f} core-minutes, over "
                                    f"{SIMULATION_LIMIT:g}"))
    if values["projection"] > PROJECTION_LIMIT:
        found.append(("projection", f"projected {values['projection']:.1f} minutes on "
                                    f"{PROJECTED_CORES} cores, over {PROJECTION_LIMIT:g}"))
    if values["cores"] >= WIDE_CORES and values["wall"] > WIDE_LIMIT:
        found.append(("wall", f"{values['wall']:.1f} minutes on {values['cores']} cores, over "
                              f"{WIDE_LIMIT:g}"))
    return found


def report(ledger, values):
    lines = [f"{'bench':28s} {'runs':>6s} {'core-min':>9s} {'s a run':>8s}"]
    for bench, (runs, seconds) in ledger.items():
        each = f"{seconds / runs:8.2f}" if runs else f"{'-':>8s}"
        lines.append(f"{bench:28s} {runs:6d} {seconds / 60:9.2f} {each}")
    runs = sum(count for count, _ in ledger.values())
    lines += [
        f"{'all benches':28s} {runs:6d} {values['simulation']:9.2f}",
        f"other work: {values['other']:.1f} core-minutes (all children's CPU less simulation)",
        f"projected wall time on {PROJECTED_CORES} cores: {values['projection']:.1f} minutes "
        f"(simulation {values['simulation']:.1f} and other work {values['other']:.1f} "
        f"core-minutes over {PROJECTED_CORES}, at least the {values['wall']:.1f} minutes of "
        f"this run on {values['cores']} cores)",
        f"limits: simulation {SIMULATION_LIMIT:g} core-minutes, projection "
        f"{PROJECTION_LIMIT:g} minutes, {WIDE_LIMIT:g} minutes on {WIDE_CORES} cores",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m whichfirst.budget",
        description="Print the ngspice runs and core-minutes of each bench from the simulation "
                    "ledger, and the projected wall time of the run on 2 cores. A miss of the "
                    "budget that signoff/pending does not list fails.")
    parser.add_argument("--ledger", default=spice.LEDGER, help="folder of the ledger files")
    parser.add_argument("--wall", type=float, required=True, help="wall seconds of the run")
    parser.add_argument("--children", required=True,
                        help="the children's line of bash's times, user and system")
    parser.add_argument("--cores", type=int, required=True, help="cores of this machine")
    parser.add_argument("--pending", default="signoff/pending", help="the pending list")
    args = parser.parse_args(argv)

    try:
        ledger = read_ledger(args.ledger)
        values = figures(ledger, args.wall, shell_seconds(args.children), args.cores)
        listed = pending_keys(args.pending)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(ledger, values)))
    status = 0
    for kind, text in misses(values):
        if ROWS[kind] in listed:
            print(f"miss: {text}, listed as {ROWS[kind]}")
        else:
            print(f"miss: {text}, and signoff/pending has no row {ROWS[kind]}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
