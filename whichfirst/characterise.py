# Characterisation of the library's cells

import argparse
import json
import math
import multiprocessing.util
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from whichfirst import kitlib, source, spice

BENCH = "characterise"
RESULTS = "build/characterise"
EXTRACTED = "build/extracted/{cell}.spice"

# Start of the measured edge, after the held state has been released
T_EDGE = 100e-12

# Output settling allowance after the input ramp, and its growth with the load
SETTLE = 500e-12
SETTLE_PER_FARAD = 15e-12 / 1e-15
SETTLE_TRIES = 3

# Gear integration with a tight truncation error; the largest step is then a share of the
# slower of input ramp and output edge, within bounds
OPTIONS = ".option method=gear trtol=0.15 chgtol=1e-16"
STEP_SHARE = 0.1
STEP_LEAST = 5e-12
STEP_MOST = 100e-12
EDGE_PER_FARAD = 4e-12 / 1e-15

# Rails: a node within this share of VDD of its rail is at it
RAIL_BAND = 0.1

# Constraint runs: judged this long after the last edge, at this largest step; a state
# drawing more than STATIC_CURRENT from the supply is not at rest
JUDGE_AFTER = 2.5e-9
CONSTRAINT_STEP = 20e-12
STATIC_CURRENT = 1e-6
RESOLUTION = 1e-12
SEARCH_RUNS = 40
NOMINAL_LEAST = 20e-12

# Liberty's tables, by the kit's template names
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
PASSIVE_TEMPLATE = "passive_POWER_7x1ds1"
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
PULSE_TEMPLATE = "mpw_CONSTRAINT_4x4"

TIMING_TYPES = ("combinational", "preset", "clear")
SENSES = ("positive_unate", "negative_unate")
CONSTRAINT_TYPES = ("min_pulse_width", "recovery_rising", "removal_rising")


class CharacteriseError(RuntimeError):
    pass


# Cell models

@dataclass(frozen=True)
class Edge:
    """An input edge from a stable state."""
    pin: str
    rises: bool
    start: str

    @property
    def name(self):
        return f"{self.pin.lower()}_{'rise' if self.rises else 'fall'}_from_{self.start}"


@dataclass(frozen=True)
class Model:
    cell: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    states: dict
    storage: tuple
    functions: dict
    power_pin: str
    arcs: tuple
    passive: tuple
    constraints: tuple

    def level(self, state, net):
        return self.states[state][net]

    def after(self, edge):
        """Output levels once the edge has passed: the stable state that it leads to."""
        levels = dict(self.states[edge.start])
        levels[edge.pin] = int(edge.rises)
        inputs = {pin: levels[pin] for pin in self.inputs}
        switching = {arc["pin"]: direction for arc in self.arcs for direction in ("rise", "fall")
                     if arc["related"] == edge.pin and edge.start in arc.get(direction, ())}
        outputs = {pin: int(switching[pin] == "rise") if pin in switching else levels[pin]
                   for pin in self.outputs}
        for name, state in self.states.items():
            if all(state[pin] == level for pin, level in {**inputs, **outputs}.items()):
                return name
        raise CharacteriseError(f"{self.cell}: no state has "
                                f"{' '.join(f'{k}={v}' for k, v in {**inputs, **outputs}.items())}, "
                                f"which {edge.name} leads to")

    def delay_edges(self):
        found = []
        for arc in self.arcs:
            for direction in ("rise", "fall"):
                for start in arc.get(direction, ()):
                    rises = not self.level(start, arc["related"])
                    edge = Edge(arc["related"], rises, start)
                    if edge not in found:
                        found.append(edge)
        return tuple(found)

    def passive_edges(self):
        return tuple(Edge(entry["pin"], direction == "rise", entry[direction])
                     for entry in self.passive for direction in ("rise", "fall"))

    def held(self):
        """Nets that a state names beyond the inputs: the nodes that hold it."""
        first = next(iter(self.states.values()))
        return tuple(net for net in first if net not in self.inputs)


