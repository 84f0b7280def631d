#!/usr/bin/env python3
"""whf_celem2_1 node strike runner"""

import argparse
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent
TEMPLATE = BENCH / "strike.sp"
CDL = ROOT / "cells" / "whf_celem2_1" / "whf_celem2_1.cdl"
ALWAYS_ON_CDL = BENCH / "always_on_keeper.cdl"
RUN_FOLDER = ROOT / "build" / "celem2_strike"
ALWAYS_ON_FOLDER = "always_on_keeper"
REPORT = ROOT / "reports" / "upset" / "celem2_node_strike.md"
KIT = "ihp-sg13g2"

VDD = 1.2
T_STRIKE = 1e-9
T_CHECK = T_STRIKE + 5e-9
T_STOP = 7e-9
T_SETTLE_CHECK = T_STRIKE - 10e-12
TAU_RISE = 5e-12
TAU_FALL = 50e-12
Q_LIMIT = 500e-15
GLITCH_RESOLUTION = 1e-15
CRITICAL_RESOLUTION = 0.5e-15
JOBS = 3
CHARGE_TOLERANCE = 0.005
LOAD = "5 fF"
WAVE_NAME = "strike_wave.txt"
COLUMNS = ("time", "v(y)", "v(x1.cn)", "v(x1.cnb)")


@dataclass(frozen=True)
class State:
    a: int
    b: int
    cn: int

    @property
    def start(self):
        """Agreeing inputs that set CN before one input moves."""
        return (1 - self.cn, 1 - self.cn)

    @property
    def agreeing(self):
        return self.a == self.b

    @property
    def label(self):
        return f"A={self.a} B={self.b} CN={self.cn}"


STATES = (
    State(1, 1, 0),
    State(0, 0, 1),
    State(1, 0, 0),
    State(1, 0, 1),
    State(0, 1, 0),
    State(0, 1, 1),
)
NODES = ("CN", "CNB", "Y")


@dataclass
class Result:
    state: State
    node: str
    charge: float
    injected: float
    upset: bool
    width: float
    final_cn: float
    peak_current: float
    seconds: float


# Waveform checks

def check_wave(time_points, values, name="waveform"):
    if len(time_points) < 2 or len(time_points) != len(values):
        raise ValueError(f"{name}: {len(time_points)} time points against "
                         f"{len(values)} values, need two or more of each")
    for t, v in zip(time_points, values):
        if not (math.isfinite(t) and math.isfinite(v)):
            raise ValueError(f"{name}: non-finite sample at t={t}")
    for earlier, later in zip(time_points, time_points[1:]):
        if later <= earlier:
            raise ValueError(f"{name}: time does not increase at t={later}")


def level_at(time_points, values, t, name="waveform"):
    check_wave(time_points, values, name)
    if t < time_points[0] or t > time_points[-1]:
        raise ValueError(f"{name}: t={t} outside {time_points[0]}..{time_points[-1]}")
    for i in range(1, len(time_points)):
        if time_points[i] >= t:
            t0, t1 = time_points[i - 1], time_points[i]
            v0, v1 = values[i - 1], values[i]
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return values[-1]


def is_upset(time_points, values, expect_high, t_check, vdd=VDD, name="waveform"):
    level = level_at(time_points, values, t_check, name)
    return level < vdd / 2 if expect_high else level > vdd / 2


def glitch_width(time_points, values, expect_high, t_from, t_to, vdd=VDD,
                 name="waveform"):
    """Span from the first wrong crossing to the last return, 0 if none, inf if no return."""
    check_wave(time_points, values, name)
    if not time_points[0] <= t_from < t_to <= time_points[-1]:
        raise ValueError(f"{name}: window {t_from}..{t_to} outside "
                         f"{time_points[0]}..{time_points[-1]}")
    half = vdd / 2

    def wrong(v):
        return v < half if expect_high else v > half

    # Clip the window with interpolated end points
    inside = [(t, v) for t, v in zip(time_points, values) if t_from < t < t_to]
    points = ([(t_from, level_at(time_points, values, t_from, name))] + inside
              + [(t_to, level_at(time_points, values, t_to, name))])
    if wrong(points[0][1]):
        raise ValueError(f"{name}: already on the wrong side of {half} V at {t_from}")

    first_wrong = None
    last_return = None
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if wrong(v0) == wrong(v1):
            continue
        crossing = t0 + (half - v0) * (t1 - t0) / (v1 - v0)
        if wrong(v1):
            if first_wrong is None:
                first_wrong = crossing
        else:
            last_return = crossing

    if first_wrong is None:
        return 0.0
    if wrong(points[-1][1]):
        return math.inf
    return last_return - first_wrong


