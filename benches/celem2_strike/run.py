#!/usr/bin/env python3
# whf_celem2_1 node strike study

import argparse
import hashlib
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from benches.celem2_strike import strike
from whichfirst import spice

ROOT = Path(__file__).resolve().parents[2]
BENCH = "celem2_strike_study"
CELL = strike.CELL
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
ALWAYS_ON_CDL = Path(__file__).resolve().parent / "always_on_keeper.cdl"
RUN_FOLDER = ROOT / "build" / "celem2_strike"
ALWAYS_ON_FOLDER = "always_on_keeper"
REPORT = ROOT / "reports" / "upset" / "celem2_node_strike.md"
CORNER = "tt"

Q_LIMIT = strike.Q_LIMIT
T_STRIKE = strike.T_STRIKE
T_CHECK = strike.T_CHECK
TAU_RISE = spice.STRIKE_RISE
TAU_FALL = spice.STRIKE_FALL
CHARGE_TOLERANCE = strike.CHARGE_TOLERANCE
GLITCH_RESOLUTION = 1e-15
CRITICAL_RESOLUTION = 0.5e-15
JOBS = 3
LOAD = "5 fF"
NODES = strike.NODES
DESIGNS = {"conditional": CDL, "always-on": ALWAYS_ON_CDL}


def agreeing(state):
    return state["A"] == state["B"]


@dataclass
class Result:
    state: spice.State
    node: str
    charge: float
    injected: float
    upset: bool
    width: float
    final_cn: float
    peak_current: float
    seconds: float


# Searches

class Search:
    """One state and node of one design in its own ngspice session, its charge a parameter."""

    def __init__(self, design, state, node, folder, corner):
        self.design, self.state, self.node = design, state, node
        self.case = strike.Case("1", state, node, "q")
        self.folder = Path(folder) / f"{design}_{state.key}_{node.lower()}"
        self.setup = spice.own_setup(corner, self.folder)
        netlist = self.folder / f"{CELL}.spice"
        netlist.write_text(spice.schematic(CELL, DESIGNS[design]))
        positive = self.case.sign() > 0
        body = [".param q=0", f"VDD vdd 0 {corner.vdd:g}",
                *strike.case_lines(self.case, spice.cell_ports(CELL, ROOT / spice.CONFIG),
                                   corner.vdd),
                spice.measure_peak("peak", f"VS{self.case.tag}", 0, strike.T_STOP, positive)]
        text = spice.deck(f"{CELL} {design}, {state.label}, strike on {node}", self.setup,
                          [netlist], body, strike.STEPS, strike.T_STOP)
        self.session = spice.Session(self.folder, self.setup, text, "strike", BENCH, strike.STEPS,
                                     strike.T_STOP)
        self.runs = []

    def close(self):
        self.session.close()

    def run(self, charge):
        name = f"{charge * 1e15:.3f}fC"
        result = self.session.run(name, {"q": charge}, [f"q_{self.case.tag}", "peak"],
                                  wave=strike.waves(self.case))
        outcome = strike.judge(self.case, charge, result.values, result.wave,
                               self.setup.corner.vdd, self.session.deck)
        found = Result(state=self.state, node=self.node, charge=charge,
                       injected=outcome.injected, upset=outcome.upset, width=outcome.width,
                       final_cn=outcome.final_cn, peak_current=abs(result.values["peak"]),
                       seconds=result.seconds)
        self.runs.append(found)
        return found


def glitches(result):
    return result.upset or result.width > 0


def flips(result):
    return result.upset


def bisection_steps(resolution, limit=Q_LIMIT):
    return math.ceil(math.log2(limit / resolution))


def bisect_charge(hits, steps, name, limit=Q_LIMIT):
    """Bracket of the least charge that hits after steps halvings, None if the limit misses."""
    def verdict(charge):
        answer = hits(charge)
        if not isinstance(answer, bool):
            raise ValueError(f"{name}: run at {charge * 1e15:.3f} fC gave {answer!r}, "
                             f"not a verdict")
        return answer

    if not verdict(limit):
        return None
    low, high = 0.0, limit
    for _ in range(steps):
        middle = (low + high) / 2
        if verdict(middle):
            high = middle
        else:
            low = middle
    return low, high


