# whf_celem2_1 static current study

import argparse
import functools
import hashlib
import math
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from whichfirst import cdl, spice

ROOT = Path(__file__).resolve().parents[2]
CELL = "whf_celem2_1"
BENCH = "celem2_static"
INPUTS = ("A", "B")
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
RUN_FOLDER = ROOT / "build" / "celem2_static"
REPORT = ROOT / "reports" / "celem2_static.md"
NETLIST_NAME = f"{CELL}.spice"

RATIO_LIMIT = 10.0
ABSOLUTE_LIMIT = 1e-6
HAND_TOLERANCE = 1.5

HAND_KEY = {"A": 0, "B": 1, "CN": 0}


@functools.cache
def cell_states():
    return spice.states(CELL, ROOT / "cells")


def hand_state():
    for state in cell_states():
        if dict(state.levels) == HAND_KEY:
            return state
    raise ValueError(f"cells/{CELL}/states.py has no state {HAND_KEY} for the hand check")


def held(state):
    return state["A"] != state["B"]


def label(state):
    return f"{state['A']}{state['B']}_cn{state['CN']}"


# Hand analysis of the held state A=0 B=1 CN=0, logic level of every net.
# NF sits a threshold below VDD behind MNFS and is taken as VDD. KPB floats between the
# off devices MPKB and MPKWB, settles near VDD and is taken as VDD, so MPKWB carries the
# leakage of the pair without the stack effect.
HAND_LEVELS = {"VDD": 1, "VSS": 0, "A": 0, "B": 1, "CN": 0, "CNB": 1, "Y": 1,
               "PM": 1, "NM": 0, "PF": 1, "NF": 1,
               "KPA": 1, "KPB": 1, "KNA": 0, "KNB": 0}


@dataclass
class Verdict:
    median: float
    worst_state: spice.State
    worst: float
    passed: bool


@dataclass
class CornerResult:
    corner: spice.Corner
    currents: dict
    cn: dict
    seconds: float
    verdict: Verdict


def figure_name(state, corner):
    return f"idd_{label(state)}_{corner.process}"


# Netlists

def prepare_netlist(path, folder):
    """The cell for ngspice in folder: the hand schematic through the CDL reader, or an
    extracted netlist with its ports checked."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: netlist missing")
    spice.check_ports(path, CELL, spice.cell_ports(CELL, ROOT / spice.CONFIG))
    if path.suffix.lower() == ".cdl":
        text = spice.schematic(CELL, path, ROOT / cdl.TEMPLATE)
    else:
        text = path.read_text()
    target = Path(folder) / NETLIST_NAME
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target, hashlib.sha256(text.encode()).hexdigest()


def check_fresh(netlist=EXTRACTED, sources=(GDS, CDL)):
    for source in sources:
        if not Path(source).is_file():
            raise FileNotFoundError(f"{source}: missing, run make gds")
        if Path(netlist).is_file() and Path(netlist).stat().st_mtime < Path(source).stat().st_mtime:
            raise RuntimeError(f"{netlist}: older than {source}, rerun "
                               f"signoff extract signoff/whichfirst.toml {CELL}")


# Decks

def study_body(corner):
    """Six copies of the cell, one for each state with its own supply, and what to read."""
    ports = spice.cell_ports(CELL, ROOT / spice.CONFIG)
    lines, reads = [], {}
    for state in cell_states():
        key = state.key
        high = corner.vdd if state["CN"] else 0.0
        low = 0.0 if state["CN"] else corner.vdd
        nets = {"A": f"a_{key}", "B": f"b_{key}", "Y": f"y_{key}", "VDD": f"vdd_{key}", "VSS": "0"}
        lines += [
            f"* {state.label}",
            f"VDD_{key} vdd_{key} 0 {corner.vdd:g}",
            f"VA_{key} a_{key} 0 {corner.vdd * state['A']:g}",
            f"VB_{key} b_{key} 0 {corner.vdd * state['B']:g}",
            spice.instance(f"_{key}", CELL, ports, nets),
            f".nodeset v(x_{key}.cn)={high:g} v(x_{key}.cnb)={low:g}",
            "",
        ]
        reads |= {f"idd_{key}": f"-i(VDD_{key})", f"cn_{key}": f"v(x_{key}.cn)",
                  f"y_{key}": f"v(y_{key})"}
    return lines, reads


def hand_body(corner, devices, levels=HAND_LEVELS):
    """Every device alone with its nets on the rails, each on its own supply."""
    lines, reads = [f"VIN vin 0 {corner.vdd:g}", ""], {}
    for name, device in devices.items():
        nodes = (device["d"], device["g"], device["s"], device["b"])
        try:
            drain, gate, source_level, bulk = (levels[node] for node in nodes)
        except KeyError as error:
            raise ValueError(f"{name}: net {error} has no hand level") from None
        on = gate == 1 if device["type"].endswith("nmos") else gate == 0
        if on and drain != source_level:
            raise ValueError(f"{name}: on between the rails in the hand state")

        # Drive high inputs from VIN, which the sum leaves out
        rail = f"h_{name.lower()}"
        terminals = [("vin" if node in INPUTS else rail) if level else "0"
                     for node, level in zip(nodes, (drain, gate, source_level, bulk))]
        if rail not in terminals or len(set(terminals)) == 1:
            continue
        lines += [f"VH_{name} {rail} 0 {corner.vdd:g}",
                  f"X{name} {' '.join(terminals)} {device['type']} w={device['w']:g}u "
                  f"l={device['l']:g}u ng={device['nf']} m={device['m']}"]
        reads[f"i_{name.lower()}"] = f"-i(VH_{name})"
    if not reads:
        raise ValueError("hand state draws no supply current in any device")
    return lines, reads


# Runs and outputs

def operating_point(folder, corner, title, netlists, body, reads, name):
    """Values of reads at the operating point of one deck, and ngspice's core-seconds."""
    setup = spice.own_setup(corner, folder)
    text = spice.deck(title, setup, netlists, body)
    with spice.Session(folder, setup, text, name, BENCH) as session:
        result = session.run(name)
        values = session.values(name, reads)
    for key, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{folder / name}.sp: {key} = {value} is not finite")
    return values, result.seconds


