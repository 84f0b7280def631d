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
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent
TEMPLATE = BENCH / "strike.sp"
CDL = ROOT / "cells" / "whf_celem2_1" / "whf_celem2_1.cdl"
RUN_FOLDER = ROOT / "build" / "celem2_strike"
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
Q_RESOLUTION = 1e-15
BISECTION_CAP = 20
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


def prepare_run_folder():
    spiceinit, environment = kit_environment()
    RUN_FOLDER.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, RUN_FOLDER / ".spiceinit")
    data = CDL.read_bytes()
    (RUN_FOLDER / "whf_celem2_1.cir").write_text(convert_cdl(data.decode()))
    return environment, hashlib.sha256(data).hexdigest()


def case_name(state, node, charge):
    return f"a{state.a}b{state.b}cn{state.cn}_{node.lower()}_{charge * 1e15:.3f}fC"


def node_level(state, node):
    return state.cn if node == "CN" else 1 - state.cn


def run_case(state, node, charge, environment, template):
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
    wave_path = RUN_FOLDER / f"{name}.txt"
    wave_path.unlink(missing_ok=True)
    deck = deck.replace(WAVE_NAME, wave_path.name)
    deck_path = RUN_FOLDER / f"{name}.sp"
    deck_path.write_text(deck)

    # Run ngspice
    started = time.perf_counter()
    completed = subprocess.run(["ngspice", "-b", deck_path.name], cwd=RUN_FOLDER,
                               env=environment, capture_output=True, text=True)
    seconds = time.perf_counter() - started
    log_path = RUN_FOLDER / f"{name}.log"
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


def bisect_charge(state, at_limit, environment, template):
    """Least charge on CN that makes Y glitch, with the runs it took."""
    if not glitches(at_limit):
        return None, 0
    low, high, runs = 0.0, Q_LIMIT, 0
    while high - low > Q_RESOLUTION:
        if runs == BISECTION_CAP:
            raise RuntimeError(f"{state.label}: bisection passed {BISECTION_CAP} runs")
        middle = (low + high) / 2
        result = run_case(state, "CN", middle, environment, template)
        runs += 1
        print(f"  bisect {state.label} {middle * 1e15:8.3f} fC "
              f"{'glitch' if glitches(result) else 'clean'}", flush=True)
        if glitches(result):
            high = middle
        else:
            low = middle
    return (low, high), runs


# Report

def describe_width(result):
    if result.upset:
        return "permanent"
    if result.width == 0:
        return "none"
    if math.isinf(result.width):
        return "not recovered"
    return f"{result.width * 1e12:.0f} ps"