def model(cell, cells="cells", config=spice.CONFIG):
    """The timing model of cells/CELL/timing.py, checked against the cell's ports."""
    path = Path(cells) / cell / "timing.py"
    if not path.is_file():
        raise CharacteriseError(f"{path}: timing model of {cell} missing")
    table = source.execute(path, CharacteriseError)
    missing = [key for key in ("STATES", "STORAGE", "FUNCTIONS", "POWER_PIN", "ARCS", "PASSIVE",
                               "CONSTRAINTS") if key not in table]
    if missing:
        raise CharacteriseError(f"{path}: {', '.join(missing)} missing")
    try:
        ports = tuple(spice.cell_ports(cell, config))
    except spice.SpiceError as error:
        raise CharacteriseError(str(error)) from None
    signals = [port for port in ports if port.upper() not in ("VDD", "VSS")]
    functions = table["FUNCTIONS"]
    if not isinstance(functions, dict) or not functions:
        raise CharacteriseError(f"{path}: FUNCTIONS must name every output")
    outputs = tuple(pin for pin in signals if pin in functions)
    inputs = tuple(pin for pin in signals if pin not in functions)
    unknown = [pin for pin in functions if pin not in signals]
    if unknown:
        raise CharacteriseError(f"{path}: FUNCTIONS names {' '.join(unknown)}, not a port of "
                                f"{cell} ({' '.join(signals)})")
    result = Model(cell=cell, ports=ports, inputs=inputs, outputs=outputs,
                   states=table["STATES"], storage=table["STORAGE"], functions=functions,
                   power_pin=table["POWER_PIN"], arcs=tuple(table["ARCS"]),
                   passive=tuple(table["PASSIVE"]), constraints=tuple(table["CONSTRAINTS"]))
    check_model(result, path)
    return result


def check_model(found, path):
    states = found.states
    if not isinstance(states, dict) or not states:
        raise CharacteriseError(f"{path}: STATES must be a table of named states")
    nets = None
    for name, state in states.items():
        if not isinstance(state, dict):
            raise CharacteriseError(f"{path}: state {name} is not a table of nets")
        if nets is None:
            nets = list(state)
        if list(state) != nets:
            raise CharacteriseError(f"{path}: state {name} names {' '.join(state)}, not "
                                    f"{' '.join(nets)}")
        for net, level in state.items():
            if level not in (0, 1) or isinstance(level, bool):
                raise CharacteriseError(f"{path}: state {name} gives {net} = {level!r}, not 0 or 1")
    lacking = [pin for pin in (*found.inputs, *found.outputs) if pin not in nets]
    if lacking:
        raise CharacteriseError(f"{path}: STATES lack {' '.join(lacking)}")
    if found.power_pin not in found.outputs:
        raise CharacteriseError(f"{path}: POWER_PIN {found.power_pin} is not an output")
    for number, arc in enumerate(found.arcs, start=1):
        where = f"{path}: ARCS entry {number}"
        if arc.get("pin") not in found.outputs or arc.get("related") not in found.inputs:
            raise CharacteriseError(f"{where}: pin must be an output and related an input")
        if arc.get("type") not in TIMING_TYPES or arc.get("sense") not in SENSES:
            raise CharacteriseError(f"{where}: type must be one of {', '.join(TIMING_TYPES)} "
                                    f"and sense one of {', '.join(SENSES)}")
        if not arc.get("rise") and not arc.get("fall"):
            raise CharacteriseError(f"{where}: no rise or fall states")
        for direction in ("rise", "fall"):
            for start in arc.get(direction, ()):
                if start not in states:
                    raise CharacteriseError(f"{where}: no state {start}")
                if states[start][arc["pin"]] == int(direction == "rise"):
                    raise CharacteriseError(f"{where}: {arc['pin']} is already "
                                            f"{int(direction == 'rise')} in {start}")
    for edge in (*found.delay_edges(), *found.passive_edges()):
        if edge.start not in states:
            raise CharacteriseError(f"{path}: no state {edge.start} for {edge.pin}")
        if states[edge.start][edge.pin] == int(edge.rises):
            raise CharacteriseError(f"{path}: {edge.pin} cannot {'rise' if edge.rises else 'fall'} "
                                    f"from {edge.start}, where it is already {int(edge.rises)}")
        found.after(edge)
    for number, entry in enumerate(found.constraints, start=1):
        where = f"{path}: CONSTRAINTS entry {number}"
        if entry.get("type") not in CONSTRAINT_TYPES:
            raise CharacteriseError(f"{where}: type must be one of {', '.join(CONSTRAINT_TYPES)}")
        for key in ("from", "writes"):
            if entry.get(key) not in states:
                raise CharacteriseError(f"{where}: {key} names no state")
        pins = [entry.get("pin"), *([entry.get("related")] if entry["type"] != "min_pulse_width"
                                    else [])]
        if any(pin not in found.inputs for pin in pins):
            raise CharacteriseError(f"{where}: pin and related must be inputs")


# Grids and thresholds

@dataclass(frozen=True)
class Grid:
    slews: tuple
    loads: tuple
    constraint_slews: tuple
    pulse_slews: tuple
    passive_slews: tuple
    time_unit: float
    load_unit: float