def check_stored(state, cn, vdd, source):
    if held(state):
        expected = state["CN"]
    else:
        expected = 1 - state["A"]
        if state["CN"] != expected:
            raise ValueError(f"state {state.key}: agreeing inputs force CN={expected}")
    if (cn > vdd / 2) != bool(expected):
        raise RuntimeError(f"{source}: {state.label} did not hold CN={expected}, "
                           f"CN settled at {cn:.4g} V")


def judge(currents):
    """Worst held-state current against the limits, failing at exactly the limit."""
    if not currents:
        raise ValueError("no state currents to judge")
    for state, current in currents.items():
        if not math.isfinite(current) or current <= 0:
            raise ValueError(f"state {state.key}: supply current {current} A is not positive")
    held_currents = {state: current for state, current in currents.items() if held(state)}
    if not held_currents:
        raise ValueError("no held state among the currents")
    median = statistics.median(currents.values())
    worst_state = max(held_currents, key=held_currents.get)
    worst = held_currents[worst_state]
    passed = worst < RATIO_LIMIT * median and worst < ABSOLUTE_LIMIT
    return Verdict(median=median, worst_state=worst_state, worst=worst, passed=passed)


def run_corner(corner, folder, netlist):
    folder = Path(folder) / corner.process
    body, reads = study_body(corner)
    values, seconds = operating_point(folder, corner, f"{CELL} static current, {corner.name}",
                                      [netlist], body, reads, f"static_{corner.process}")
    currents, levels = {}, {}
    source = folder / f"static_{corner.process}.sp"
    for state in cell_states():
        check_stored(state, values[f"cn_{state.key}"], corner.vdd, source)
        if (values[f"y_{state.key}"] > corner.vdd / 2) == (values[f"cn_{state.key}"] > corner.vdd / 2):
            raise RuntimeError(f"{source}: Y is not the inverse of CN in {state.key}")
        currents[state] = values[f"idd_{state.key}"]
        levels[state] = values[f"cn_{state.key}"]
    return CornerResult(corner=corner, currents=currents, cn=levels, seconds=seconds,
                        verdict=judge(currents))


def study(netlist, corners, folder):
    path, netlist_hash = prepare_netlist(netlist, folder)
    results = []
    for corner in corners:
        result = run_corner(corner, folder, path)
        print_corner(result)
        results.append(result)
    return results, netlist_hash