def search_charge(search, test, resolution, known=None):
    """Bracket of the least charge that meets test, and the runs it took."""
    first = len(search.runs)

    # Take a case that already ran instead of running it again
    def hits(charge):
        if known is not None and known.charge == charge:
            return test(known)
        result = search.run(charge)
        print(f"  {search.design} {search.state.label} {search.node} {charge * 1e15:8.3f} fC "
              f"{'hit' if test(result) else 'clear'} ({result.seconds:.1f} s)", flush=True)
        return test(result)

    name = f"{search.design} {search.state.label} {search.node}"
    bracket = bisect_charge(hits, bisection_steps(resolution), name)
    return bracket, search.runs[first:]


def study_task(design, state, node, folder, corner):
    """The 500 fC case of one state and node, then the search that the case calls for."""
    search = Search(design, state, node, folder, corner)
    try:
        at_limit = search.run(Q_LIMIT) if design == "conditional" else None
        if agreeing(state) and node == "CN":
            return at_limit, ("glitch", search_charge(search, glitches, GLITCH_RESOLUTION,
                                                      at_limit))
        if not agreeing(state) and node in ("CN", "CNB"):
            return at_limit, (design, search_charge(search, flips, CRITICAL_RESOLUTION,
                                                    at_limit))
        return at_limit, None
    finally:
        search.close()