def grid(liberty):
    """Index grids of the kit's templates, in seconds and farads."""
    try:
        templates = kitlib.templates(liberty)
        units = kitlib.units(liberty)
    except kitlib.KitLibError as error:
        raise CharacteriseError(str(error)) from None
    needed = (DELAY_TEMPLATE, POWER_TEMPLATE, PASSIVE_TEMPLATE, CONSTRAINT_TEMPLATE,
              PULSE_TEMPLATE)
    missing = [name for name in needed if name not in templates]
    if missing:
        raise CharacteriseError(f"{liberty}: no template {', '.join(missing)}")
    delay, power = templates[DELAY_TEMPLATE], templates[POWER_TEMPLATE]
    if delay.indices != power.indices:
        raise CharacteriseError(f"{liberty}: {POWER_TEMPLATE} and {DELAY_TEMPLATE} differ in "
                                f"their indices")
    time_unit, load_unit = units["time"], units["capacitance"]
    constraint = templates[CONSTRAINT_TEMPLATE].indices
    if constraint[0] != constraint[1]:
        raise CharacteriseError(f"{liberty}: {CONSTRAINT_TEMPLATE} has two different indices")
    return Grid(slews=tuple(value * time_unit for value in delay.indices[0]),
                loads=tuple(value * load_unit for value in delay.indices[1]),
                constraint_slews=tuple(value * time_unit for value in constraint[0]),
                pulse_slews=tuple(value * time_unit
                                  for value in templates[PULSE_TEMPLATE].indices[0]),
                passive_slews=tuple(value * time_unit
                                    for value in templates[PASSIVE_TEMPLATE].indices[0]),
                time_unit=time_unit, load_unit=load_unit)


# Picks and judgement

def slowest(by_state):
    """The state whose delay is greatest, from {state: (delay, ...)}; a tie keeps the first."""
    if not by_state:
        raise CharacteriseError("no side state to pick from")
    best = None
    for state, figures in by_state.items():
        delay = figures[0]
        if delay is None or not math.isfinite(delay):
            raise CharacteriseError(f"side state {state} has no delay")
        if best is None or delay > by_state[best][0]:
            best = state
    return best


def written(levels, target, current, vdd):
    """Whether a run wrote target: every node at the rail that target gives it, and the
    supply current static. A node missing from levels fails."""
    for net, level in target.items():
        if net not in levels:
            raise CharacteriseError(f"no level for {net} at the judging time")
        if abs(levels[net] - level * vdd) > RAIL_BAND * vdd:
            return False
    return abs(current) <= STATIC_CURRENT


# Decks

def net(model, name):
    """The deck's net for a port or a node inside the cell."""
    if name in model.ports:
        return name.lower()
    return f"xdut.{name.lower()}"


def deck_text(model, corner, header, netlist):
    """One deck for every run of a cell at a corner: each input a five-point PWL, every
    output loaded, every holding node set by .ic; all of it in parameters."""
    lines = [f"* {model.cell} characterisation, {corner.name}", f".include {header}",
             f".include {Path(netlist).resolve()}", ""]
    params = ["load=1f"]
    for pin in model.inputs:
        p = pin.lower()
        params += [f"{p}_v0=0", f"{p}_t1=1", f"{p}_v1=0", f"{p}_t2=2", f"{p}_v2=0", f"{p}_t3=3",
                   f"{p}_v3=0", f"{p}_t4=4", f"{p}_v4=0"]
    params += [f"ic_{node.lower()}=0" for node in model.held()]
    lines += [f".param {' '.join(params[i:i + 8])}" for i in range(0, len(params), 8)]
    lines += ["", f"VDD vdd 0 {corner.vdd:g}"]
    for pin in model.inputs:
        p = pin.lower()
        lines.append(f"V{p} {p} 0 PWL(0 {{{p}_v0}} {{{p}_t1}} {{{p}_v1}} {{{p}_t2}} {{{p}_v2}} "
                     f"{{{p}_t3}} {{{p}_v3}} {{{p}_t4}} {{{p}_v4}})")
    nets = {port: ("vdd" if port.upper() == "VDD" else "0" if port.upper() == "VSS"
                   else port.lower()) for port in model.ports}
    lines.append(spice.instance("dut", model.cell, model.ports, nets))
    lines += [f"C{pin.lower()} {pin.lower()} 0 {{load}}" for pin in model.outputs]
    lines += [f".ic v({net(model, node)})={{ic_{node.lower()}}}" for node in model.held()]
    lines += ["", OPTIONS, ".end", ""]
    return "\n".join(lines)


