# whf_celem2_1 static current study

import argparse
import hashlib
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELL = "whf_celem2_1"
PORTS = ("A", "B", "Y", "VDD", "VSS")
INPUTS = ("A", "B")
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIMITS = ROOT / "signoff" / "whichfirst.limits.toml"
RUN_FOLDER = ROOT / "build" / "celem2_static"
REPORT = ROOT / "reports" / "celem2_static.md"
KIT = "ihp-sg13g2"
NETLIST_NAME = f"{CELL}.cir"
NGSPICE_TIMEOUT = 120

RATIO_LIMIT = 10.0
ABSOLUTE_LIMIT = 1e-6
HAND_TOLERANCE = 1.5


@dataclass(frozen=True)
class State:
    a: int
    b: int
    cn: int

    @property
    def held(self):
        return self.a != self.b

    @property
    def key(self):
        return f"a{self.a}b{self.b}cn{self.cn}"

    @property
    def label(self):
        return f"{self.a}{self.b}_cn{self.cn}"


STATES = (
    State(0, 0, 1),
    State(1, 1, 0),
    State(1, 0, 0),
    State(1, 0, 1),
    State(0, 1, 0),
    State(0, 1, 1),
)

# Hand analysis of the held state A=0 B=1 CN=0, logic level of every net.
# NF sits a threshold below VDD behind MNFS and is taken as VDD. KPB floats between the
# off devices MPKB and MPKWB, settles near VDD and is taken as VDD, so MPKWB carries the
# leakage of the pair without the stack effect.
HAND_STATE = State(0, 1, 0)
HAND_LEVELS = {"VDD": 1, "VSS": 0, "A": 0, "B": 1, "CN": 0, "CNB": 1, "Y": 1,
               "PM": 1, "NM": 0, "PF": 1, "NF": 1,
               "KPA": 1, "KPB": 1, "KNA": 0, "KNB": 0}


@dataclass(frozen=True)
class Corner:
    name: str
    label: str
    section: str
    vdd: float
    temp: float


@dataclass
class Verdict:
    median: float
    worst_state: State
    worst: float
    passed: bool


@dataclass
class CornerResult:
    corner: Corner
    currents: dict
    cn: dict
    seconds: float
    verdict: Verdict


def figure_name(state, corner_name):
    return f"idd_{state.label}_{corner_name}"


# Configuration

