# The routed block: netlist and figures

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from whichfirst import hung

GENERATOR = "whichfirst.block"
DESIGN = "tagger_front"
PLATFORM = "ihp-sg13g2"
CHANNELS = 8
CONFIG = Path("block/config.mk")

# Kit cells of like size and pin count that stand in for the library's cells in the baseline
# block; an input that the stand-in has and the library cell lacks is tied low
BASELINE = {
    "whf_srdnu_1": ("sg13g2_sdfbbp_1", {"S_N": "SET_B", "R_N": "RESET_B", "Q": "Q", "Q_N": "Q_N"},
                    ("D", "SCD", "SCE", "CLK")),
    "whf_celem2_1": ("sg13g2_dlhq_1", {"A": "D", "B": "GATE", "Y": "Q"}, ()),
}
TIE_LOW = ("sg13g2_tielo", "L_LO")

# The netlist's kind, as its generated header names it
KINDS = {False: "library cells", True: "baseline with kit stand-ins"}

# Instances whose worst paths block/timing.tcl reports, the library's cells or their stand-ins
THROUGH = {"latch": r"hit_latch_\d+", "celem": r"coinc_\d+"}


class BlockError(RuntimeError):
    pass


# Netlist

def channel(i, channels):
    """Instances of one channel: hit latch, clear, coincidence with the next channel, synchronisers."""
    after = (i + 1) % channels
    flop = "sg13g2_dfrbp_1"
    return [
        (f"hit_latch_{i}", "whf_srdnu_1",
         {"S_N": f"hit_n[{i}]", "R_N": f"hit_clear_n[{i}]", "Q": f"hit_q[{i}]", "Q_N": f"hit_qn[{i}]"}),
        (f"hit_sync1_{i}", flop, {"CLK": "clk", "RESET_B": "rst_n", "D": f"hit_q[{i}]", "Q": f"hit_meta[{i}]"}),
        (f"hit_sync2_{i}", flop, {"CLK": "clk", "RESET_B": "rst_n", "D": f"hit_meta[{i}]", "Q": f"hit[{i}]"}),
        (f"clear_and_{i}", "sg13g2_and2_1", {"A": "clear", "B": f"hit[{i}]", "X": f"clear_d[{i}]"}),
        (f"clear_reg_{i}", flop, {"CLK": "clk", "RESET_B": "rst_n", "D": f"clear_d[{i}]", "Q_N": f"clear_qn[{i}]"}),
        (f"clear_gate_{i}", "sg13g2_and2_1", {"A": f"clear_qn[{i}]", "B": "rst_n", "X": f"hit_clear_n[{i}]"}),
        (f"coinc_{i}", "whf_celem2_1", {"A": f"hit_q[{i}]", "B": f"hit_q[{after}]", "Y": f"coinc_q[{i}]"}),
        (f"coinc_sync1_{i}", flop, {"CLK": "clk", "RESET_B": "rst_n", "D": f"coinc_q[{i}]", "Q": f"coinc_meta[{i}]"}),
        (f"coinc_sync2_{i}", flop, {"CLK": "clk", "RESET_B": "rst_n", "D": f"coinc_meta[{i}]", "Q": f"coinc[{i}]"}),
    ]


def activity(channels):
    """Any channel holding a hit, from the latches' Q_N, synchronised."""
    if channels % 4:
        raise BlockError(f"{channels} channels: the activity gate takes the latches four at a time")
    groups = [[f"hit_qn[{i}]" for i in range(start, start + 4)] for start in range(0, channels, 4)]
    instances = [(f"any_nand_{k}", "sg13g2_nand4_1",
                  {"A": group[0], "B": group[1], "C": group[2], "D": group[3], "Y": f"any_part[{k}]"})
                 for k, group in enumerate(groups)]
    names = [f"any_part[{k}]" for k in range(len(groups))]
    while len(names) > 1:
        joined = f"any_join[{len(instances)}]"
        instances.append((f"any_or_{len(instances)}", "sg13g2_or2_1", {"A": names[0], "B": names[1], "X": joined}))
        names = names[2:] + [joined]
    flop = "sg13g2_dfrbp_1"
    instances += [("any_sync1", flop, {"CLK": "clk", "RESET_B": "rst_n", "D": names[0], "Q": "any_meta"}),
                  ("any_sync2", flop, {"CLK": "clk", "RESET_B": "rst_n", "D": "any_meta", "Q": "any"})]
    return instances