def waveform(points, end):
    """Five (time, level) points of an input from a list of its corners, held to end."""
    points = list(points)
    if len(points) > 5:
        raise CharacteriseError(f"an input has {len(points)} corners, the deck holds 5")
    while len(points) < 5:
        points.append((max(end, points[-1][0]) + 1e-9 * len(points), points[-1][1]))
    times = [t for t, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise CharacteriseError(f"input corners must follow in time, got {times}")
    return points


def input_params(model, state, vdd, corners, end):
    """Parameters of every input: held at the state's level, unless corners gives its own."""
    params = {}
    for pin in model.inputs:
        points = corners.get(pin) or [(0.0, model.level(state, pin) * vdd)]
        if points[0][0] != 0.0:
            points = [(0.0, points[0][1]), *points]
        for index, (t, level) in enumerate(waveform(points, end)):
            p = pin.lower()
            if index:
                params[f"{p}_t{index}"] = t
            params[f"{p}_v{index}"] = level
    return params


def held_params(model, state, vdd):
    return {f"ic_{node.lower()}": model.level(state, node) * vdd for node in model.held()}


def max_step(ramp, load):
    edge = max(ramp, EDGE_PER_FARAD * load + 20e-12)
    return min(STEP_MOST, max(STEP_LEAST, edge * STEP_SHARE))


def tran(step, stop):
    """A transient a little past stop, so that measures at stop find their point."""
    end = stop + 2 * step
    return f"tran {spice.value(step)} {spice.value(end)} 0 {spice.value(step)}", \
        math.ceil(end / step) + 200


# Workers

_SESSIONS = {}


@dataclass(frozen=True)
class Job:
    cell: str
    corner: str
    group: str
    kind: str
    item: object
    folder: str
    netlist: str
    limits: str
    cells: str
    config: str
    kit_liberty: str


def start_worker():
    """Close this worker's sessions when it ends, so that ngspice is waited for and its CPU
    time reaches the run's count."""
    multiprocessing.util.Finalize(None, close_sessions, exitpriority=10)


def close_sessions():
    for key in list(_SESSIONS):
        _SESSIONS.pop(key).close()


def session(job, found, corner):
    """This worker's session of the job's cell and corner, loaded once."""
    key = (job.cell, corner.name, job.netlist, job.folder)
    if key in _SESSIONS and _SESSIONS[key].process.poll() is None:
        return _SESSIONS[key]
    folder = Path(job.folder) / f"worker{os.getpid()}" / f"{job.cell}_{corner.name}"
    setup = spice.own_setup(corner, folder)
    netlist = Path(job.netlist)
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist}: extracted netlist missing, run "
                                f"signoff extract signoff/whichfirst.toml {job.cell}")
    try:
        spice.check_ports(netlist, job.cell, found.ports)
    except spice.SpiceError as error:
        raise CharacteriseError(str(error)) from None
    text = deck_text(found, corner, setup.header, netlist)
    _SESSIONS[key] = spice.Session(folder, setup, text, job.cell, BENCH)
    return _SESSIONS[key]


def run_job(job):
    """One job in a worker: its figures, or an error naming the deck and the log."""
    started = time.perf_counter()
    try:
        found = model(job.cell, job.cells, job.config)
        corner = spice.corner(job.corner, job.limits)
        thresholds = kitlib.thresholds(job.kit_liberty)
        sheet = grid(job.kit_liberty)
        ses = session(job, found, corner)
        runs = ses.runs
        work = {"delay": delay_job, "passive": passive_job, "constraint": constraint_job,
                "leakage": leakage_job}[job.kind]
        figures = work(ses, found, corner, thresholds, sheet, job.item)
    except (CharacteriseError, spice.SpiceError, kitlib.KitLibError, OSError) as error:
        for key in [key for key in _SESSIONS if key[:2] == (job.cell, job.corner)]:
            _SESSIONS.pop(key).close()
        return {"job": job.group, "error": str(error)}
    return {"job": job.group, "figures": figures, "runs": ses.runs - runs,
            "seconds": time.perf_counter() - started}


# Delay and slew tables

def delay_job(ses, found, corner, thresholds, sheet, edge):
    """Delay, transition, energy and input charge of every output at every table point."""
    points, settles = {}, {}
    for i, slew in enumerate(sheet.slews):
        for j, load in enumerate(sheet.loads):
            # Start from the settling time that the point of the row above needed
            figures = edge_run(ses, found, corner, thresholds, edge, slew, load,
                               settles.get(j, 0.0))
            settles[j] = figures.pop("settle")
            points[f"{i},{j}"] = figures
    return {"edge": edge.name, "points": points}