def load_corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: corner table missing")
    with path.open("rb") as handle:
        entries = tomllib.load(handle).get("corner", [])
    if not entries:
        raise ValueError(f"{path}: no [[corner]] entries")
    corners = []
    for entry in entries:
        try:
            process = entry["process"]
            corners.append(Corner(name=process, label=entry["name"], section=f"mos_{process}",
                                  vdd=float(entry["vdd"]), temp=float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}: corner entry {entry} is incomplete ({error})") from None
    return corners


def pick_corners(names, path=LIMITS):
    corners = load_corners(path)
    if not names:
        return corners
    known = {corner.name: corner for corner in corners}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise ValueError(f"unknown corner {', '.join(unknown)}, {path} has {', '.join(known)}")
    return [known[name] for name in names]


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


# Netlists

def prepare_netlist(path):
    """Cell netlist text for ngspice, MOS instances as subcircuit calls."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: netlist missing")
    text = path.read_text()
    header = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not header:
        raise ValueError(f"{path}: no .subckt {CELL}")
    ports = tuple(port.upper() for port in header.group(1).split())
    if ports != PORTS:
        raise ValueError(f"{path}: ports {' '.join(ports)}, expected {' '.join(PORTS)}")

    # Call the kit's MOS subcircuits with X, as the extractor does
    lines, devices = [], 0
    for line in text.splitlines():
        if re.match(r"M\S+\s", line, re.IGNORECASE):
            line = "X" + line
        if re.match(r"X\S+\s.*\bsg13_lv_[np]mos\b", line, re.IGNORECASE):
            devices += 1
        lines.append(line)
    if devices == 0:
        raise ValueError(f"{path}: no sg13_lv MOS devices")
    return "\n".join(lines) + "\n"


def check_fresh(netlist=EXTRACTED, sources=(GDS, CDL)):
    for source in sources:
        if not Path(source).is_file():
            raise FileNotFoundError(f"{source}: missing, run make gds")
        if Path(netlist).is_file() and Path(netlist).stat().st_mtime < Path(source).stat().st_mtime:
            raise RuntimeError(f"{netlist}: older than {source}, rerun "
                               f"signoff extract signoff/whichfirst.toml {CELL}")


def cdl_devices(text, source=CDL):
    devices = {}
    for line in text.splitlines():
        match = re.match(r"(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$",
                         line, re.IGNORECASE)
        if match:
            name, drain, gate, source_net, bulk, model, params = match.groups()
            devices[name.upper()] = {
                "nodes": (drain.upper(), gate.upper(), source_net.upper(), bulk.upper()),
                "model": model.lower(), "params": params,
            }
    if not devices:
        raise ValueError(f"{source}: no sg13_lv MOS instances")
    return devices


# Decks

def corner_header(title, corner):
    return [
        title,
        "* Rerun by hand from this folder with PDK=ihp-sg13g2 ngspice -b <deck>.",
        "",
        f".lib cornerMOSlv.lib {corner.section}",
        f".temp {corner.temp:g}",
        "",
    ]


def control_block(lets, names, results_name):
    lines = [".control", "set num_threads=1", "op"]
    lines += [f"let {name} = {expression}" for name, expression in lets]
    lines += ["option numdgt=7", f"print {' '.join(names)} > {results_name}", ".endc", ".end"]
    return lines


def study_deck(corner, results_name, netlist_name=NETLIST_NAME):
    lines = corner_header(f"{CELL} static current, {corner.label}", corner)
    lines += [f".include {netlist_name}", ""]
    lets = []
    for state in STATES:
        key = state.key
        high = corner.vdd if state.cn else 0.0
        low = 0.0 if state.cn else corner.vdd
        lines += [
            f"* A={state.a} B={state.b} CN={state.cn}",
            f"VDD_{key} vdd_{key} 0 {corner.vdd:g}",
            f"VA_{key} a_{key} 0 {corner.vdd * state.a:g}",
            f"VB_{key} b_{key} 0 {corner.vdd * state.b:g}",
            f"X_{key} a_{key} b_{key} y_{key} vdd_{key} 0 {CELL}",
            f".nodeset v(x_{key}.cn)={high:g} v(x_{key}.cnb)={low:g}",
            "",
        ]
        lets += [(f"idd_{key}", f"-i(VDD_{key})"), (f"cn_{key}", f"v(x_{key}.cn)"),
                 (f"y_{key}", f"v(y_{key})")]
    return "\n".join(lines + control_block(lets, [name for name, _ in lets], results_name)) + "\n"


def hand_deck(corner, devices, results_name, levels=HAND_LEVELS):
    """Every device alone with its nets on the rails, each on its own supply."""
    lines = corner_header(f"{CELL} devices of A={HAND_STATE.a} B={HAND_STATE.b} "
                          f"CN={HAND_STATE.cn} on the rails, {corner.label}", corner)
    lines += [f"VIN vin 0 {corner.vdd:g}", ""]
    lets = []
    for name, device in devices.items():
        try:
            drain, gate, source_level, bulk = (levels[node] for node in device["nodes"])
        except KeyError as error:
            raise ValueError(f"{name}: net {error} has no hand level") from None
        on = gate == 1 if device["model"].endswith("nmos") else gate == 0
        if on and drain != source_level:
            raise ValueError(f"{name}: on between the rails in the hand state")

        # Drive high inputs from VIN, which the sum leaves out
        rail = f"h_{name.lower()}"
        terminals = [("vin" if node in INPUTS else rail) if level else "0"
                     for node, level in zip(device["nodes"], (drain, gate, source_level, bulk))]
        if rail not in terminals or len(set(terminals)) == 1:
            continue
        lines += [f"VH_{name} {rail} 0 {corner.vdd:g}",
                  f"X{name} {' '.join(terminals)} {device['model']} {device['params']}"]
        lets.append((f"i_{name.lower()}", f"-i(VH_{name})"))
    if not lets:
        raise ValueError("hand state draws no supply current in any device")
    lines.append("")
    return "\n".join(lines + control_block(lets, [name for name, _ in lets], results_name)) + "\n"


# Runs and outputs

def check_log(text, source):
    for pattern in (r"^\s*error", r"^\s*warning", r"\baborted\b", r"singular matrix", r"\bfatal\b",
                    r"unknown (parameter|subckt|model)", r"could not find"):
        match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
        if match:
            line = text[text.rfind("\n", 0, match.start()) + 1:].splitlines()[0]
            raise RuntimeError(f"{source}: ngspice reports '{line.strip()}'")


def run_ngspice(deck_path, environment):
    deck_path = Path(deck_path)
    started = time.perf_counter()
    try:
        completed = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                   env=environment, capture_output=True, text=True,
                                   timeout=NGSPICE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{deck_path}: ngspice ran past {NGSPICE_TIMEOUT} s") from None
    seconds = time.perf_counter() - started
    log_path = deck_path.with_suffix(".log")
    log_text = completed.stdout + completed.stderr
    log_path.write_text(log_text)
    if completed.returncode != 0:
        raise RuntimeError(f"{deck_path}: ngspice exit {completed.returncode}, see {log_path}")
    check_log(log_text, log_path)
    return seconds


def parse_results(path, names):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: ngspice output missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ValueError(f"{path}: line {number} is not 'name = value': {line!r}")
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise ValueError(f"{path}: line {number} value {field!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: line {number} value {field} is not finite")
        if name in values:
            raise ValueError(f"{path}: {name} given twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return values


def check_stored(state, cn, vdd, source):
    if state.held:
        expected = state.cn
    else:
        expected = 1 - state.a
        if state.cn != expected:
            raise ValueError(f"state {state.key}: agreeing inputs force CN={expected}")
    if (cn > vdd / 2) != bool(expected):
        raise RuntimeError(f"{source}: A={state.a} B={state.b} did not hold CN={expected}, "
                           f"CN settled at {cn:.4g} V")


def judge(currents):
    """Worst held-state current against the limits, failing at exactly the limit."""
    if not currents:
        raise ValueError("no state currents to judge")
    for state, current in currents.items():
        if not math.isfinite(current) or current <= 0:
            raise ValueError(f"state {state.key}: supply current {current} A is not positive")
    held = {state: current for state, current in currents.items() if state.held}
    if not held:
        raise ValueError("no held state among the currents")
    median = statistics.median(currents.values())
    worst_state = max(held, key=held.get)
    worst = held[worst_state]
    passed = worst < RATIO_LIMIT * median and worst < ABSOLUTE_LIMIT
    return Verdict(median=median, worst_state=worst_state, worst=worst, passed=passed)


def prepare_folder(folder, netlist):
    spiceinit, environment = kit_environment()
    text = prepare_netlist(netlist)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / NETLIST_NAME).write_text(text)
    return environment, hashlib.sha256(text.encode()).hexdigest()


def run_corner(corner, folder, environment):
    folder = Path(folder)
    stem = f"static_{corner.name}"
    results_path = folder / f"{stem}.txt"
    results_path.unlink(missing_ok=True)
    deck_path = folder / f"{stem}.sp"
    deck_path.write_text(study_deck(corner, results_path.name))
    seconds = run_ngspice(deck_path, environment)

    names = [f"{kind}_{state.key}" for state in STATES for kind in ("idd", "cn", "y")]
    values = parse_results(results_path, names)
    currents, levels = {}, {}
    for state in STATES:
        check_stored(state, values[f"cn_{state.key}"], corner.vdd, results_path)
        if (values[f"y_{state.key}"] > corner.vdd / 2) == (values[f"cn_{state.key}"] > corner.vdd / 2):
            raise RuntimeError(f"{results_path}: Y is not the inverse of CN in {state.key}")
        currents[state] = values[f"idd_{state.key}"]
        levels[state] = values[f"cn_{state.key}"]
    return CornerResult(corner=corner, currents=currents, cn=levels, seconds=seconds,
                        verdict=judge(currents))


def study(netlist, corners, folder):
    environment, netlist_hash = prepare_folder(folder, netlist)
    results = []
    for corner in corners:
        result = run_corner(corner, folder, environment)
        print_corner(result)
        results.append(result)
    return results, netlist_hash


def hand_current(cdl, corner, folder):
    """Sum of the off-device currents of HAND_STATE, each device alone on the rails."""
    spiceinit, environment = kit_environment()
    cdl = Path(cdl)
    if not cdl.is_file():
        raise FileNotFoundError(f"{cdl}: schematic missing")
    devices = cdl_devices(cdl.read_text(), cdl)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    stem = f"hand_{corner.name}"
    results_path = folder / f"{stem}.txt"
    results_path.unlink(missing_ok=True)
    deck_path = folder / f"{stem}.sp"
    deck_path.write_text(hand_deck(corner, devices, results_path.name))
    run_ngspice(deck_path, environment)
    names = re.findall(r"^let (\S+) =", deck_path.read_text(), re.MULTILINE)
    parts = parse_results(results_path, names)
    return sum(parts.values()), {name[2:].upper(): value for name, value in parts.items()}


def hand_ratio(hand, simulated):
    """Hand figure over simulated figure, raising outside the tolerance."""
    if hand <= 0 or simulated <= 0:
        raise ValueError(f"hand {hand} A and simulated {simulated} A must both be positive")
    ratio = hand / simulated
    if not 1 / HAND_TOLERANCE < ratio < HAND_TOLERANCE:
        raise RuntimeError(f"hand figure {hand * 1e9:.4g} nA is {ratio:.3g} times the "
                           f"simulated {simulated * 1e9:.4g} nA, outside {HAND_TOLERANCE:g}x")
    return ratio


# Printing and report

def print_corner(result):
    corner, verdict = result.corner, result.verdict
    print(f"{corner.label} ({result.seconds:.2f} s)", flush=True)
    print(f"  {'A':>2} {'B':>2} {'CN':>3} {'CN (V)':>8} {'Idd (nA)':>12}")
    for state in STATES:
        print(f"  {state.a:>2} {state.b:>2} {state.cn:>3} {result.cn[state]:8.4f} "
              f"{result.currents[state] * 1e9:12.4f}")
    for state in STATES:
        print(f"{figure_name(state, corner.name)} = {result.currents[state] * 1e9:.4f}")
    print(f"{corner.name}: worst held {verdict.worst * 1e9:.4f} nA ({verdict.worst_state.label}), "
          f"median {verdict.median * 1e9:.4f} nA, ratio {verdict.worst / verdict.median:.2f}, "
          f"limit {RATIO_LIMIT:g}x and {ABSOLUTE_LIMIT * 1e9:g} nA, "
          f"{'PASS' if verdict.passed else 'FAIL'}", flush=True)


def write_report(results, netlist_hash, hand, schematic=False):
    by_corner = {result.corner.name: result for result in results}
    names = list(by_corner)
    hand_sum, hand_parts, hand_corner = hand
    simulated = by_corner[hand_corner.name].currents[HAND_STATE]

    # Name the netlist and the commands that made it
    if schematic:
        commands = ["$PYTHON_EXE benches/celem2_static/run.py --schematic"]
        netlist_row = f"{CDL.relative_to(ROOT)}, hand schematic, no extraction"
        simulated_name = "schematic"
    else:
        commands = ["make gds", f"signoff extract signoff/whichfirst.toml {CELL}",
                    "$PYTHON_EXE benches/celem2_static/run.py"]
        netlist_row = f"build/extracted/{CELL}.spice from `signoff extract`"
        simulated_name = "extracted cell"

    lines = [
        "<!-- Generated by benches/celem2_static/run.py. Do not edit by hand. -->",
        f"# Static supply current of {CELL}",
        "",
        f"The modified C-element {CELL} holds its node CN with a conditional keeper while its "
        "inputs disagree. The keeper inverter drives CNB, and CNB gates one device in series "
        "with each keeper input device (MPKA, MPKB, MNKA, MNKB). While CN is high the input at "
        "0 holds it through the p-channel keeper, and while CN is low the input at 1 holds it "
        "through the n-channel keeper. "
        "Each Schmitt feedback device (MPF, MNF) has a device in series (MPFS, MNFS) "
        "that is gated by the inner input B, so a held state never has the outer input device "
        "and its feedback device conducting together. This study measures the current out of "
        "the VDD source at a DC operating point in every input state and every stored state.",
        "",
        "## Setup",
        "",
        "You regenerate this report from the repository root with these commands.",
        "",
        "```",
        *commands,
        "```",
        "",
        "The runner writes one deck for each corner into build/celem2_static/. Each deck holds "
        "six copies of the cell, one for each state with its own supply, and runs one `op` "
        "in one ngspice process with one thread. The stored state is set with `.nodeset` on CN "
        "and CNB, and the runner fails if CN settles on the other side of VDD/2 or Y is not "
        "its inverse. The runner prints the wall time of each run on the console. Without "
        "--schematic it runs on the extracted netlist, which must be newer than the layout "
        "and the schematic.",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Netlist | {netlist_row}, SHA-256 {netlist_hash[:16]} |",
        "| Models | cornerMOSlv.lib, loaded through the kit's .spiceinit |",
    ]
    for result in results:
        corner = result.corner
        lines.append(f"| Corner {corner.name} | {corner.section}, {corner.vdd:g} V, "
                     f"{corner.temp:g} C |")
    lines += [
        f"| Limit | worst held state under {RATIO_LIMIT:g} times the median of all six states "
        f"and under {ABSOLUTE_LIMIT * 1e6:g} uA, so exactly {RATIO_LIMIT:g} times fails |",
        "",
        "## Results",
        "",
        "| A | B | Stored CN | " + " | ".join(f"Idd {name} (nA)" for name in names) + " |",
        "|---|---|---|" + "---|" * len(names),
    ]
    for state in STATES:
        cells = " | ".join(f"{by_corner[name].currents[state] * 1e9:.4f}" for name in names)
        lines.append(f"| {state.a} | {state.b} | {state.cn} | {cells} |")
    lines += [
        "",
        "| Corner | Median (nA) | Worst held state | Worst held (nA) | Ratio to median | Result |",
        "|---|---|---|---|---|---|",
    ]
    for result in results:
        verdict = result.verdict
        worst = verdict.worst_state
        lines.append(f"| {result.corner.name} | {verdict.median * 1e9:.4f} | "
                     f"A={worst.a} B={worst.b} CN={worst.cn} | {verdict.worst * 1e9:.4f} | "
                     f"{verdict.worst / verdict.median:.2f} | "
                     f"{'PASS' if verdict.passed else 'FAIL'} |")
    lines += [
        "",
        "## Hand check",
        "",
        f"A second deck checks the held state A={HAND_STATE.a} B={HAND_STATE.b} "
        f"CN={HAND_STATE.cn} at {hand_corner.name}. It biases each schematic device alone with "
        "its nets at their levels in that state (NF and KPB are taken at VDD), drives high "
        "inputs from a separate source and sums the currents drawn from VDD. The sum holds the "
        "subthreshold leakage of the off devices and the gate leakage of every device.",
        "",
        "| Device | Current (pA) |",
        "|---|---|",
    ]
    for name, value in sorted(hand_parts.items(), key=lambda item: -item[1]):
        lines.append(f"| {name} | {value * 1e12:.2f} |")
    lines += [
        f"| Sum | {hand_sum * 1e12:.2f} |",
        f"| {simulated_name.capitalize()}, same state | {simulated * 1e12:.2f} |",
        "",
        f"KPB lies between the off devices MPKB and MPKWB, so the sum counts the full leakage "
        f"of MPKWB where the cell has the smaller leakage of the stack. "
        f"The ratio of the sum to the {simulated_name} figure is {hand_sum / simulated:.2f}. "
        f"The runner "
        f"fails if it lies outside {1 / HAND_TOLERANCE:.2f} to {HAND_TOLERANCE:g}.",
        "",
    ]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"{CELL} static current study. Without options it runs every corner on the "
                    f"extracted netlist, checks one held state by hand and writes "
                    f"{REPORT.relative_to(ROOT)}.")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--netlist", type=Path,
                        help=f"cell netlist, CDL or SPICE (default {EXTRACTED.relative_to(ROOT)})")
    source.add_argument("--schematic", action="store_true",
                        help=f"run on the hand schematic {CDL.relative_to(ROOT)} and write the "
                             f"report from it")
    parser.add_argument("--corner", action="append", help="corner by process name, repeatable")
    parser.add_argument("--out", type=Path, default=RUN_FOLDER,
                        help=f"run folder (default {RUN_FOLDER.relative_to(ROOT)})")
    args = parser.parse_args(argv)
    default = args.netlist is None and not args.corner and args.out == RUN_FOLDER

    try:
        netlist = CDL if args.schematic else args.netlist or EXTRACTED
        if not args.schematic and args.netlist is None:
            check_fresh()
        corners = pick_corners(args.corner)
        print(f"netlist {netlist}", flush=True)
        print(f"run folder {args.out}", flush=True)
        results, netlist_hash = study(netlist, corners, args.out)

        # Check one held state by hand and write the report
        if default:
            typical = next(result for result in results if result.corner.name == "tt")
            hand_sum, hand_parts = hand_current(CDL, typical.corner, args.out)
            ratio = hand_ratio(hand_sum, typical.currents[HAND_STATE])
            print(f"hand check {HAND_STATE.label} tt: {hand_sum * 1e9:.4f} nA, "
                  f"ratio {ratio:.2f}", flush=True)
            write_report(results, netlist_hash, (hand_sum, hand_parts, typical.corner),
                         schematic=args.schematic)
            print(f"wrote {REPORT}", flush=True)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 2
    return 0 if all(result.verdict.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