def instances(channels=CHANNELS):
    if channels < 2:
        raise BlockError(f"{channels} channels: coincidence needs at least two")
    found = [one for i in range(channels) for one in channel(i, channels)]
    return found + activity(channels)


def substitute(found):
    """The baseline: each library cell replaced by its kit stand-in, unused inputs tied low."""
    out = []
    for name, master, pins in found:
        if master not in BASELINE:
            out.append((name, master, pins))
            continue
        kit, renamed, tied = BASELINE[master]
        missing = set(pins) - set(renamed)
        if missing:
            raise BlockError(f"{name}: {master} pins {sorted(missing)} have no place on {kit}")
        connections = {renamed[pin]: net for pin, net in pins.items()}
        for pin in tied:
            tie = f"{name}_tie_{pin.lower()}"
            out.append((tie, TIE_LOW[0], {TIE_LOW[1]: f"{tie}_lo"}))
            connections[pin] = f"{tie}_lo"
        out.append((name, kit, connections))
    return out


def ports(channels):
    return ([("input", "clk", None), ("input", "rst_n", None), ("input", "clear", None),
             ("input", "hit_n", channels), ("output", "hit", channels), ("output", "coinc", channels),
             ("output", "any", None)])


def wires(found, port_names):
    """Every net that no port names, as scalars and vectors."""
    vectors, scalars = {}, set()
    for _, _, pins in found:
        for net in pins.values():
            match = re.fullmatch(r"(\w+)\[(\d+)\]", net)
            if match:
                if match.group(1) not in port_names:
                    vectors[match.group(1)] = max(vectors.get(match.group(1), 0), int(match.group(2)) + 1)
            elif net not in port_names:
                scalars.add(net)
    return vectors, sorted(scalars)