def edge_run(ses, found, corner, thresholds, edge, slew, load, settle=0.0):
    vdd = corner.vdd
    ramp = thresholds.ramp(slew, edge.rises)
    final = found.after(edge)
    switching = [pin for pin in found.outputs
                 if found.level(edge.start, pin) != found.level(final, pin)]
    start_level, end_level = (0.0, vdd) if edge.rises else (vdd, 0.0)
    settle = max(settle, SETTLE + SETTLE_PER_FARAD * load)
    for attempt in range(SETTLE_TRIES):
        stop = T_EDGE + ramp + settle
        corners = {edge.pin: [(T_EDGE, start_level), (T_EDGE + ramp, end_level)]}
        params = {"load": load, **held_params(found, edge.start, vdd),
                  **input_params(found, edge.start, vdd, corners, stop)}
        analysis, points = tran(max_step(ramp, load), stop)
        case = f"{edge.name} slew {slew * 1e12:.4g} ps load {load * 1e15:.4g} fF"
        ses.run(case, params=params, analysis=analysis, points=points)
        lines = []
        for pin in found.outputs:
            p = pin.lower()
            lines += [f".meas tran {p}_before FIND v({p}) AT={spice.value(T_EDGE)}",
                      f".meas tran {p}_after FIND v({p}) AT={spice.value(stop)}"]
        lines += [f".meas tran supply INTEG i(vdd) from={spice.value(T_EDGE)} "
                  f"to={spice.value(stop)}",
                  f".meas tran input INTEG i(v{edge.pin.lower()}) from={spice.value(T_EDGE)} "
                  f"to={spice.value(stop)}"]
        values = ses.measure(case, lines)
        if all(abs(values[f"{pin.lower()}_after"] - found.level(final, pin) * vdd)
               <= RAIL_BAND * vdd for pin in found.outputs):
            break
        settle *= 2
    else:
        raise CharacteriseError(f"{ses.deck}, case {case}: outputs not settled "
                                f"{settle / 2 * 1e9:.3g} ns after the input edge; "
                                f"see {ses.log_path}")
    for pin in found.outputs:
        before = values[f"{pin.lower()}_before"]
        if abs(before - found.level(edge.start, pin) * vdd) > RAIL_BAND * vdd:
            raise CharacteriseError(f"{ses.deck}, case {case}: {pin} is {before:.3f} V before "
                                    f"the edge, not the level of state {edge.start}; "
                                    f"see {ses.log_path}")
    figures = {"supply": -values["supply"] * vdd, "input": abs(values["input"]),
               "window": stop - T_EDGE, "settle": settle,
               "rises": [pin for pin in switching if found.level(final, pin)]}
    trigger = (thresholds.input_threshold_pct_rise if edge.rises
               else thresholds.input_threshold_pct_fall) / 100 * vdd
    lines = []
    for pin in switching:
        p = pin.lower()
        rises = bool(found.level(final, pin))
        output_point = (thresholds.output_threshold_pct_rise if rises
                        else thresholds.output_threshold_pct_fall) / 100 * vdd
        lower, upper = ((thresholds.slew_lower_threshold_pct_rise,
                         thresholds.slew_upper_threshold_pct_rise) if rises else
                        (thresholds.slew_lower_threshold_pct_fall,
                         thresholds.slew_upper_threshold_pct_fall))
        first, second = (lower, upper) if rises else (upper, lower)
        lines += [spice.measure_delay(f"{p}_delay", edge.pin.lower(), trigger, edge.rises, p,
                                      output_point, rises),
                  f".meas tran {p}_slew TRIG v({p}) VAL={spice.value(first / 100 * vdd)} "
                  f"{spice.edge(rises)}=1 TARG v({p}) VAL={spice.value(second / 100 * vdd)} "
                  f"{spice.edge(rises)}=1"]
    values = ses.measure(case, lines) if lines else {}
    for pin in switching:
        p = pin.lower()
        delay, transition = values[f"{p}_delay"], values[f"{p}_slew"]
        if not transition > 0:
            raise CharacteriseError(f"{ses.deck}, case {case}: {pin} transition "
                                    f"{transition:g} s is not positive; see {ses.log_path}")
        figures[pin] = (delay, transition / thresholds.slew_derate_from_library)
    return figures


# Input edges that switch no output

def passive_job(ses, found, corner, thresholds, sheet, edge):
    """Supply energy and input charge of an edge that leaves every output as it was."""
    final = found.after(edge)
    if any(found.level(edge.start, pin) != found.level(final, pin) for pin in found.outputs):
        raise CharacteriseError(f"{found.cell}: {edge.name} switches an output, so it is no "
                                f"passive edge")
    points = {}
    for i, slew in enumerate(sheet.passive_slews):
        figures = edge_run(ses, found, corner, thresholds, edge, slew, sheet.loads[0])
        figures.pop("settle")
        points[f"{i}"] = figures
    return {"edge": edge.name, "points": points}


