# Liberty writer

import argparse
import json
import re
import statistics
import sys
from pathlib import Path

from whichfirst import characterise, kitlib, libparse, spice

LIBRARY = "whichfirst_{corner}"
OUT = "build/lib/whichfirst_{corner}.lib"
LEF = "views/lef/{cell}.lef"

# Header attributes copied from the kit's Liberty file as they stand
COPIED = ("delay_model", "capacitive_load_unit", "current_unit", "leakage_power_unit",
          "pulling_resistance_unit", "time_unit", "voltage_unit", "input_threshold_pct_fall",
          "input_threshold_pct_rise", "output_threshold_pct_fall", "output_threshold_pct_rise",
          "slew_derate_from_library", "slew_lower_threshold_pct_fall",
          "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall",
          "slew_upper_threshold_pct_rise")
TEMPLATES = (characterise.CONSTRAINT_TEMPLATE, characterise.POWER_TEMPLATE,
             characterise.DELAY_TEMPLATE, characterise.PULSE_TEMPLATE,
             characterise.PASSIVE_TEMPLATE)
MIN_CAPACITANCE = 0.001

# No state may leak more than this many times the median of the others
LEAKAGE_FACTOR = 10.0


class LibertyError(RuntimeError):
    pass


def number(value):
    return f"{value:.6g}"


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def kit_header(liberty):
    """The kit's header attributes and table templates, as text lines."""
    text = kitlib.header(liberty)
    lines = []
    for name in COPIED:
        match = re.search(rf"^\s*({name}\s*(?::[^;]*|\([^)]*\))\s*;)", text, re.MULTILINE)
        if not match:
            raise LibertyError(f"{liberty}: no {name} in the library header")
        lines.append(f"  {match.group(1)}")
    templates = []
    for name in TEMPLATES:
        match = re.search(rf"^(\s*(?:lu_table_template|power_lut_template)\s*\(\s*{name}\s*\)"
                          rf"\s*\{{.*?\}})", text, re.MULTILINE | re.DOTALL)
        if not match:
            raise LibertyError(f"{liberty}: no template {name}")
        templates.append(match.group(1).strip("\n"))
    return lines, templates


def area(cell, lef=LEF):
    """Width by height of the cell's LEF SIZE."""
    path = Path(lef.format(cell=cell))
    if not path.is_file():
        raise LibertyError(f"{path}: LEF of {cell} missing")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(),
                      re.MULTILINE)
    if not match:
        raise LibertyError(f"{path}: no SIZE")
    return float(match.group(1)) * float(match.group(2))


def condition(model, state):
    """A when string of a state's inputs and outputs."""
    levels = model.states[state]
    return "&".join(("" if levels[pin] else "!") + pin for pin in (*model.inputs, *model.outputs))