def netlist(channels=CHANNELS, baseline=False):
    found = instances(channels)
    if baseline:
        found = substitute(found)
    names = [name for name, _, _ in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise BlockError(f"instance names given twice: {twice}")
    declared = ports(channels)
    port_names = {name for _, name, _ in declared}
    vectors, scalars = wires(found, port_names)

    lines = [f"// Generated by {GENERATOR} ({KINDS[baseline]}, {channels} channels); do not edit",
             f"module {DESIGN} ({', '.join(name for _, name, _ in declared)});"]
    for direction, name, width in declared:
        lines.append(f"  {direction} {f'[{width - 1}:0] ' if width else ''}{name};")
    for name, width in sorted(vectors.items()):
        lines.append(f"  wire [{width - 1}:0] {name};")
    for name in scalars:
        lines.append(f"  wire {name};")
    lines.append("")
    for name, master, pins in found:
        connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
        lines.append(f"  {master} {name} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def masters(text):
    """Instance count of each master in a structural netlist."""
    counts = {}
    for master in re.findall(r"^\s+(\w+)\s+\w+\s*\(\.", text, re.M):
        counts[master] = counts.get(master, 0) + 1
    return counts


def library_instances(text):
    """Instance count of each library master in a structural netlist."""
    return {master: count for master, count in masters(text).items() if master.startswith("whf_")}


# Figures of a run

def clock_seconds(text, where):
    """Seconds of an HH:MM:SS time."""
    match = re.fullmatch(r"(\d+):(\d\d):(\d\d)", text)
    if not match:
        raise BlockError(f"{where}: time {text!r} is not HH:MM:SS")
    hours, minutes, seconds = map(int, match.groups())
    return 3600 * hours + 60 * minutes + seconds


def pin_access(text, where):
    """CPU and elapsed seconds of the detailed router's pin access."""
    match = re.search(r"\[INFO DRT-0166\] Complete pin access\.\s*\n\s*\[INFO DRT-0267\] cpu time = (\S+), "
                      r"elapsed time = (\S+),", text)
    if not match:
        raise BlockError(f"{where}: no pin access with its times (DRT-0166 then DRT-0267)")
    return clock_seconds(match.group(1), where), clock_seconds(match.group(2), where)


def first_violations(text, where):
    """Violation count after the detailed router's first iteration."""
    start = re.search(r"\[INFO DRT-0195\] Start 0th optimization iteration\.", text)
    if not start:
        raise BlockError(f"{where}: no first detailed-route iteration (DRT-0195 0th)")
    rest = text[start.end():]
    following = re.search(r"\[INFO DRT-0195\] Start", rest)
    body = rest[:following.start()] if following else rest
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", body)
    if len(counts) != 1:
        raise BlockError(f"{where}: the first iteration gives {len(counts)} violation counts (DRT-0199), not one")
    return int(counts[0])


def final_violations(text):
    """Violations left in the router's final DRC report."""
    return len(re.findall(r"^violation type:", text, re.M))


def slacks(text, where):
    """Worst setup and hold slack in ns, as report_worst_slack prints them."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"worst slack (max|min) (-?\d+(?:\.\d+)?)", line.strip())
        if not match:
            raise BlockError(f"{where}: cannot read {line.strip()!r}")
        key = {"max": "setup", "min": "hold"}[match.group(1)]
        if key in found:
            raise BlockError(f"{where}: the {key} slack is given twice")
        found[key] = float(match.group(2))
    missing = [key for key in ("setup", "hold") if key not in found]
    if missing:
        raise BlockError(f"{where}: no {' or '.join(missing)} slack")
    return found


def path_slack(text, where):
    """Slack of the one path of a report_checks report."""
    if "No paths found" in text:
        raise BlockError(f"{where}: no path through the cell; its arcs are not timed")
    found = re.findall(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)", text, re.M)
    if len(found) != 1:
        raise BlockError(f"{where}: {len(found)} slack lines, expected one path")
    return float(found[0][0])


def path_arc(text, instance_pattern, where):
    """Input slew, load, delay and output edge of the first arc through an instance in a path report."""
    lines = text.splitlines()
    for k, line in enumerate(lines):
        entry = re.match(r"^\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([v^])\s+(\S+)/(\S+) \((\S+)\)", line)
        if not entry or not re.fullmatch(instance_pattern, entry.group(5)) or k + 1 >= len(lines):
            continue
        out = re.match(r"^\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([v^])\s+(\S+)/(\S+) \((\S+)\)",
                       lines[k + 1])
        if not out or out.group(6) != entry.group(5):
            raise BlockError(f"{where}: input pin {entry.group(5)}/{entry.group(6)} is not followed by its output")
        return {"cell": entry.group(7), "instance": entry.group(5), "related": entry.group(6),
                "slew": float(entry.group(1)), "pin": out.group(7), "load": float(out.group(1)),
                "delay": float(out.group(3)), "rises": out.group(5) == "^"}
    raise BlockError(f"{where}: no arc through an instance matching {instance_pattern}")


def floorplan(text, where):
    """Core area, instance area and utilisation that the floorplan reports."""
    found = {}
    for key, code in (("core_um2", "IFP-0102"), ("instances_um2", "IFP-0103"), ("utilisation", "IFP-0104")):
        match = re.search(rf"\[INFO {code}\][^:]*:\s+(\d+(?:\.\d+)?)", text)
        if not match:
            raise BlockError(f"{where}: no {code} line")
        found[key] = float(match.group(1))
    return found


def kept(text, where):
    """Instances that the floorplan hook marked dont_touch."""
    found = re.findall(r"^keep\.tcl: dont_touch on (\d+) instances of ", text, re.M)
    if len(found) != 1:
        raise BlockError(f"{where}: {len(found)} dont_touch lines of keep.tcl, expected one")
    return int(found[0])


def components(text, where):
    """Instance count of each master in the final DEF."""
    body = re.search(r"^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not body:
        raise BlockError(f"{where}: no COMPONENTS section")
    masters = re.findall(r"^\s*-\s+\S+\s+(\S+)", body.group(2), re.M)
    if len(masters) != int(body.group(1)):
        raise BlockError(f"{where}: COMPONENTS gives {body.group(1)} instances but lists {len(masters)}")
    counts = {}
    for master in masters:
        counts[master] = counts.get(master, 0) + 1
    return counts


def fill_instances(counts):
    return sum(number for master, number in counts.items() if re.match(r"sg13g2_(fill|decap)_", master))


def design_area(text, where):
    """Cell area and utilisation that the flow's last report gives."""
    found = re.findall(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.", text, re.M)
    if len(found) != 1:
        raise BlockError(f"{where}: {len(found)} design area lines, expected one")
    return {"area_um2": float(found[0][0]), "utilisation": float(found[0][1]) / 100}


def read_file(path):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: missing; the flow did not write it")
    return path.read_text(errors="replace")


def netlist_is_baseline(text, where):
    """Whether the run's netlist is the baseline, from its generated header."""
    first = text.splitlines()[:1]
    kinds = "|".join(re.escape(kind) for kind in KINDS.values())
    match = re.fullmatch(rf"// Generated by {GENERATOR} \(({kinds}), \d+ channels\); do not edit",
                         first[0] if first else "")
    if not match:
        raise BlockError(f"{where}: not a netlist that {GENERATOR} wrote")
    return match.group(1) == KINDS[True]


def figures(folder, variant="base"):
    """Every figure of one flow run in folder."""
    folder = Path(folder)
    logs = folder / "logs" / PLATFORM / DESIGN / variant
    reports = folder / "reports" / PLATFORM / DESIGN / variant
    results = folder / "results" / PLATFORM / DESIGN / variant
    route, plan = logs / "5_2_route.log", logs / "2_1_floorplan.log"
    route_text, plan_text = read_file(route), read_file(plan)
    netlist_text = read_file(folder / f"{DESIGN}.v")
    baseline = netlist_is_baseline(netlist_text, folder / f"{DESIGN}.v")
    placed = components(read_file(results / "6_final.def"), results / "6_final.def")
    given = masters(netlist_text)
    total = sum(given.values())
    cells = stand_ins() if baseline else set(library_instances(netlist_text))
    library = sum(given.get(master, 0) for master in cells)
    found = {"baseline": baseline,
             "netlist": {"library": library, "kit": total - library},
             "added": sum(placed.values()) - fill_instances(placed) - total,
             "fill": fill_instances(placed),
             "floorplan": floorplan(plan_text, plan),
             "final": design_area(read_file(logs / "6_report.log"), logs / "6_report.log"),
             "pin_access_s": pin_access(route_text, route),
             "first_violations": first_violations(route_text, route),
             "final_violations": final_violations(read_file(reports / "5_route_drc.rpt")),
             "slack_ns": slacks(read_file(reports / "6_block_slack.rpt"), reports / "6_block_slack.rpt"),
             "through_ns": {}}
    if found["added"] < 0:
        raise BlockError(f"{results / '6_final.def'} holds fewer instances than the netlist")
    held = kept(plan_text, plan)
    if held != found["netlist"]["library"]:
        raise BlockError(f"{plan}: keep.tcl kept {held} instances, but the netlist holds "
                         f"{found['netlist']['library']} of the library's cells or their stand-ins")
    for name, instances in THROUGH.items():
        path = reports / f"6_block_{name}.rpt"
        text = read_file(path)

        # A stand-in may pass no timed path, as a kit latch whose gate is no clock
        if baseline and text.strip() == "No paths found.":
            found["through_ns"][name] = None
            continue
        found["through_ns"][name] = path_slack(text, path)
        path_arc(text, instances, path)
    return found


def slack_text(value):
    return "no timed path" if value is None else f"{value:.4f} ns"


def report_text(found, seconds=None):
    """A short Markdown table of one run's figures."""
    plan, final = found["floorplan"], found["final"]
    cpu, elapsed = found["pin_access_s"]
    kind = "kit stand-ins of the library's cells" if found["baseline"] else "library cells"
    rows = [(f"netlist instances, {kind}", found["netlist"]["library"]),
            ("netlist instances, other kit cells", found["netlist"]["kit"]),
            ("instances the flow added (buffers, clock tree, ties)", found["added"]),
            ("fill instances", found["fill"]),
            ("core area", f"{plan['core_um2']:.1f} um2"),
            ("utilisation of the netlist", f"{plan['utilisation']:.3f}"),
            ("utilisation after the flow", f"{final['utilisation']:.2f} ({final['area_um2']:.0f} um2)"),
            ("worst setup slack", f"{found['slack_ns']['setup']:.4f} ns"),
            ("worst hold slack", f"{found['slack_ns']['hold']:.4f} ns"),
            ("worst setup slack through the latches (hit_latch_N)", slack_text(found["through_ns"]["latch"])),
            ("worst setup slack through the C-elements (coinc_N)", slack_text(found["through_ns"]["celem"])),
            ("violations after the first detailed-route iteration", found["first_violations"]),
            ("violations after detailed routing", found["final_violations"]),
            ("pin access", f"{elapsed} s elapsed, {cpu} s CPU")]
    if seconds is not None:
        rows.append(("flow wall time", f"{seconds:.0f} s"))
    lines = [f"# {DESIGN}, {kind}", "", "| Figure | Value |", "|---|---|"]
    lines += [f"| {name} | {value} |" for name, value in rows]
    return "\n".join(lines) + "\n"


# Flow run

def stand_ins():
    return {kit for kit, _, _ in BASELINE.values()}


def kept_masters(baseline):
    """Masters whose instances the flow must leave as they are."""
    return " ".join(sorted(stand_ins())) if baseline else "whf_*"


def run_flow(folder, netlist, cores, baseline=False):
    """Run the flow on a netlist in a fresh folder, its output in flow.log there."""
    flow = os.environ.get("FLOW_HOME")
    if not flow or not (Path(flow) / "Makefile").is_file():
        raise BlockError(f"FLOW_HOME ({flow or 'unset'}) holds no OpenROAD-flow-scripts Makefile")
    folder = Path(folder).resolve()
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / part, ignore_errors=True)
    log = folder / "flow.log"
    command = ["make", "-f", str(Path(flow) / "Makefile"), f"DESIGN_CONFIG={CONFIG.resolve()}",
               f"WORK_HOME={folder}", f"BLOCK_NETLIST={Path(netlist).resolve()}", f"NUM_CORES={cores}",
               f"BLOCK_KEEP={kept_masters(baseline)}"]
    print(f"block: {' '.join(command)}", flush=True)
    start = time.monotonic()
    with open(log, "w") as out:
        completed = hung.run(command, "the flow", log, cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                             stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - start
    if completed.returncode:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise BlockError(f"the flow failed with {completed.returncode} after {seconds:.0f} s; "
                         f"end of {log}:\n" + "\n".join(tail))
    return seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}", description="Netlist, flow run and figures "
                                     "of the routed block")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("netlist", help="write the block's netlist")
    run = commands.add_parser("run", help="write the netlist, run the flow and report its figures")
    report = commands.add_parser("report", help="report the figures of a finished run")
    for each in (write, run):
        each.add_argument("--channels", type=int, default=CHANNELS)
        each.add_argument("--baseline", action="store_true", help="kit stand-ins in place of the library's cells")
    write.add_argument("--out", required=True)
    run.add_argument("--cores", type=int, default=os.cpu_count())
    for each in (run, report):
        each.add_argument("--folder", required=True, help="the run's folder (WORK_HOME)")
    args = parser.parse_args(argv)

    try:
        if args.command == "netlist":
            out = Path(args.out)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(netlist(args.channels, args.baseline))
            print(f"wrote {out}")
            return 0
        folder = Path(args.folder)
        seconds = None
        if args.command == "run":
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "report.md").unlink(missing_ok=True)
            path = folder / f"{DESIGN}.v"
            path.write_text(netlist(args.channels, args.baseline))
            seconds = run_flow(folder, path, args.cores, args.baseline)
        page = report_text(figures(folder), seconds)
        (folder / "report.md").write_text(page)
        print(page, end="")
        return 0
    except (BlockError, hung.HungTool) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