# Leakage in every state

def leakage_job(ses, found, corner, thresholds, sheet, _):
    """Power drawn from every source with the cell held in each state, one run a state."""
    vdd = corner.vdd
    figures = {}
    for name in found.states:
        params = {"load": sheet.loads[0], **held_params(found, name, vdd),
                  **input_params(found, name, vdd, {}, 2e-9)}
        case = f"leakage {name}"
        analysis, points = tran(100e-12, 2e-9)
        ses.run(case, params=params, analysis=analysis, points=points)
        lines = [f".meas tran i_vdd FIND i(vdd) AT=2n"]
        lines += [f".meas tran i_{pin.lower()} FIND i(v{pin.lower()}) AT=2n"
                  for pin in found.inputs]
        lines += [f".meas tran v_{node.lower()} FIND v({net(found, node)}) AT=2n"
                  for node in found.states[name]]
        values = ses.measure(case, lines)
        wrong = [node for node in found.states[name]
                 if abs(values[f"v_{node.lower()}"] - found.level(name, node) * vdd)
                 > RAIL_BAND * vdd]
        if wrong:
            raise CharacteriseError(f"{ses.deck}, case {case}: {' '.join(wrong)} left the "
                                    f"state {name}; see {ses.log_path}")
        power = -values["i_vdd"] * vdd
        power -= sum(values[f"i_{pin.lower()}"] * found.level(name, pin) * vdd
                     for pin in found.inputs)
        figures[name] = power
    return {"leakage": figures}


# Constraints

def constraint_points(entry, sheet):
    """Table points of a constraint by number: (row, constrained slew, related slew)."""
    if entry["type"] == "min_pulse_width":
        return {number: (0, slew, None) for number, slew in enumerate(sheet.pulse_slews)}
    slews = sheet.constraint_slews
    return {i * len(slews) + j: (i, a, b) for i, a in enumerate(slews)
            for j, b in enumerate(slews)}


def constraint_job(ses, found, corner, thresholds, sheet, item):
    """The table points of one constraint in one row, each search started from the value
    of the point before it."""
    index, entry, row = item
    points = {number: point for number, point in constraint_points(entry, sheet).items()
              if point[0] == row}
    pulse = entry["type"] == "min_pulse_width"
    results, runs, done = {}, 0, []
    for number, (_, slew, related) in points.items():
        along = slew if pulse else related
        if not done:
            start = nominal(ses, found, corner, thresholds, entry, slew, related)
            runs += 1
            step = start / 2
        else:
            start, step = ahead(done, along, pulse), None
        value, count = search(lambda width: constraint_run(ses, found, corner, thresholds,
                                                           entry, slew, related, width),
                              start, f"{found.cell} {entry['type']} {entry['pin']}",
                              least=RESOLUTION if pulse else None, step=step)
        results[str(number)] = value
        runs += count
        done.append((along, value))
    return {"constraint": index, "row": row, "values": results, "search_runs": runs}


def ahead(done, along, pulse):
    """Start of the next search along a row: the line through the last two values, or after
    one value, that value (a pulse widens by about half the added input ramp)."""
    if len(done) >= 2:
        (x0, v0), (x1, v1) = done[-2:]
        return v1 + (v1 - v0) * (along - x1) / (x1 - x0)
    x1, v1 = done[-1]
    return v1 + (along - x1) / 2 if pulse else v1


def nominal(ses, found, corner, thresholds, entry, slew, related):
    """The time the write of the constraint takes with a wide margin: from the deciding
    edge to the last node of the written state reaching its rail."""
    wide = 5e-9
    wave = constraint_run(ses, found, corner, thresholds, entry, slew, related, wide,
                          wave=True)
    vdd = corner.vdd
    target = found.states[entry["writes"]]
    times, last = wave["time"], wave["decided"]
    for node, level in target.items():
        if node in found.inputs:
            continue
        values = wave[f"v({net(found, node)})"]
        for t, v in zip(reversed(times), reversed(values)):
            if abs(v - level * vdd) > RAIL_BAND * vdd:
                last = max(last, t)
                break
    return max(NOMINAL_LEAST, last - wave["decided"])


def search(judge, start, what, resolution=RESOLUTION, limit=SEARCH_RUNS, least=None,
           step=None):
    """Least passing value to within resolution, from start: down while it passes, up
    while it fails, by steps that double from step, then halving. A value below least fails
    without a run; a search that runs out of runs is undecided."""
    runs = 0

    def passes(value):
        nonlocal runs
        if least is not None and value < least:
            return False
        runs += 1
        if runs > limit:
            raise CharacteriseError(f"{what}: undecided after {limit} runs near "
                                    f"{value * 1e12:.2f} ps")
        return judge(value)

    step = step or max(abs(start) * 0.05, 4 * resolution)
    if passes(start):
        high, low = start, start - step
        while passes(low):
            high, step = low, step * 2
            low = high - step
    else:
        low, high = start, start + step
        while not passes(high):
            low, step = high, step * 2
            high = low + step
    while high - low > resolution:
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high, runs


