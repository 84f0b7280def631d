#!/usr/bin/env python3
# whf_celem2_1 delay beside sg13g2_nand2_1

import argparse
import os
import sys
from dataclasses import dataclass

from whichfirst import kitlib, spice

CELL = "whf_celem2_1"
KIT_CELL = "sg13g2_nand2_1"
BENCH = "celem2_delay"
STATE_NET = "cn"

# Drive and load at the first index of the kit's delay tables
TRANSITION = 18.6e-12
LOAD = "1f"

T_EDGE = 20e-12
WINDOW = 1e-9
EDGE_WINDOW = 400e-12
STEPS = spice.Steps(fine=2e-12, coarse=20e-12)
SETTLED = 0.1


@dataclass(frozen=True)
class Edge:
    figure: str
    cell: str
    last: str
    input_rises: bool
    output_rises: bool
    other: int
    cn: int = None

    @property
    def stem(self):
        return f"{self.figure}_{self.last.lower()}_last"


# Force CN of the C-element, whose start state is held; the NAND2 needs nothing
EDGES = tuple(edge for last in "AB" for edge in (
    Edge("y_rise", CELL, last, True, True, other=1, cn=1),
    Edge("y_fall", CELL, last, False, False, other=0, cn=0),
    Edge("nand2_rise", KIT_CELL, last, False, True, other=1),
    Edge("nand2_fall", KIT_CELL, last, True, False, other=1),
))
FIGURES = ("y_rise", "y_fall", "nand2_rise", "nand2_fall")


def longest_ramp(thresholds):
    return max(thresholds.ramp(TRANSITION, rises) for rises in (True, False))


def steps(thresholds):
    """Fine steps from the first input edge until the slowest output edge is over."""
    end = T_EDGE + longest_ramp(thresholds) + EDGE_WINDOW
    return spice.Steps(STEPS.fine, STEPS.coarse, ((T_EDGE, end),))


def stop_time(thresholds):
    return T_EDGE + longest_ramp(thresholds) + WINDOW


def edge_lines(edge, ports, vdd, thresholds):
    """One cell with its own inputs and load, the edge on its last input, and its measures."""
    stem = edge.stem
    nets = {"A": f"{stem}_a", "B": f"{stem}_b", "Y": f"{stem}_y", "VDD": "vdd", "VSS": "0"}
    last = nets[edge.last]
    other = nets["B" if edge.last == "A" else "A"]
    start, end = (0, vdd) if edge.input_rises else (vdd, 0)
    ramp = thresholds.ramp(TRANSITION, edge.input_rises)
    trigger, target = (point / 100 * vdd
                       for point in thresholds.delay_points(edge.input_rises, edge.output_rises))
    lines = [
        f"* {edge.cell} {edge.figure.replace('_', ' ')}, {edge.last} last",
        spice.ramp(f"{stem}_last", last, start, end, T_EDGE, ramp),
        f"V{stem}_other {other} 0 {edge.other * vdd:g}",
        spice.instance(stem, edge.cell, ports, nets),
        f"C{stem} {nets['Y']} 0 {LOAD}",
        spice.measure_level(f"{stem}_before", nets["Y"], T_EDGE),
        spice.measure_level(f"{stem}_after", nets["Y"], stop_time(thresholds)),
        spice.measure_delay(stem, last, trigger, edge.input_rises, nets["Y"], target,
                            edge.output_rises),
    ]
    if edge.cn is not None:
        lines.append(f".ic v(x{stem}.{STATE_NET})={edge.cn * vdd:g}")
    return lines


def bench_deck(run, thresholds, ports, plan=None):
    """Every edge of both cells, each on its own copy, in one transient."""
    vdd = run.setup.corner.vdd
    body = [f"VDD vdd 0 {vdd:g}"]
    for edge in EDGES:
        body += edge_lines(edge, ports[edge.cell], vdd, thresholds)
    return spice.deck(f"{CELL} and {KIT_CELL} delays, {run.setup.corner.name}", run.setup,
                      [run.netlist], body, plan or steps(thresholds), stop_time(thresholds))