def hand_current(schematic, corner, folder):
    """Sum of the off-device currents of the hand state, each device alone on the rails."""
    schematic = Path(schematic)
    if not schematic.is_file():
        raise FileNotFoundError(f"{schematic}: schematic missing")
    devices = cdl.read(schematic, CELL, ROOT / cdl.TEMPLATE)["devices"]
    body, reads = hand_body(corner, devices)
    parts, _ = operating_point(Path(folder) / "hand", corner,
                               f"{CELL} devices of {hand_state().label} on the rails, {corner.name}",
                               [], body, reads, f"hand_{corner.process}")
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
    print(f"{corner.name} (1 ngspice run, {result.seconds:.2f} s)", flush=True)
    print(f"  {'A':>2} {'B':>2} {'CN':>3} {'CN (V)':>8} {'Idd (nA)':>12}")
    for state in cell_states():
        print(f"  {state['A']:>2} {state['B']:>2} {state['CN']:>3} {result.cn[state]:8.4f} "
              f"{result.currents[state] * 1e9:12.4f}")
    for state in cell_states():
        print(f"{figure_name(state, corner)} = {result.currents[state] * 1e9:.4f}")
    print(f"{corner.process}: worst held {verdict.worst * 1e9:.4f} nA ({verdict.worst_state.label}), "
          f"median {verdict.median * 1e9:.4f} nA, ratio {verdict.worst / verdict.median:.2f}, "
          f"limit {RATIO_LIMIT:g}x and {ABSOLUTE_LIMIT * 1e9:g} nA, "
          f"{'PASS' if verdict.passed else 'FAIL'}", flush=True)


def write_report(results, netlist_hash, hand, schematic=False):
    by_corner = {result.corner.process: result for result in results}
    names = list(by_corner)
    hand_sum, hand_parts, hand_corner = hand
    simulated = by_corner[hand_corner.process].currents[hand_state()]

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
        "The runner writes one deck for each corner into build/celem2_static/ with the "
        "simulation module whichfirst.spice. Each deck holds six copies of the cell, one for "
        "each state of cells/whf_celem2_1/states.py with its own supply, and runs one `op` "
        "in one ngspice process with one thread. The stored state is set with `.nodeset` on CN "
        "and CNB, and the runner fails if CN settles on the other side of VDD/2 or Y is not "
        "its inverse. The runner prints the wall time of each run on the console. Without "
        "--schematic it runs on the extracted netlist, which must be newer than the layout "
        "and the schematic.",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Netlist | {netlist_row}, SHA-256 {netlist_hash[:16]} |",
        "| Models | cornerMOSlv.lib with the kit's OSDI models |",
    ]
    for result in results:
        corner = result.corner
        lines.append(f"| Corner {corner.process} | {corner.section}, {corner.vdd:g} V, "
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
    for state in cell_states():
        cells = " | ".join(f"{by_corner[name].currents[state] * 1e9:.4f}" for name in names)
        lines.append(f"| {state['A']} | {state['B']} | {state['CN']} | {cells} |")
    lines += [
        "",
        "| Corner | Median (nA) | Worst held state | Worst held (nA) | Ratio to median | Result |",
        "|---|---|---|---|---|---|",
    ]
    for result in results:
        verdict = result.verdict
        worst = verdict.worst_state
        lines.append(f"| {result.corner.process} | {verdict.median * 1e9:.4f} | "
                     f"{worst.label} | {verdict.worst * 1e9:.4f} | "
                     f"{verdict.worst / verdict.median:.2f} | "
                     f"{'PASS' if verdict.passed else 'FAIL'} |")
    lines += [
        "",
        "## Hand check",
        "",
        f"A second deck checks the held state {hand_state().label} at {hand_corner.process}. "
        f"It biases each schematic device alone with "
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
    parser.add_argument("--corner", action="append",
                        help="corner by name or process, repeatable")
    parser.add_argument("--out", type=Path, default=RUN_FOLDER,
                        help=f"run folder (default {RUN_FOLDER.relative_to(ROOT)})")
    args = parser.parse_args(argv)
    default = args.netlist is None and not args.corner and args.out == RUN_FOLDER

    try:
        netlist = CDL if args.schematic else args.netlist or EXTRACTED
        if not args.schematic and args.netlist is None:
            check_fresh()
        corners = ([spice.corner(name, ROOT / spice.LIMITS) for name in args.corner]
                   if args.corner else spice.corners(ROOT / spice.LIMITS))
        print(f"netlist {netlist}", flush=True)
        print(f"run folder {args.out}", flush=True)
        results, netlist_hash = study(netlist, corners, args.out)

        # Check one held state by hand and write the report
        if default:
            typical = next(result for result in results if result.corner.process == "tt")
            hand_sum, hand_parts = hand_current(CDL, typical.corner, args.out)
            ratio = hand_ratio(hand_sum, typical.currents[hand_state()])
            print(f"hand check {hand_state().label} tt: {hand_sum * 1e9:.4f} nA, "
                  f"ratio {ratio:.2f}", flush=True)
            write_report(results, netlist_hash, (hand_sum, hand_parts, typical.corner),
                         schematic=args.schematic)
            print(f"wrote {REPORT}", flush=True)
    except (OSError, RuntimeError, ValueError, cdl.CdlError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 2
    return 0 if all(result.verdict.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