def constraint_run(ses, found, corner, thresholds, entry, slew, related, width, wave=False):
    """One run of a constraint at width; whether it wrote its state, or its waves."""
    vdd = corner.vdd
    pin = entry["pin"]
    start = found.states[entry["from"]]
    corners = {}
    if entry["type"] == "min_pulse_width":
        ramp = thresholds.ramp(slew, not start[pin])
        high, low = start[pin] * vdd, (1 - start[pin]) * vdd
        middle = T_EDGE + ramp / 2
        if width > ramp:
            corners[pin] = [(T_EDGE, high), (T_EDGE + ramp, low), (T_EDGE + width, low),
                            (T_EDGE + width + ramp, high)]
        else:
            turn = middle + width / 2
            reached = high + (low - high) * (turn - T_EDGE) / ramp
            corners[pin] = [(T_EDGE, high), (turn, reached), (2 * turn - T_EDGE, high)]
        decided, last = middle, T_EDGE + max(width, 0) + ramp
    else:
        other = entry["related"]
        ramp_pin, ramp_other = (thresholds.ramp(slew, not start[pin]),
                                thresholds.ramp(related, not start[other]))
        sign = -1 if entry["type"].startswith("recovery") else 1
        reference = T_EDGE + max(ramp_other, ramp_pin) / 2 + max(0.0, -sign * width)
        pin_middle = reference + sign * width
        edges = {pin: (pin_middle - ramp_pin / 2, ramp_pin),
                 other: (reference - ramp_other / 2, ramp_other)}
        for name, (begin, ramp) in edges.items():
            level = start[name] * vdd
            corners[name] = [(begin, level), (begin + ramp, vdd - level)]
        decided = min(pin_middle, reference)
        last = max(begin + ramp for begin, ramp in edges.values())
    stop = last + JUDGE_AFTER
    params = {"load": 0.0, **held_params(found, entry["from"], vdd),
              **input_params(found, entry["from"], vdd, corners, stop)}
    case = (f"{entry['type']} {pin} slew {slew * 1e12:.4g} ps"
            + (f" related {related * 1e12:.4g} ps" if related is not None else "")
            + f" at {width * 1e12:.2f} ps")
    analysis, points = tran(CONSTRAINT_STEP, stop)
    target = {node: level for node, level in found.states[entry["writes"]].items()
              if node not in found.inputs}
    names = [f"v({net(found, node)})" for node in target]
    result = ses.run(case, params=params, analysis=analysis, points=points,
                     wave=names if wave else ())
    if wave:
        return {**result.wave, "decided": decided}
    lines = [f".meas tran v_{node.lower()} FIND v({net(found, node)}) AT={spice.value(stop)}"
             for node in target]
    lines.append(f".meas tran i_vdd FIND i(vdd) AT={spice.value(stop)}")
    values = ses.measure(case, lines)
    levels = {node: values[f"v_{node.lower()}"] for node in target}
    return written(levels, target, values["i_vdd"], vdd)


# Jobs of the library

def jobs(cells, corners, folder, limits=spice.LIMITS, cells_folder="cells",
         config=spice.CONFIG, netlist=EXTRACTED):
    """Every job of the cells at the corners: one an edge, a passive pin, a constraint, and
    the leakage states."""
    found = []
    for cell in cells:
        cell_model = model(cell, cells_folder, config)
        for corner_name in corners:
            kit = str(kitlib.path(corner_name))
            sheet = grid(kit)
            common = dict(cell=cell, corner=corner_name, folder=str(folder),
                          netlist=netlist.format(cell=cell), limits=limits, cells=cells_folder,
                          config=config, kit_liberty=kit)
            found.append(Job(group=f"{cell}/{corner_name}/leakage", kind="leakage", item=None,
                             **common))
            for edge in cell_model.delay_edges():
                found.append(Job(group=f"{cell}/{corner_name}/delay/{edge.name}", kind="delay",
                                 item=edge, **common))
            for edge in cell_model.passive_edges():
                found.append(Job(group=f"{cell}/{corner_name}/passive/{edge.name}",
                                 kind="passive", item=edge, **common))
            for index, entry in enumerate(cell_model.constraints):
                rows = sorted({row for row, _, _ in
                               constraint_points(entry, sheet).values()})
                for row in rows:
                    found.append(Job(group=f"{cell}/{corner_name}/constraint/{entry['type']}_"
                                           f"{entry['pin'].lower()}/{row}",
                                     kind="constraint", item=(index, entry, row), **common))
    return found