# Files

def read_wave(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: waveform file missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != COLUMNS:
        raise ValueError(f"{path}: header is not {' '.join(COLUMNS)}")
    columns = [[] for _ in COLUMNS]
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}: line {number} has {len(fields)} fields")
        try:
            for column, field in zip(columns, fields):
                column.append(float(field))
        except ValueError:
            raise ValueError(f"{path}: line {number} is not numeric") from None
    # Drop repeated time points that ngspice writes at breakpoints
    time_points, rest = [], [[] for _ in COLUMNS[1:]]
    for i, t in enumerate(columns[0]):
        if time_points and t <= time_points[-1]:
            continue
        time_points.append(t)
        for target, source in zip(rest, columns[1:]):
            target.append(source[i])
    wave = dict(zip(COLUMNS, [time_points] + rest))
    check_wave(wave["time"], wave["v(y)"], str(path))
    if abs(wave["time"][-1] - T_STOP) > 1e-12:
        raise ValueError(f"{path}: ends at {wave['time'][-1]} s, expected {T_STOP} s")
    return wave


def parse_measures(log_text, names, source):
    values = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", log_text, re.MULTILINE)
        if not match:
            raise ValueError(f"{source}: measurement {name} missing")
        values[name] = float(match.group(1))
    return values


def convert_cdl(text, source=CDL):
    """Prefix M instances with X because the kit's MOS models are subcircuits."""
    if not re.search(r"^\.SUBCKT\s+whf_celem2_1\b", text, re.MULTILINE | re.IGNORECASE):
        raise ValueError(f"{source}: no .SUBCKT whf_celem2_1")
    lines, count = [], 0
    for line in text.splitlines():
        if re.match(r"M\S+\s", line, re.IGNORECASE):
            line = "X" + line
            count += 1
        lines.append(line)
    if count == 0:
        raise ValueError(f"{source}: no MOS instances")
    return "\n".join(lines) + "\n"


def set_params(template, values):
    text = template
    for name, value in values.items():
        pattern = rf"^\.param {name}=\S+$"
        text, count = re.subn(pattern, f".param {name}={value}", text, flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"{TEMPLATE}: .param {name} found {count} times")
    return text


# Simulation

def kit_environment():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    models = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    for path in (spiceinit, models):
        if not path.is_file():
            raise FileNotFoundError(f"{path}: kit file missing")
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=pdk_root, OMP_NUM_THREADS="1")
    return spiceinit, environment


def prepare_run_folder(cdl=None, folder=None):
    cdl = cdl or CDL
    folder = folder or RUN_FOLDER
    spiceinit, environment = kit_environment()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    data = cdl.read_bytes()
    (folder / "whf_celem2_1.cir").write_text(convert_cdl(data.decode(), cdl))
    return environment, hashlib.sha256(data).hexdigest()


def case_name(state, node, charge):
    return f"a{state.a}b{state.b}cn{state.cn}_{node.lower()}_{charge * 1e15:.3f}fC"


def node_level(state, node):
    return state.cn if node == "CN" else 1 - state.cn