def table(kind, template, indices, values, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{"]
    for number_, index in enumerate(indices, start=1):
        lines.append(f"{pad}  index_{number_} ({row(index)});")
    if values and isinstance(values[0], (list, tuple)):
        body = f", \\\n{pad}    ".join(row(line) for line in values)
    else:
        body = row(values)
    lines += [f"{pad}  values ( \\", f"{pad}    {body} \\", f"{pad}  );", f"{pad}}}"]
    return lines


class Writer:
    """Liberty text of characterised cells at one corner."""

    def __init__(self, corner, kit_liberty, units):
        self.corner = corner
        self.units = units
        self.grid = characterise.grid(kit_liberty)
        self.kit = kit_liberty

    def slews(self, values):
        return [value / self.units["time"] for value in values]

    def loads(self):
        return [load / self.units["capacitance"] for load in self.grid.loads]

    def energy(self, figures, leakage, vdd, load):
        """Internal energy of an edge in the library's energy unit (load unit times V^2)."""
        joules = figures["supply"] - leakage * figures["window"]
        joules -= sum(load * vdd ** 2 for _ in figures["rises"])
        return joules / (self.units["capacitance"] * self.units["voltage"] ** 2)

    def arc_tables(self, model, figures, arc, direction):
        """Delay, transition and energy tables of one output edge, each point from the
        slowest of the arc's states."""
        starts = arc[direction]
        edges = {start: characterise.Edge(arc["related"], not model.level(start, arc["related"]),
                                          start) for start in starts}
        vdd = self.corner.vdd
        delays, transitions, energies = [], [], []
        for i in range(len(self.grid.slews)):
            delay_row, transition_row, energy_row = [], [], []
            for j, load in enumerate(self.grid.loads):
                by_state = {}
                for start, edge in edges.items():
                    point = figures["edges"][edge.name][f"{i},{j}"]
                    if arc["pin"] not in point:
                        raise LibertyError(f"{model.cell} {self.corner.name}: {edge.name} has "
                                           f"no {arc['pin']} edge")
                    by_state[start] = (*point[arc["pin"]], point)
                pick = characterise.slowest(by_state)
                delay, transition, point = by_state[pick]
                delay_row.append(delay / self.units["time"])
                transition_row.append(transition / self.units["time"])
                energy_row.append(self.energy(point, figures["leakage"][pick], vdd, load))
            delays.append(delay_row)
            transitions.append(transition_row)
            energies.append(energy_row)
        return delays, transitions, energies

    def capacitance(self, model, figures, pin):
        """Charge over swing of the pin's edges at the first slew and load, rise and fall."""
        found = {True: [], False: []}
        first = {**{edge: "0" for edge in model.passive_edges()},
                 **{edge: "0,0" for edge in model.delay_edges()}}
        for edge, key in first.items():
            if edge.pin != pin:
                continue
            point = figures["edges"][edge.name][key]
            found[edge.rises].append(point["input"] / self.corner.vdd)
        if not found[True] or not found[False]:
            raise LibertyError(f"{model.cell}: {pin} lacks a rising or a falling edge")
        rise = statistics.mean(found[True]) / self.units["capacitance"]
        fall = statistics.mean(found[False]) / self.units["capacitance"]
        return rise, fall

    def cell(self, model, figures, cell_area):
        grid, units = self.grid, self.units
        slews, loads = self.slews(grid.slews), self.loads()
        leakage = {state: power / units["power"] for state, power in figures["leakage"].items()}
        lines = [f"  cell ({model.cell}) {{", f"    area : {number(cell_area)};",
                 f"    cell_leakage_power : {number(statistics.mean(leakage.values()))};"]
        for state, power in leakage.items():
            lines += ["    leakage_power () {", f"      value : {number(power)};",
                      f'      when : "{condition(model, state)}";', "    }"]
        for pin in model.inputs:
            lines += self.input_pin(model, figures, pin)
        for pin in model.outputs:
            lines += self.output_pin(model, figures, pin, slews, loads)
        kind, arguments, attributes = model.storage
        quoted = kind == "statetable"
        names = ", ".join(f'"{arg}"' if quoted else arg for arg in arguments)
        lines.append(f"    {kind} ({names}) {{")
        for name, value in attributes.items():
            text = value if name.startswith("clear_preset_var") else f'"{value}"'
            lines.append(f"      {name} : {text};")
        lines += ["    }", "  }"]
        return lines

    def input_pin(self, model, figures, pin):
        rise, fall = self.capacitance(model, figures, pin)
        lines = [f"    pin ({pin}) {{", "      direction : input;",
                 f"      capacitance : {number((rise + fall) / 2)};",
                 f"      rise_capacitance : {number(rise)};",
                 f"      fall_capacitance : {number(fall)};",
                 f"      max_transition : {number(self.slews(self.grid.slews)[-1])};"]
        for index, entry in enumerate(model.constraints):
            if entry["pin"] != pin:
                continue
            values = figures["constraints"][index]
            lines += ["      timing () {"]
            if entry["type"] == "min_pulse_width":
                level = model.level(entry["from"], pin)
                kind = "fall_constraint" if level else "rise_constraint"
                lines += [f'        related_pin : "{pin}";', "        timing_type : min_pulse_width;"]
                lines += table(kind, characterise.PULSE_TEMPLATE,
                               [self.slews(self.grid.pulse_slews)],
                               [values[str(i)] / self.units["time"]
                                for i in range(len(self.grid.pulse_slews))], 8)
            else:
                size = len(self.grid.constraint_slews)
                grid = [[values[str(i * size + j)] / self.units["time"] for j in range(size)]
                        for i in range(size)]
                edge = "rise_constraint" if entry["type"].endswith("rising") else "fall_constraint"
                lines += [f'        related_pin : "{entry["related"]}";',
                          f"        timing_type : {entry['type']};"]
                lines += table(edge, characterise.CONSTRAINT_TEMPLATE,
                               [self.slews(self.grid.constraint_slews)] * 2, grid, 8)
            lines.append("      }")
        passive = [entry for entry in model.passive if entry["pin"] == pin]
        for entry in passive:
            lines.append("      internal_power () {")
            for direction in ("rise", "fall"):
                edge = characterise.Edge(pin, direction == "rise", entry[direction])
                points = figures["edges"][edge.name]
                energies = [self.energy(points[str(i)], figures["leakage"][edge.start],
                                        self.corner.vdd, self.grid.loads[0])
                            for i in range(len(self.grid.passive_slews))]
                lines += table(f"{direction}_power", characterise.PASSIVE_TEMPLATE,
                               [self.slews(self.grid.passive_slews)], energies, 8)
            lines.append("      }")
        lines.append("    }")
        return lines

    def output_pin(self, model, figures, pin, slews, loads):
        attribute, function = model.functions[pin]
        lines = [f"    pin ({pin}) {{", "      direction : output;",
                 f'      {attribute} : "{function}";',
                 f"      min_capacitance : {number(MIN_CAPACITANCE)};",
                 f"      max_capacitance : {number(loads[-1])};"]
        powers = []
        for arc in model.arcs:
            if arc["pin"] != pin:
                continue
            lines += ["      timing () {", f'        related_pin : "{arc["related"]}";',
                      f"        timing_sense : {arc['sense']};",
                      f"        timing_type : {arc['type']};"]
            if arc.get("when"):
                lines.append(f'        when : "{arc["when"]}";')
            power = {}
            for direction in ("rise", "fall"):
                if not arc.get(direction):
                    continue
                delays, transitions, energies = self.arc_tables(model, figures, arc, direction)
                lines += table(f"cell_{direction}", characterise.DELAY_TEMPLATE,
                               [slews, loads], delays, 8)
                lines += table(f"{direction}_transition", characterise.DELAY_TEMPLATE,
                               [slews, loads], transitions, 8)
                power[direction] = energies
            lines.append("      }")
            if pin == model.power_pin:
                powers.append((arc, power))
        for arc, power in powers:
            lines += ["      internal_power () {", f'        related_pin : "{arc["related"]}";']
            if arc.get("when"):
                lines.append(f'        when : "{arc["when"]}";')
            for direction, energies in power.items():
                lines += table(f"{direction}_power", characterise.POWER_TEMPLATE,
                               [slews, loads], energies, 8)
            lines.append("      }")
        lines.append("    }")
        return lines

    def library(self, cells):
        """The whole file: a generated-file header, the kit's units and templates, cells."""
        attributes, templates = kit_header(self.kit)
        corner = self.corner
        name = LIBRARY.format(corner=corner.name)
        lines = [f"/* Generated by whichfirst.liberty from the characteriser's figures at "
                 f"{corner.name}; do not edit */",
                 f"library ({name}) {{", *attributes,
                 "  nom_process : 1;", f"  nom_temperature : {corner.temp:g};",
                 f"  nom_voltage : {corner.vdd:g};",
                 f"  operating_conditions ({name}) {{", "    process : 1;",
                 f"    temperature : {corner.temp:g};", f"    voltage : {corner.vdd:g};", "  }",
                 f"  default_operating_conditions : {name};",
                 *(f"  {template.strip()}" if not template.startswith("  ") else template
                   for template in templates)]
        for model, figures, cell_area in cells:
            if figures.get("corner") != corner.name or figures.get("cell") != model.cell:
                raise LibertyError(f"figures of {figures.get('cell')} at "
                                   f"{figures.get('corner')} given for {model.cell} at "
                                   f"{corner.name}")
            lines += self.cell(model, figures, cell_area)
        lines += ["}", ""]
        return "\n".join(lines)


def leakage_states(path, cell):
    """Leakage of each state of a cell in a Liberty file, by its when condition."""
    try:
        library = libparse.parse(path)
    except (libparse.LibertyError, OSError) as error:
        raise LibertyError(f"{path}: {error}") from None
    group = libparse.find_cell(library, cell)
    if group is None:
        raise LibertyError(f"{path}: no cell {cell}")
    found = {}
    for entry in group.find("leakage_power"):
        when, value = entry.attribute("when"), entry.attribute("value")
        if when is None or value is None:
            raise LibertyError(f"{entry.where()}: leakage_power without when or value")
        try:
            found[when] = float(value)
        except ValueError:
            raise LibertyError(f"{entry.where()}: leakage value {value!r} is not a number") from None
    return found


def leakage_outliers(leakage, factor=LEAKAGE_FACTOR):
    """States that leak more than factor times the median of the other states, with the
    ratio to that median."""
    if len(leakage) < 2:
        raise LibertyError(f"{len(leakage)} leakage states, at least 2 are needed to compare")
    for state, value in leakage.items():
        if not isinstance(value, (int, float)) or not value >= 0 or value == float("inf"):
            raise LibertyError(f"leakage of {state} is {value!r}, not a power")
    found = {}
    for state, value in leakage.items():
        others = statistics.median(other for name, other in leakage.items() if name != state)
        if value > factor * others:
            found[state] = value / others if others else float("inf")
    return found


def load_figures(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: characterisation figures missing, run "
                           f"python -m whichfirst.characterise")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: {error}") from None


def write(cells, corner_name, results=characterise.RESULTS, out=None, limits=spice.LIMITS,
          cells_folder="cells", config=spice.CONFIG, lef=LEF):
    corner = spice.corner(corner_name, limits)
    kit_liberty = kitlib.path(corner.name)
    writer = Writer(corner, kit_liberty, kitlib.units(kit_liberty))
    entries = []
    for cell in cells:
        model = characterise.model(cell, cells_folder, config)
        figures = load_figures(Path(results) / f"{cell}.{corner.name}.json")
        entries.append((model, figures, area(cell, lef)))
    text = writer.library(entries)
    out = Path(out or OUT.format(corner=corner.name))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the Liberty file of a corner from the "
                                                 "characteriser's figures.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--results", default=characterise.RESULTS)
    parser.add_argument("--out")
    parser.add_argument("--lef", default=LEF, help="LEF of each cell, {cell} for its name")
    args = parser.parse_args(argv)
    try:
        out = write(args.cells, args.corner, args.results, args.out, lef=args.lef)
    except (LibertyError, characterise.CharacteriseError, kitlib.KitLibError,
            spice.SpiceError, KeyError) as error:
        print(f"liberty: {error!r}" if isinstance(error, KeyError) else f"liberty: {error}",
              file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