def run_jobs(found, workers, runner=run_job):
    """Run jobs in workers, longest first; every failure is reported and no result kept."""
    results, failures, runs, seconds = {}, [], 0, 0.0
    order = sorted(found, key=lambda job: {"constraint": 0, "delay": 1, "passive": 2,
                                           "leakage": 3}[job.kind])
    with ProcessPoolExecutor(max_workers=workers, initializer=start_worker) as pool:
        futures = {pool.submit(runner, job): job for job in order}
        for future in as_completed(futures):
            job = futures[future]
            try:
                outcome = future.result()
            except Exception as error:
                outcome = {"job": job.group, "error": f"worker lost: {error!r}"}
            if "error" in outcome:
                failures.append(f"{job.group}: {outcome['error']}")
                print(f"  failed {job.group}", file=sys.stderr, flush=True)
                continue
            results[job.group] = outcome["figures"]
            runs += outcome["runs"]
            seconds += outcome["seconds"]
            print(f"  {job.group}: {outcome['runs']} runs, {outcome['seconds']:.1f} s",
                  file=sys.stderr, flush=True)
    if failures:
        raise CharacteriseError("characterisation failed, no table written:\n  "
                                + "\n  ".join(sorted(failures)))
    return results, runs, seconds


def assemble(found, corner_name, results, sheet):
    """The figures of one cell at one corner from its jobs' results; every job and every
    table point must be there."""
    prefix = f"{found.cell}/{corner_name}/"
    mine = {group[len(prefix):]: figures for group, figures in results.items()
            if group.startswith(prefix)}
    if "leakage" not in mine:
        raise CharacteriseError(f"{prefix}leakage: no result")
    edges = {}
    kinds = {**{edge: "passive" for edge in found.passive_edges()},
             **{edge: "delay" for edge in found.delay_edges()}}
    for edge, kind in kinds.items():
        key = f"{kind}/{edge.name}"
        if key not in mine:
            raise CharacteriseError(f"{prefix}{key}: no result")
        edges[edge.name] = mine[key]["points"]
    constraints = []
    for entry in found.constraints:
        key = f"constraint/{entry['type']}_{entry['pin'].lower()}"
        values = {}
        for group, figures in mine.items():
            if group.rsplit("/", 1)[0] == key:
                values.update(figures["values"])
        wanted = {str(number) for number in constraint_points(entry, sheet)}
        if set(values) != wanted:
            raise CharacteriseError(f"{prefix}{key}: points {' '.join(sorted(wanted - set(values)))} "
                                    f"have no result")
        constraints.append(values)
    return {"cell": found.cell, "corner": corner_name, "leakage": mine["leakage"]["leakage"],
            "edges": edges, "constraints": constraints}


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Characterise cells on their extracted netlists at the corners of the "
                    "limits file and write their figures as JSON for the Liberty writer.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corners", nargs="+", default=None)
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--out", default=RESULTS)
    parser.add_argument("--netlist", default=EXTRACTED,
                        help="netlist of each cell, {cell} standing for its name")
    parser.add_argument("--limits", default=spice.LIMITS)
    parser.add_argument("--config", default=spice.CONFIG)
    parser.add_argument("--cells-folder", default="cells")
    args = parser.parse_args(argv)

    started = time.perf_counter()
    try:
        corners = args.corners or [corner.name for corner in spice.corners(args.limits)]
        out = Path(args.out)
        found = jobs(args.cells, corners, out / "work", args.limits, args.cells_folder,
                     args.config, args.netlist)
        print(f"characterise: {len(found)} jobs of {' '.join(args.cells)} at "
              f"{' '.join(corners)} on {args.workers} workers", file=sys.stderr, flush=True)
        results, runs, seconds = run_jobs(found, args.workers)
        for cell in args.cells:
            cell_model = model(cell, args.cells_folder, args.config)
            for corner_name in corners:
                figures = assemble(cell_model, corner_name, results,
                                   grid(kitlib.path(corner_name)))
                path = out / f"{cell}.{corner_name}.json"
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(json.dumps(figures, indent=1, sort_keys=True) + "\n")
    except (CharacteriseError, spice.SpiceError, kitlib.KitLibError) as error:
        print(f"characterise: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"characterise: {runs} ngspice runs in {seconds / 60:.2f} job-minutes, "
          f"{time.perf_counter() - started:.0f} s wall", file=sys.stderr, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