def run_all(tasks, jobs):
    """Results of the calls in tasks, in order, at most jobs at a time."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(task) for task in tasks]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


# Report

def describe_width(result):
    if result.upset:
        return "permanent"
    if result.width == 0:
        return "none"
    if math.isinf(result.width):
        return "not recovered"
    return f"{result.width * 1e12:.0f} ps"


def describe_charge(bracket):
    if bracket is None:
        return f"none up to {Q_LIMIT * 1e15:.0f} fC"
    return f"{bracket[1] * 1e15:.1f}"


def write_report(results, searches, critical, hashes, corner, jobs=JOBS):
    review = next(r for r in results if r.node == "CN" and r.state.key == "a1b1cn0")
    review_mirror = next(r for r in results if r.node == "CN" and r.state.key == "a0b0cn1")
    agreeing_upsets = [r for r in results if agreeing(r.state) and r.upset]
    held_upsets = [r for r in results if not agreeing(r.state) and r.upset]
    amplitude = Q_LIMIT / (TAU_FALL - TAU_RISE)
    peak = review.peak_current
    critical_steps = bisection_steps(CRITICAL_RESOLUTION)
    critical_step = Q_LIMIT / 2 ** critical_steps

    lines = [
        "<!-- Generated by benches/celem2_strike/run.py. Do not edit by hand. -->",
        "# Strikes on the C-element node of whf_celem2_1",
        "",
        "This study strikes the C-element node CN, the keeper node CNB and the output Y "
        "of the modified C-element whf_celem2_1 one at a time. In the latch, A and B are the "
        "pre-latch nodes Q1 and Q3 and Y is Q. The separate inverter chain that drives Q_N "
        "from CN is not part of this cell and was not simulated.",
        "",
        "The cell holds CN with a conditional keeper. The keeper inverter drives CNB, and CNB "
        "gates one device in series with each keeper input device (MPKA, MPKB, MNKA, MNKB). "
        "While the inputs disagree, the input at 0 holds a high CN and the input at 1 holds a "
        "low CN. While they agree, the keeper has no path to the rail that the input stacks "
        "do not drive. The held-state critical charge is compared with the previous cell, "
        "whose weak keeper inverter (MPKW, MNKW, L = 0.5 um) drove CN from CNB at all times.",
        "",
        "## Setup",
        "",
        "You regenerate this report with the following command from the repository root.",
        "",
        "```",
        "$PYTHON_EXE benches/celem2_strike/run.py",
        "```",
        "",
        "The runner builds its decks with the simulation module whichfirst.spice and the "
        "strike fragments of benches/celem2_strike/strike.py. Each state and struck node of a "
        "design gets its own folder under build/celem2_strike/, with one deck in which the "
        "charge is a parameter, and one ngspice session that loads it once and runs the "
        f"{Q_LIMIT * 1e15:.0f} fC case and the search of that state and node with alterparam. "
        f"Up to {jobs} sessions run at a time, each with one thread. The deck and the session "
        "log, which holds every command sent, stay in each folder with the waveform of every "
        "run. The runner prints the ngspice core-seconds of each run on the console.",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Netlist | cells/whf_celem2_1/whf_celem2_1.cdl, hand schematic, no extraction, "
        f"SHA-256 {hashes['conditional'][:16]} |",
        f"| Previous cell | benches/celem2_strike/always_on_keeper.cdl, hand schematic, "
        f"SHA-256 {hashes['always-on'][:16]} |",
        f"| Models | cornerMOSlv.lib section {corner.section} with the kit's OSDI models (PSP) |",
        f"| Corner | {corner.process}, {corner.vdd:g} V, {corner.temp:g} C |",
        f"| Load on Y | {LOAD} |",
        f"| Pulse | double exponential, rise {TAU_RISE * 1e12:.0f} ps, "
        f"fall {TAU_FALL * 1e12:.0f} ps, at {T_STRIKE * 1e9:.0f} ns |",
        f"| Charge | {Q_LIMIT * 1e15:.0f} fC, simulated peak current {peak * 1e3:.2f} mA |",
        f"| Time step | at most {strike.STEPS.fine * 1e12:g} ps while the pulse lasts "
        f"({T_STRIKE * 1e9:g} ns to "
        f"{spice.strike_window(T_STRIKE)[1] * 1e9:g} ns), at most "
        f"{strike.STEPS.coarse * 1e12:g} ps elsewhere |",
        f"| Upset | Y on the wrong side of VDD/2 at {(T_CHECK - T_STRIKE) * 1e9:.0f} ns "
        f"after the strike |",
        "| Glitch width | first crossing of VDD/2 toward the wrong rail to the last return |",
        "",
        "The polarity pushes the struck node toward the other rail. The injected charge is "
        "read back from an INTEG measurement on a 0 V source in series with the pulse and "
        f"must match the set charge to {CHARGE_TOLERANCE * 100:.1f} %. A positive charge in "
        "the table flows into the node. A held state with "
        "disagreeing inputs is set by driving both inputs to the value that gives the wanted CN "
        "and then moving one input at 200 ps. The runner checks Y and CN just before the strike.",
        "",
        "## Results",
        "",
        "| A | B | CN before | Struck node | Injected (fC) | Upset | Glitch on Y | Final CN (V) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for r in results:
        lines.append(f"| {r.state['A']} | {r.state['B']} | {r.state['CN']} | {r.node} | "
                     f"{r.injected * 1e15:+.1f} | {'yes' if r.upset else 'no'} | "
                     f"{describe_width(r)} | {r.final_cn:.3f} |")

    lines += [
        "",
        "## Held-state critical charge",
        "",
        "The critical charge of a held state is the least charge of the same pulse, on CN or "
        f"on CNB, that leaves Y wrong {(T_CHECK - T_STRIKE) * 1e9:.0f} ns after the strike. "
        f"The search runs {Q_LIMIT * 1e15:.0f} fC first. If that flips Y, it halves the "
        f"interval from 0 to {Q_LIMIT * 1e15:.0f} fC {critical_steps} times, so the table "
        f"gives a charge that flips Y, and {critical_step * 1e15:.2f} fC less leaves Y right. "
        f"A state that {Q_LIMIT * 1e15:.0f} fC does not flip has no critical charge in this "
        "range.",
        "",
        "| A | B | CN before | Struck node | Conditional keeper (fC) | Always-on keeper (fC) |",
        "|---|---|---|---|---|---|",
    ]
    for state in spice.states(CELL, ROOT / "cells"):
        for node in ("CN", "CNB"):
            if agreeing(state):
                continue
            new, _ = critical[("conditional", state, node)]
            old, _ = critical[("always-on", state, node)]
            lines.append(f"| {state['A']} | {state['B']} | {state['CN']} | {node} | "
                         f"{describe_charge(new)} | {describe_charge(old)} |")

    lines += [
        "",
        "## Least charge on CN that glitches Y",
        "",
        f"In the agreeing states the search runs by bisection between 0 and "
        f"{Q_LIMIT * 1e15:.0f} fC to {GLITCH_RESOLUTION * 1e15:.0f} fC. The run count excludes "
        f"the {Q_LIMIT * 1e15:.0f} fC case above.",
        "",
        "| A | B | CN before | Least charge (fC), clean to glitch | Runs |",
        "|---|---|---|---|---|",
    ]
    for state, (bounds, runs) in searches.items():
        if bounds is None:
            value = f"no glitch up to {Q_LIMIT * 1e15:.0f}"
        else:
            value = f"{bounds[0] * 1e15:.1f} to {bounds[1] * 1e15:.1f}"
        lines.append(f"| {state['A']} | {state['B']} | {state['CN']} | {value} | {len(runs)} |")

    lines += ["", "## The review's case", ""]
    lines.append(
        f"The review expected a peak current of about {amplitude * 1e3:.0f} mA. That figure "
        f"is the amplitude Q/(tau_fall - tau_rise) of the pulse, and the simulated peak is "
        f"{peak * 1e3:.2f} mA.")
    lines.append("")
    if review.upset or review_mirror.upset:
        lines.append(
            f"The case holds in full. With A = B = 1 and CN at 0, {Q_LIMIT * 1e15:.0f} fC on CN "
            f"leaves Y wrong at {(T_CHECK - T_STRIKE) * 1e9:.0f} ns ({describe_width(review)}), "
            f"and the mirrored state gives {describe_width(review_mirror)}.")
    elif glitches(review) or glitches(review_mirror):
        lines.append(
            f"The case holds as a glitch and not as an upset. With A = B = 1 and CN at 0, "
            f"{Q_LIMIT * 1e15:.0f} fC on CN holds Y on the wrong side of VDD/2 for "
            f"{describe_width(review)}, against the review's estimate of about 180 ps. "
            f"The keeper inverter flips CNB, which turns off the keeper path that held CN, but "
            f"no keeper path leads to the wrong rail while A = B, so the input stack restores CN "
            f"and Y returns. The mirrored state "
            f"(A = B = 0, CN at 1) glitches Y for {describe_width(review_mirror)}. Q_N is driven "
            f"from CN through its own two inverters, so it can be expected to glitch for about "
            f"as long, although that chain was not simulated here. The pre-latch node strikes "
            f"of the upset study do not cover this case.")
    else:
        lines.append(
            f"The case does not hold. {Q_LIMIT * 1e15:.0f} fC on CN does not move Y across VDD/2 "
            f"in either agreeing state.")
    lines.append("")
    if held_upsets:
        lines.append(
            f"With disagreeing inputs only the keeper holds CN, and {len(held_upsets)} of the "
            f"{sum(not agreeing(r.state) for r in results)} strikes in those states flip the "
            f"output for good. In the latch the inputs disagree while a struck Q1 or Q3 has not "
            f"yet recovered, and after an adjacent pair upset that leaves the pre-latch wrong "
            f"until the next write. A strike on CN or CNB in that time flips Q if it exceeds "
            f"the critical charge above.")
    else:
        lines.append("No strike in a held state with disagreeing inputs flipped the output.")
    keeper_strikes = [r for r in results if agreeing(r.state) and r.node == "CNB"]
    keeper_glitches = [r for r in keeper_strikes if glitches(r)]
    lines.append("")
    if keeper_glitches:
        lines.append(
            f"In the agreeing states a strike on CNB also glitches Y in {len(keeper_glitches)} "
            f"of {len(keeper_strikes)} cases.")
    else:
        count = "both" if len(keeper_strikes) == 2 else f"all {len(keeper_strikes)}"
        lines.append(
            f"In the agreeing states a strike on CNB leaves Y clean in {count} cases, because "
            f"the keeper devices that CNB turns on are in series with input devices that are off.")
    if agreeing_upsets:
        lines.append("")
        lines.append(f"{len(agreeing_upsets)} strikes in the agreeing states left Y wrong at "
                     f"{(T_CHECK - T_STRIKE) * 1e9:.0f} ns.")

    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines) + "\n")


def print_wall_times(run_seconds):
    run_seconds = sorted(run_seconds)
    print(f"ngspice core-seconds of one run, model load not included: "
          f"{run_seconds[len(run_seconds) // 2]:.1f} s median, "
          f"{run_seconds[0]:.1f} s to {run_seconds[-1]:.1f} s over {len(run_seconds)} runs",
          flush=True)


def positive_count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive count")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"whf_celem2_1 node strike study on the schematic at tt. It strikes CN, "
                    f"CNB and Y in every state, finds the held-state critical charge on CN and "
                    f"CNB for this cell and for {ALWAYS_ON_CDL.relative_to(ROOT)}, runs one "
                    f"ngspice session for each state and struck node in its own folder under "
                    f"{RUN_FOLDER.relative_to(ROOT)} and writes {REPORT.relative_to(ROOT)}.")
    parser.add_argument("--jobs", type=positive_count, default=JOBS,
                        help=f"ngspice sessions at a time (default {JOBS})")
    args = parser.parse_args(argv)

    started = time.perf_counter()
    hashes = {design: hashlib.sha256(path.read_bytes()).hexdigest()
              for design, path in DESIGNS.items()}
    corner = spice.corner(CORNER, ROOT / spice.LIMITS)
    states = spice.states(CELL, ROOT / "cells")
    print(f"run folder {RUN_FOLDER}", flush=True)

    # Run every state and node at the limit, each with the search that its case calls for
    keys = [("conditional", state, node) for state in states for node in NODES]
    keys += [("always-on", state, node) for state in states if not agreeing(state)
             for node in ("CN", "CNB")]
    done = run_all([lambda key=key: study_task(*key, RUN_FOLDER, corner) for key in keys],
                   args.jobs)
    results = [at_limit for at_limit, _ in done if at_limit is not None]
    for result in results:
        print(f"{result.state.label:16s} {result.node:4s} "
              f"upset={'yes' if result.upset else 'no '} "
              f"glitch={describe_width(result):14s} final CN={result.final_cn:.3f} V "
              f"({result.seconds:.2f} s)", flush=True)
    searches, critical = {}, {}
    for (design, state, node), (_, search) in zip(keys, done):
        if search and search[0] == "glitch":
            searches[state] = search[1]
        elif search:
            critical[(design, state, node)] = search[1]

    # Refuse a report if a schematic changed during the runs
    for design, path in DESIGNS.items():
        if hashlib.sha256(path.read_bytes()).hexdigest() != hashes[design]:
            raise RuntimeError(f"{path}: changed while the study ran, rerun")
    run_seconds = [r.seconds for r in results]
    run_seconds += [r.seconds for _, runs in [*searches.values(), *critical.values()] for r in runs]
    print_wall_times(run_seconds)
    for (design, state, node), (bracket, runs) in critical.items():
        print(f"critical charge {design:11s} {state.label} {node:3s} "
              f"{describe_charge(bracket)} ({len(runs)} runs)", flush=True)
    write_report(results, searches, critical, hashes, corner, args.jobs)
    print(f"wrote {REPORT}", flush=True)
    print(f"study wall time {time.perf_counter() - started:.0f} s with {args.jobs} jobs",
          flush=True)
    return 0

if __name__ == "__main__":
    sys.exit(main())
