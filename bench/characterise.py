# Characterisation benchmark, reused sessions against fresh ones

import argparse
import json
import os
import shutil
import sys
import time
from pathlib import Path

from whichfirst import characterise, kitlib, spice

CELL = "whf_celem2_1"
OUT = "build/bench/characterise"

# Largest relative difference allowed between the two ways' delay and transition tables
AGREEMENT = 1e-3

# Compare a figure within 1 fs of zero as if it were 1 fs, so that a delay near zero is
# not held to a share of nothing
FLOOR = 1e-15


# Fresh ngspice processes

class FreshSession:
    """Stands in for a characteriser session. Every run starts its own ngspice process,
    which loads the deck and the models and is closed at the next run or the job's end."""

    def __init__(self, folder, setup, text, name):
        self.folder, self.setup, self.text, self.name = Path(folder), setup, text, name
        self.runs = 0
        self.current = None

    @property
    def deck(self):
        return self.current.deck if self.current else self.folder / f"{self.name}.sp"

    @property
    def log_path(self):
        return self.current.log_path if self.current else self.folder / f"{self.name}.log"

    def run(self, case, **options):
        self.close()
        self.current = spice.Session(self.folder, self.setup, self.text,
                                     f"{self.name}_{self.runs + 1:03d}", characterise.BENCH)
        self.runs += 1
        return self.current.run(case, **options)

    def measure(self, case, lines, may_fail=()):
        return self.current.measure(case, lines, may_fail)

    def close(self):
        if self.current:
            self.current.close()
            self.current = None


_OPEN = []


def fresh_session(job, found, corner):
    """The job's stand-in for characterise.session, with the same deck."""
    folder = Path(job.folder) / f"worker{os.getpid()}" / f"{job.cell}_{corner.name}"
    setup = spice.own_setup(corner, folder)
    netlist = Path(job.netlist)
    if not netlist.is_file():
        raise characterise.CharacteriseError(f"{netlist}: extracted netlist missing, run "
                                             f"signoff extract signoff/whichfirst.toml {job.cell}")
    try:
        spice.check_ports(netlist, job.cell, found.ports)
    except spice.SpiceError as error:
        raise characterise.CharacteriseError(str(error)) from None
    text = characterise.deck_text(found, corner, setup.header, netlist)
    stand_in = FreshSession(folder, setup, text, job.group.split("/", 2)[2].replace("/", "_"))
    _OPEN.append(stand_in)
    return stand_in


def fresh_job(job):
    """characterise.run_job with a new ngspice process for every run."""
    shared = characterise.session
    characterise.session = fresh_session
    try:
        return characterise.run_job(job)
    finally:
        characterise.session = shared
        while _OPEN:
            _OPEN.pop().close()


# Figures

def table_points(found, corners):
    """Table points, passive points and leakage states of the cell at the corners."""
    count = 0
    for corner in corners:
        sheet = characterise.grid(str(kitlib.path(corner)))
        count += len(found.delay_edges()) * len(sheet.slews) * len(sheet.loads)
        count += len(found.passive_edges()) * len(sheet.passive_slews)
        count += len(found.states)
    return count


def ledger(folder):
    """Runs, processes started, and ngspice core-seconds of loading and of running, from the
    ledger rows of folder. A session writes a row of no runs once it has loaded its deck."""
    runs, processes, loading, running = 0, 0, 0.0, 0.0
    for path in sorted(Path(folder).glob("*.tsv")):
        for line in path.read_text().splitlines():
            _, _, count, seconds = line.split("\t")
            if int(count):
                runs += int(count)
                running += float(seconds)
            else:
                processes += 1
                loading += float(seconds)
    return runs, processes, loading, running