def write_report(results, searches, netlist_hash):
    review = next(r for r in results
                  if r.node == "CN" and r.state == State(1, 1, 0))
    review_mirror = next(r for r in results
                         if r.node == "CN" and r.state == State(0, 0, 1))
    agreeing_upsets = [r for r in results if r.state.agreeing and r.upset]
    held_upsets = [r for r in results if not r.state.agreeing and r.upset]
    amplitude = Q_LIMIT / (TAU_FALL - TAU_RISE)
    peak = review.peak_current

    lines = [
        "<!-- Generated by benches/celem2_strike/run.py. Do not edit by hand. -->",
        "# Strikes on the C-element node of whf_celem2_1",
        "",
        "This study strikes the C-element node CN, the keeper node CNB and the output Y "
        "of the modified C-element whf_celem2_1 one at a time. In the latch, A and B are the "
        "pre-latch nodes Q1 and Q3 and Y is Q. The separate inverter chain that drives Q_N "
        "from CN is not part of this cell and was not simulated.",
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
        "build/celem2_strike/ and runs ngspice there, one process at a time with one thread. "
        "Each deck, log and waveform stays in that folder, so you can rerun a case by hand "
        "with `PDK=ihp-sg13g2 ngspice -b <case>.sp` from that folder. The runner prints the "
        "wall time of each run on the console.",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Netlist | cells/whf_celem2_1/whf_celem2_1.cdl, hand schematic, no extraction, "
        f"SHA-256 {netlist_hash[:16]} |",
        "| Models | cornerMOSlv.lib section mos_tt (PSP, OSDI), loaded through the kit's .spiceinit |",
        f"| Corner | tt, {VDD} V, 25 C |",
        f"| Load on Y | {LOAD} |",
        f"| Pulse | double exponential, rise {TAU_RISE * 1e12:.0f} ps, fall {TAU_FALL * 1e12:.0f} ps, "
        f"at {T_STRIKE * 1e9:.0f} ns |",
        f"| Charge | {Q_LIMIT * 1e15:.0f} fC, simulated peak current {peak * 1e3:.2f} mA |",
        "| Time step | at most 1 ps over the whole run |",
        f"| Upset | Y on the wrong side of VDD/2 at {(T_CHECK - T_STRIKE) * 1e9:.0f} ns after the strike |",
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
        "## Least charge on CN that glitches Y",
        "",
        f"The search runs by bisection between 0 and {Q_LIMIT * 1e15:.0f} fC to "
        f"{Q_RESOLUTION * 1e15:.0f} fC. The run count excludes the {Q_LIMIT * 1e15:.0f} fC case above.",
        "",
        "| A | B | CN before | Least charge (fC), clean to glitch | Runs |",
        "|---|---|---|---|---|",
    ]
    for state, (bounds, runs) in searches.items():
        if bounds is None:
            value = f"no glitch up to {Q_LIMIT * 1e15:.0f}"
        else:
            value = f"{bounds[0] * 1e15:.1f} to {bounds[1] * 1e15:.1f}"
        lines.append(f"| {state.a} | {state.b} | {state.cn} | {value} | {runs} |")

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
            f"The keeper flips with CN, but the input stack overcomes it and restores CN, so Y "
            f"returns. The mirrored state (A = B = 0, CN at 1) glitches Y for "
            f"{describe_width(review_mirror)}. Q_N is driven from CN through its own two "
            f"inverters, so it can be expected to glitch for about as long, although that chain "
            f"was not simulated here. The pre-latch node strikes of the upset study do not cover "
            f"this case.")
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
            f"until the next write. A strike on CN or CNB in that time flips Q.")
    else:
        lines.append("No strike in a held state with disagreeing inputs flipped the output.")
    keeper_glitches = [r for r in results
                       if r.state.agreeing and r.node == "CNB" and glitches(r)]
    if keeper_glitches:
        lines.append("")
        lines.append(
            f"In the agreeing states a strike on CNB also glitches Y in {len(keeper_glitches)} "
            f"of 2 cases, because the weak keeper inverter pulls CN toward the wrong rail while the "
            f"strike holds CNB beyond the rail.")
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


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"whf_celem2_1 node strike study on the schematic at tt. It strikes CN, "
                    f"CNB and Y in every state, runs one deck a case in "
                    f"{RUN_FOLDER.relative_to(ROOT)} and writes {REPORT.relative_to(ROOT)}.")
    parser.parse_args(argv)

    environment, netlist_hash = prepare_run_folder()
    template = TEMPLATE.read_text()
    results, run_seconds = [], []
    print(f"run folder {RUN_FOLDER}", flush=True)

    # Run every state and node at the limit
    for state in STATES:
        for node in NODES:
            result = run_case(state, node, Q_LIMIT, environment, template)
            results.append(result)
            run_seconds.append(result.seconds)
            print(f"{state.label:16s} {node:4s} upset={'yes' if result.upset else 'no '} "
                  f"glitch={describe_width(result):14s} final CN={result.final_cn:.3f} V "
                  f"({result.seconds:.1f} s)", flush=True)

    # Search the least glitching charge on CN
    searches = {}
    for state in STATES:
        if not state.agreeing:
            continue
        at_limit = next(r for r in results if r.state == state and r.node == "CN")
        searches[state] = bisect_charge(state, at_limit, environment, template)

    # Refuse a report if the schematic changed during the runs
    if hashlib.sha256(CDL.read_bytes()).hexdigest() != netlist_hash:
        raise RuntimeError(f"{CDL}: changed while the study ran, rerun")
    print_wall_times(run_seconds)
    write_report(results, searches, netlist_hash)
    print(f"wrote {REPORT}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