def run_case(state, node, charge, environment, template, folder=None):
    folder = folder or RUN_FOLDER
    name = case_name(state, node, charge)
    start_a, start_b = state.start
    params = {
        "vdd": VDD,
        "a0": VDD * start_a, "b0": VDD * start_b,
        "a1": VDD * state.a, "b1": VDD * state.b,
        "tstrike": T_STRIKE, "taurise": TAU_RISE, "taufall": TAU_FALL,
    }
    for struck in NODES:
        key = struck.lower()
        params[f"q{key}"] = charge if struck == node else 0
        params[f"p{key}"] = 1 if node_level(state, struck) == 0 else -1

    # Write the case deck
    deck = set_params(template, params)
    if deck.count(WAVE_NAME) != 1:
        raise ValueError(f"{TEMPLATE}: expected one wrdata to {WAVE_NAME}")
    wave_path = folder / f"{name}.txt"
    wave_path.unlink(missing_ok=True)
    deck = deck.replace(WAVE_NAME, wave_path.name)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)

    # Run ngspice
    started = time.perf_counter()
    completed = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                               env=environment, capture_output=True, text=True)
    seconds = time.perf_counter() - started
    log_path = folder / f"{name}.log"
    log_text = completed.stdout + completed.stderr
    log_path.write_text(log_text)
    if completed.returncode != 0 or re.search(r"^\s*error", log_text, re.MULTILINE | re.IGNORECASE):
        raise RuntimeError(f"ngspice failed on {deck_path}, see {log_path}")

    # Check the injected charge
    key = node.lower()
    measures = parse_measures(log_text, [f"q{key}_integ", "icn_peak", "icn_low"], log_path)
    injected = measures[f"q{key}_integ"]
    expected = params[f"p{key}"] * charge
    if abs(injected - expected) > CHARGE_TOLERANCE * abs(expected) + 1e-18:
        raise RuntimeError(f"{log_path}: injected {injected:.4g} C, expected {expected:.4g} C")

    # Check the stored state before the strike
    wave = read_wave(wave_path)
    times, output, cn = wave["time"], wave["v(y)"], wave["v(x1.cn)"]
    expect_high = state.cn == 0
    if is_upset(times, output, expect_high, T_SETTLE_CHECK, name=str(wave_path)):
        raise RuntimeError(f"{wave_path}: Y not at {1 - state.cn} before the strike")
    if (level_at(times, cn, T_SETTLE_CHECK) > VDD / 2) != bool(state.cn):
        raise RuntimeError(f"{wave_path}: CN not at {state.cn} before the strike")

    return Result(
        state=state, node=node, charge=charge, injected=injected,
        upset=is_upset(times, output, expect_high, T_CHECK, name=str(wave_path)),
        width=glitch_width(times, output, expect_high, T_STRIKE, T_CHECK, name=str(wave_path)),
        final_cn=cn[-1], seconds=seconds,
        peak_current=max(abs(measures["icn_peak"]), abs(measures["icn_low"])),
    )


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


def search_charge(state, node, test, resolution, environment, template, folder=None,
                  known=None, design="conditional"):
    """Bracket of the least charge on node that meets test, and the runs it took."""
    runs = []

    # Take a case that already ran instead of running it again
    def hits(charge):
        if known is not None and (known.state, known.node, known.charge) == (state, node, charge):
            return test(known)
        result = run_case(state, node, charge, environment, template, folder)
        runs.append(result)
        print(f"  {design} {state.label} {node} {charge * 1e15:8.3f} fC "
              f"{'hit' if test(result) else 'clear'} ({result.seconds:.1f} s)", flush=True)
        return test(result)

    name = f"{design} {state.label} {node}"
    return bisect_charge(hits, bisection_steps(resolution), name), runs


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