def characterise_way(name, runner, found, corners, workers, out):
    """Characterise the cell at corners with runner in its own run folder and ledger."""
    folder = Path(out) / name
    shutil.rmtree(folder, ignore_errors=True)
    ledger_folder = folder / "ledger"
    os.environ["WHICHFIRST_LEDGER"] = str(ledger_folder)
    print(f"{name}: characterising {CELL} at {' '.join(corners)} on {workers} "
          f"worker{'s' if workers != 1 else ''} in {folder}, load average "
          f"{os.getloadavg()[0]:.2f}", flush=True)

    # Time the whole way, worker pool included
    started = time.perf_counter()
    jobs = characterise.jobs([CELL], corners, folder / "work")
    results, runs, _ = characterise.run_jobs(jobs, workers, runner)
    wall = time.perf_counter() - started

    # Write each corner's figures
    tables = {}
    for corner in corners:
        sheet = characterise.grid(str(kitlib.path(corner)))
        tables[corner] = characterise.assemble(found, corner, results, sheet)
        path = folder / f"{CELL}.{corner}.json"
        path.write_text(json.dumps(tables[corner], indent=1, sort_keys=True) + "\n")

    counted, processes, loading, running = ledger(ledger_folder)
    if counted != runs:
        raise characterise.CharacteriseError(f"{name}: the ledger holds {counted} runs, the "
                                             f"jobs reported {runs}")
    print(f"{name}: {wall:.1f} s wall, {runs} ngspice runs, {processes} ngspice processes "
          f"started, {loading + running:.1f} ngspice core-seconds ({loading:.1f} loading), "
          f"load average {os.getloadavg()[0]:.2f}", flush=True)
    return {"tables": tables, "wall": wall, "runs": runs, "processes": processes}


def differences(found, first, second):
    """Largest relative difference of delay, transition and supply energy between two
    ways, with the table point where it falls."""
    worst = {kind: (0.0, "") for kind in ("delay", "transition", "energy")}

    def compare(kind, a, b, where):
        share = abs(b - a) / max(abs(a), FLOOR)
        if share > worst[kind][0]:
            worst[kind] = (share, where)

    for corner, figures in first.items():
        for edge in found.delay_edges():
            points, others = figures["edges"][edge.name], second[corner]["edges"][edge.name]
            for point, values in points.items():
                where = f"{corner} {edge.name} point {point}"
                compare("energy", values["supply"], others[point]["supply"], where)
                for pin in found.outputs:
                    if pin not in values:
                        continue
                    if pin not in others[point]:
                        raise characterise.CharacteriseError(f"{where}: {pin} switches in "
                                                             f"one way only")
                    for index, kind in enumerate(("delay", "transition")):
                        compare(kind, values[pin][index], others[point][pin][index],
                                f"{where} {pin}")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"Characterise {CELL} at the corners of the limits file twice, with the "
                    f"characteriser's reused sessions and with a fresh ngspice process for "
                    f"every run, and compare wall times and tables.")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)

    try:
        corners = [corner.name for corner in spice.corners()]
        found = characterise.model(CELL)
        print(f"bench: {CELL} at {' '.join(corners)}, {table_points(found, corners)} table "
              f"points, {len(os.sched_getaffinity(0))} cores", flush=True)
        reused = characterise_way("reused", characterise.run_job, found, corners,
                                  args.workers, args.out)
        fresh = characterise_way("fresh", fresh_job, found, corners, args.workers, args.out)
        worst = differences(found, reused["tables"], fresh["tables"])
    except (characterise.CharacteriseError, spice.SpiceError, kitlib.KitLibError) as error:
        print(f"bench: {error}", file=sys.stderr, flush=True)
        return 1

    # Report the ratio and the agreement
    print(f"bench: wall time fresh over reused {fresh['wall'] / reused['wall']:.2f}, "
          f"{fresh['wall'] / fresh['runs']:.3f} s against {reused['wall'] / reused['runs']:.3f} s "
          f"a run", flush=True)
    for kind, (share, where) in worst.items():
        if share:
            print(f"bench: largest {kind} difference {share * 100:.4f} % at {where}", flush=True)
        else:
            print(f"bench: {kind} identical at every table point", flush=True)
    failed = [kind for kind in ("delay", "transition") if worst[kind][0] > AGREEMENT]
    if failed:
        print(f"bench: {' and '.join(failed)} tables differ by more than "
              f"{AGREEMENT * 100:g} %", file=sys.stderr, flush=True)
        return 1
    print(f"bench: delay and transition tables agree within {AGREEMENT * 100:g} %", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