def check_edges(values, vdd, source):
    """Each output on its rail before its edge and settled after it, then a positive delay."""
    for edge in EDGES:
        before, after = values[f"{edge.stem}_before"], values[f"{edge.stem}_after"]
        rail_before, rail_after = (0, vdd) if edge.output_rises else (vdd, 0)
        if abs(before - rail_before) > SETTLED * vdd:
            raise spice.SpiceError(f"{source}: {edge.stem} output before the edge is "
                                   f"{before:.3f} V, expected {rail_before:g} V")
        if abs(after - rail_after) > SETTLED * vdd:
            raise spice.SpiceError(f"{source}: {edge.stem} output after the edge is "
                                   f"{after:.3f} V, expected {rail_after:g} V")
        if values[edge.stem] is None:
            raise spice.SpiceError(f"{source}: measurement {edge.stem} missing, its output "
                                   f"never crossed")
        if not values[edge.stem] > 0:
            raise spice.SpiceError(f"{source}: {edge.stem} delay {values[edge.stem]:g} s is "
                                   f"not positive")


def figures(delays):
    """Slower order of each edge in ps, and the C-element against the NAND2."""
    values = {}
    for figure in FIGURES:
        orders = [delays[f"{figure}_{last}_last"] for last in "ab"]
        values[f"{figure}_ps"] = max(orders) * 1e12
    values["y_rise_vs_nand2"] = values["y_rise_ps"] / values["nand2_rise_ps"]
    values["y_fall_vs_nand2"] = values["y_fall_ps"] / values["nand2_fall_ps"]
    return values


def measure(run, thresholds, plan=None):
    """Delays of every edge from one run, in seconds, by the edge's stem."""
    ports = {CELL: spice.check_ports(run.netlist, CELL, spice.cell_ports(CELL)),
             KIT_CELL: spice.ports(run.netlist, KIT_CELL)}
    plan = plan or steps(thresholds)
    text = bench_deck(run, thresholds, ports, plan)
    names = [f"{edge.stem}{part}" for edge in EDGES for part in ("", "_before", "_after")]
    result = spice.run(run.folder, run.setup, text, "delays", BENCH, plan,
                       stop_time(thresholds), measures=names,
                       may_fail=[edge.stem for edge in EDGES])
    check_edges(result.values, run.setup.corner.vdd, run.folder / "delays.sp")
    print(f"{run.setup.corner.name}: {len(EDGES)} edges in 1 ngspice run, {result.points} time "
          f"points, {result.seconds:.2f} s", file=sys.stderr, flush=True)
    return {edge.stem: result.values[edge.stem] for edge in EDGES}


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"Delay of {CELL} from its last input beside {KIT_CELL}, started by signoff "
                    f"as the [[bench]] {BENCH} of signoff/whichfirst.toml at each corner. "
                    f"Both cells are driven with the Liberty input transition "
                    f"{TRANSITION * 1e12:g} ps and loaded with {LOAD}F; each figure is the "
                    f"slower of A last and B last.",
        epilog=f"It reads {', '.join(spice.SIGNOFF_SETTINGS)} and PDK_ROOT from the environment, "
               f"takes the slew and delay trip points from the kit's sg13g2_stdcell Liberty "
               f"file of the corner, runs every edge on its own copy of the cell in one "
               f"transient, and keeps the deck and log in SIGNOFF_DIR.")
    parser.parse_args(argv)

    try:
        run = spice.signoff_run(os.environ)
        thresholds = kitlib.thresholds(kitlib.path(run.setup.corner.name))
        delays = measure(run, thresholds)
    except (spice.SpiceError, kitlib.KitLibError, OSError) as error:
        print(f"{BENCH}: {error}", file=sys.stderr, flush=True)
        return 1
    for edge in EDGES:
        print(f"{run.setup.corner.name} {edge.stem}: {delays[edge.stem] * 1e12:.2f} ps",
              file=sys.stderr, flush=True)
    for name, figure in figures(delays).items():
        print(f"{name} = {figure:.4g}" if name.endswith("_vs_nand2") else f"{name} = {figure:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