def write_report(results, searches, critical, hashes, jobs=JOBS):
    review = next(r for r in results
                  if r.node == "CN" and r.state == State(1, 1, 0))
    review_mirror = next(r for r in results
                         if r.node == "CN" and r.state == State(0, 0, 1))
    agreeing_upsets = [r for r in results if r.state.agreeing and r.upset]
    held_upsets = [r for r in results if not r.state.agreeing and r.upset]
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
        "The runner writes one deck for each case from benches/celem2_strike/strike.sp into "
        f"build/celem2_strike/, and for the previous cell into build/celem2_strike/"
        f"{ALWAYS_ON_FOLDER}/, and runs ngspice there, up to {jobs} processes at a time with "
        "one thread each. "
        "Each deck, log and waveform stays in its folder, so you can rerun a case by hand "
        "with `PDK=ihp-sg13g2 ngspice -b <case>.sp` from that folder. The runner prints the "
        "wall time of each run on the console.",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Netlist | cells/whf_celem2_1/whf_celem2_1.cdl, hand schematic, no extraction, "
        f"SHA-256 {hashes['conditional'][:16]} |",
        f"| Previous cell | benches/celem2_strike/always_on_keeper.cdl, hand schematic, "
        f"SHA-256 {hashes['always-on'][:16]} |",
        "| Models | cornerMOSlv.lib section mos_tt (PSP, OSDI), loaded through the kit's "
        ".spiceinit |",
        f"| Corner | tt, {VDD} V, 25 C |",
        f"| Load on Y | {LOAD} |",
        f"| Pulse | double exponential, rise {TAU_RISE * 1e12:.0f} ps, "
        f"fall {TAU_FALL * 1e12:.0f} ps, at {T_STRIKE * 1e9:.0f} ns |",
        f"| Charge | {Q_LIMIT * 1e15:.0f} fC, simulated peak current {peak * 1e3:.2f} mA |",
        "| Time step | at most 1 ps over the whole run |",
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
        lines.append(f"| {r.state.a} | {r.state.b} | {r.state.cn} | {r.node} | "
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
    for state in STATES:
        for node in ("CN", "CNB"):
            if state.agreeing:
                continue
            new, _ = critical[("conditional", state, node)]
            old, _ = critical[("always-on", state, node)]
            lines.append(f"| {state.a} | {state.b} | {state.cn} | {node} | "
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
        lines.append(f"| {state.a} | {state.b} | {state.cn} | {value} | {len(runs)} |")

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
            f"{sum(not r.state.agreeing for r in results)} strikes in those states flip the "
            f"output for good. In the latch the inputs disagree while a struck Q1 or Q3 has not "
            f"yet recovered, and after an adjacent pair upset that leaves the pre-latch wrong "
            f"until the next write. A strike on CN or CNB in that time flips Q if it exceeds "
            f"the critical charge above.")
    else:
        lines.append("No strike in a held state with disagreeing inputs flipped the output.")
    keeper_strikes = [r for r in results if r.state.agreeing and r.node == "CNB"]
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
    print(f"wall time of one ngspice run, model load included: "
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
                    f"deck a case in {RUN_FOLDER.relative_to(ROOT)} and writes "
                    f"{REPORT.relative_to(ROOT)}.")
    parser.add_argument("--jobs", type=positive_count, default=JOBS,
                        help=f"ngspice processes at a time (default {JOBS})")
    args = parser.parse_args(argv)

    started = time.perf_counter()
    environment, netlist_hash = prepare_run_folder()
    always_on_folder = RUN_FOLDER / ALWAYS_ON_FOLDER
    _, always_on_hash = prepare_run_folder(ALWAYS_ON_CDL, always_on_folder)
    template = TEMPLATE.read_text()
    print(f"run folder {RUN_FOLDER}", flush=True)

    # Run every state and node at the limit
    cases = [(state, node) for state in STATES for node in NODES]
    results = run_all([lambda case=case: run_case(*case, Q_LIMIT, environment, template)
                       for case in cases], args.jobs)
    for result in results:
        print(f"{result.state.label:16s} {result.node:4s} "
              f"upset={'yes' if result.upset else 'no '} "
              f"glitch={describe_width(result):14s} final CN={result.final_cn:.3f} V "
              f"({result.seconds:.1f} s)", flush=True)

    # Search the least glitching charge on CN and the held-state critical charges
    tasks, keys = [], []
    for state in STATES:
        if state.agreeing:
            at_limit = next(r for r in results if r.state == state and r.node == "CN")
            keys.append(("glitch", state, "CN"))
            tasks.append(lambda state=state, known=at_limit: search_charge(
                state, "CN", glitches, GLITCH_RESOLUTION, environment, template,
                known=known))
            continue
        for node in ("CN", "CNB"):
            at_limit = next(r for r in results if r.state == state and r.node == node)
            keys.append(("conditional", state, node))
            tasks.append(lambda state=state, node=node, known=at_limit: search_charge(
                state, node, flips, CRITICAL_RESOLUTION, environment, template, known=known))
            keys.append(("always-on", state, node))
            tasks.append(lambda state=state, node=node: search_charge(
                state, node, flips, CRITICAL_RESOLUTION, environment, template,
                folder=always_on_folder, design="always-on"))
    found = dict(zip(keys, run_all(tasks, args.jobs)))
    searches = {state: found[(kind, state, node)] for kind, state, node in keys
                if kind == "glitch"}
    critical = {key: value for key, value in found.items() if key[0] != "glitch"}

    # Refuse a report if a schematic changed during the runs
    for path, digest in ((CDL, netlist_hash), (ALWAYS_ON_CDL, always_on_hash)):
        if hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            raise RuntimeError(f"{path}: changed while the study ran, rerun")
    run_seconds = [r.seconds for r in results]
    run_seconds += [r.seconds for _, runs in found.values() for r in runs]
    print_wall_times(run_seconds)
    for (design, state, node), (bracket, runs) in critical.items():
        print(f"critical charge {design:11s} {state.label} {node:3s} "
              f"{describe_charge(bracket)} ({len(runs)} runs)", flush=True)
    write_report(results, searches, critical,
                 {"conditional": netlist_hash, "always-on": always_on_hash}, args.jobs)
    print(f"wrote {REPORT}", flush=True)
    print(f"study wall time {time.perf_counter() - started:.0f} s with {args.jobs} jobs",
          flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
